//! The composite cell: several matched device groups and MIM capacitors in one flat subcircuit.

use std::collections::BTreeMap;
use std::path::Path;

use crate::cell::{Cell, Mos, Role, DUMMY};
use crate::tech::{self, Rule};
use crate::router;
use crate::tiler::{self, TiledRow};
use crate::{netlist, save, view_path};

/// The kit's MIM capacitor subcircuit, which takes w and l.
pub const CAPACITOR_MODEL: &str = "cap_cmim";

// tech.rs holds no MIM rules yet, so we take these two from the kit's DRC deck
// (libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc). A square at the MIM.a width
// still breaks MIM.f, so the smallest legal square is 1.145 um on a side.
pub const MIM_A: Rule = Rule { name: "MIM.a", value: 1140 }; // min MIM width
pub const MIM_F: Rule = Rule { name: "MIM.f", value: 1_300_000 }; // min MIM area, in square database units

/// One cap_cmim between two nets, W and L in micrometres.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub plus: String,
    pub minus: String,
    pub width: f64,
    pub length: f64,
}

/// Matched device groups and capacitors on the nets of one subcircuit. Each group is a cell
/// whose ports are the block nets that it touches, whether or not they are block ports.
#[derive(Clone, Debug, PartialEq)]
pub struct Block {
    pub name: String,
    pub ports: Vec<String>,
    pub groups: Vec<Cell>,
    pub capacitors: Vec<Capacitor>,
}

/// One group of matched fingers. Its ports are the nets its devices touch, and its bulk.
pub fn group(name: &str, unit: Mos, bulk: &str, role: Role, devices: &[(char, [&str; 3])], rows: &[&str]) -> Cell {
    let mut nets = vec![bulk];
    for (_, terminals) in devices {
        for net in terminals {
            if !nets.contains(net) {
                nets.push(net);
            }
        }
    }
    let mut cell = Cell::new(name, &nets, bulk, unit);
    for (letter, terminals) in devices {
        cell.device(*letter, role, *terminals);
    }
    for row in rows {
        cell.row(row);
    }
    cell
}

impl Block {
    pub fn new(name: &str, ports: &[&str]) -> Block {
        Block {
            name: name.to_string(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            groups: Vec::new(),
            capacitors: Vec::new(),
        }
    }

    /// Add a group of matched devices. Its instances are named after the cell.
    pub fn group(&mut self, cell: Cell) {
        self.groups.push(cell);
    }

    pub fn capacitor(&mut self, name: &str, plus: &str, minus: &str, width: f64, length: f64) {
        self.capacitors.push(Capacitor {
            name: name.to_string(),
            plus: plus.to_string(),
            minus: minus.to_string(),
            width,
            length,
        });
    }

    /// Every rule of the block, with a reason for the first broken one.
    pub fn validate(&self) -> Result<(), String> {
        self.tile().map(|_| ())
    }

    /// The tiled rows of every group, in the order of the groups, after checking the block.
    pub fn tile(&self) -> Result<Vec<Vec<TiledRow>>, String> {
        let name = &self.name;

        // PORTS
        if self.ports.is_empty() {
            return Err(format!("{name}: a block needs ports"));
        }
        for (index, port) in self.ports.iter().enumerate() {
            if self.ports[..index].contains(port) {
                return Err(format!("{name}: port {port} is listed twice"));
            }
        }

        // GROUPS
        if self.groups.is_empty() {
            return Err(format!("{name}: no groups"));
        }
        let mut tiled = Vec::with_capacity(self.groups.len());
        for (index, group) in self.groups.iter().enumerate() {
            if self.groups[..index].iter().any(|other| other.name.eq_ignore_ascii_case(&group.name)) {
                return Err(format!("{name}: group {} is listed twice", group.name));
            }
            tiled.push(tiler::tile(group).map_err(|error| format!("{name}: {error}"))?);
            for device in &group.devices {
                for net in [&device.drain, &device.gate, &device.source] {
                    if !group.ports.contains(net) {
                        return Err(format!("{name}: group {} uses the net {net}, which is not among its ports", group.name));
                    }
                }
            }
        }

        // CAPACITORS
        for capacitor in &self.capacitors {
            let label = format!("{name}: capacitor {}", capacitor.name);
            let width = tech::from_um(capacitor.width).map_err(|error| format!("{label}: width {error}"))?;
            let length = tech::from_um(capacitor.length).map_err(|error| format!("{label}: length {error}"))?;
            if width.min(length) < MIM_A.value {
                return Err(format!(
                    "{label}: {} x {} um is narrower than {} ({} um)",
                    capacitor.width,
                    capacitor.length,
                    MIM_A.name,
                    MIM_A.value as f64 / 1000.0
                ));
            }
            if width * length < MIM_F.value {
                return Err(format!(
                    "{label}: {} x {} um is below {} ({} um2)",
                    capacitor.width,
                    capacitor.length,
                    MIM_F.name,
                    MIM_F.value as f64 / 1e6
                ));
            }
            if capacitor.plus == capacitor.minus {
                return Err(format!("{label} has both plates on {}", capacitor.plus));
            }
        }

        // INSTANCE NAMES
        // SPICE folds case, so two names that differ only in case are one instance.
        let instances = self.instances();
        for (index, instance) in instances.iter().enumerate() {
            if instances[..index].iter().any(|other| other.eq_ignore_ascii_case(instance)) {
                return Err(format!("{name}: instance X{instance} is named twice"));
            }
        }

        // CONNECTIONS
        let terminals = self.terminals();
        for port in &self.ports {
            if !terminals.contains_key(port) {
                return Err(format!("{name}: no device or capacitor touches port {port}"));
            }
        }
        for (net, touching) in &terminals {
            if touching.len() == 1 && !self.ports.contains(net) {
                return Err(format!("{name}: net {net} dangles, only {} touches it", touching[0]));
            }
        }
        Ok(tiled)
    }

    /// Instance names without the leading X: matched devices and dummies of every group, then
    /// the capacitors.
    fn instances(&self) -> Vec<String> {
        let mut names = Vec::new();
        for group in &self.groups {
            names.extend(group.devices.iter().map(|device| format!("{}_{}", group.name, device.letter)));
            let dummies = group.rows.iter().flat_map(|pattern| pattern.chars()).filter(|letter| *letter == DUMMY).count();
            names.extend((1..=dummies).map(|number| format!("{}_{DUMMY}{number}", group.name)));
        }
        names.extend(self.capacitors.iter().map(|capacitor| capacitor.name.clone()));
        names
    }

    /// The terminals on each net, such as "Xpair_A drain". Dummies are left out because they
    /// only repeat the nets of the matched devices beside them and carry no current.
    fn terminals(&self) -> BTreeMap<String, Vec<String>> {
        let mut terminals: BTreeMap<String, Vec<String>> = BTreeMap::new();
        let mut add = |net: &str, terminal: String| terminals.entry(net.to_string()).or_default().push(terminal);
        for group in &self.groups {
            for device in &group.devices {
                let instance = format!("X{}_{}", group.name, device.letter);
                add(&device.drain, format!("{instance} drain"));
                add(&device.gate, format!("{instance} gate"));
                add(&device.source, format!("{instance} source"));
                add(&group.bulk, format!("{instance} bulk"));
            }
        }
        for capacitor in &self.capacitors {
            add(&capacitor.plus, format!("X{} plus", capacitor.name));
            add(&capacitor.minus, format!("X{} minus", capacitor.name));
        }
        terminals
    }
}

// ROW STYLES

/// Most series segments a finger that a stack is tried with.
const MOST_SEGMENTS: usize = 64;

/// A group drawn in stacks of long rows. Every finger becomes the fewest equal segments on the
/// grid whose stack fits the span under the capacitor, and the active fingers of the group's
/// rows follow each other up the stack with one dummy row at each end. The stack is cut into the
/// fewest equal stacks that the tap distance allows, each named after the group and its number.
pub fn stacks(group: &Cell) -> Result<Vec<Cell>, String> {
    let name = &group.name;
    let length = tech::from_um(group.unit.length)?;
    let inner: Vec<char> = group.rows.iter().flat_map(|pattern| pattern.chars()).filter(|letter| *letter != DUMMY).collect();
    let mut last_error = format!("{name}: no segment count on the grid up to {MOST_SEGMENTS}");
    for segments in 1..=MOST_SEGMENTS {
        if length % (segments as i64 * tech::GRID) != 0 {
            continue;
        }
        for count in (1..=inner.len()).filter(|count| inner.len() % count == 0) {
            let parts: Vec<Cell> = inner
                .chunks(inner.len() / count)
                .enumerate()
                .map(|(index, part)| {
                    let mut cell = group.clone();
                    if count > 1 {
                        cell.name = format!("{name}_{}", index + 1);
                    }
                    cell.devices.retain(|device| part.contains(&device.letter));
                    let expanded: String = part.iter().flat_map(|letter| std::iter::repeat(*letter).take(segments)).collect();
                    cell.rows = vec![format!("{DUMMY}{expanded}{DUMMY}")];
                    let nets: Vec<String> = cell.devices.iter().flat_map(|device| [device.drain.clone(), device.gate.clone(), device.source.clone()]).collect();
                    let bulk = cell.bulk.clone();
                    cell.ports.retain(|port| *port == bulk || nets.contains(port));
                    cell.stacked(segments)
                })
                .collect();
            match parts.iter().try_for_each(|part| tiler::tile(part).and_then(|rows| router::route(part, &rows)).map(|_| ())) {
                Ok(()) => return Ok(parts),
                Err(error) => last_error = error,
            }
        }
    }
    Err(format!("{name}: no stack fits: {last_error}"))
}

/// The width and height of a cell's routed drawing, in database units.
pub fn footprint(cell: &Cell) -> Result<(i64, i64), String> {
    let drawing = router::route(cell, &tiler::tile(cell)?)?;
    let bbox = drawing.bbox().ok_or_else(|| format!("{}: nothing drawn", cell.name))?;
    Ok((bbox.width(), bbox.height()))
}

/// A table of every group's footprint in abutted rows and in stacks, with the sums.
pub fn row_report(block: &Block) -> Result<String, String> {
    let per_um2 = (tech::DBU_PER_UM * tech::DBU_PER_UM) as f64;
    let um = |dbu: i64| dbu as f64 / tech::DBU_PER_UM as f64;
    let mut text = String::from(
        "| Group | Finger W x L (um) | Fingers | Abutted row W x H (um) | Area (um2) | Segments | Stacks | Stack W x H (um) | Area (um2) |\n|---|---|---|---|---|---|---|---|---|\n",
    );
    let (mut abutted_sum, mut stacked_sum) = (0.0, 0.0);
    for group in &block.groups {
        let (width, height) = footprint(group)?;
        let abutted = (width * height) as f64 / per_um2;
        let parts = stacks(group)?;
        let mut stacked = 0.0;
        let mut sizes = Vec::new();
        for part in &parts {
            let (width, height) = footprint(part)?;
            stacked += (width * height) as f64 / per_um2;
            sizes.push(format!("{:.2} x {:.2}", um(width), um(height)));
        }
        sizes.dedup();
        abutted_sum += abutted;
        stacked_sum += stacked;
        let fingers: usize = group.rows.iter().map(|pattern| pattern.chars().count()).sum();
        text.push_str(&format!(
            "| {} | {} {} x {} | {fingers} | {:.2} x {:.2} | {abutted:.0} | {} | {} | {} | {stacked:.0} |\n",
            group.name,
            group.unit.model().trim_start_matches("sg13_lv_"),
            group.unit.width,
            group.unit.length,
            um(width),
            um(height),
            parts[0].segment_count(),
            parts.len(),
            sizes.join(", ")
        ));
    }
    text.push_str(&format!("| all {} groups | | | | {abutted_sum:.0} | | | | {stacked_sum:.0} |\n", block.groups.len()));
    Ok(text)
}

// BUILD

/// The netlist of a block and the figures the build reports.
pub struct BuiltBlock {
    pub netlist: String,
    /// Instances in the netlist: matched devices, dummies and capacitors.
    pub devices: usize,
    /// W times L over every finger, dummies included, in square micrometres.
    pub gate_area_um2: f64,
    pub capacitor_area_um2: f64,
}

/// Netlist a block for a kit. A block has no layout yet.
pub fn build(block: &Block, kit: &str) -> Result<BuiltBlock, String> {
    tech::load(kit)?;
    let netlist = netlist::write_block(block, &format!("cells/{}.rs", block.name))?;
    let per_um2 = (tech::DBU_PER_UM * tech::DBU_PER_UM) as f64;

    // GATE AREA
    let mut gate_area = 0;
    for group in &block.groups {
        let fingers = group.rows.iter().map(|pattern| pattern.chars().count() as i64).sum::<i64>();
        gate_area += tech::from_um(group.unit.width)? * tech::from_um(group.unit.length)? * fingers;
    }

    // CAPACITOR AREA
    let mut capacitor_area = 0;
    for capacitor in &block.capacitors {
        capacitor_area += tech::from_um(capacitor.width)? * tech::from_um(capacitor.length)?;
    }

    Ok(BuiltBlock {
        devices: block.instances().len(),
        gate_area_um2: gate_area as f64 / per_um2,
        capacitor_area_um2: capacitor_area as f64 / per_um2,
        netlist,
    })
}

/// Write build/spice and build/report for one block under a folder.
pub fn write(block: &Block, built: &BuiltBlock, folder: &Path) -> Result<(), String> {
    let name = &block.name;
    save(&view_path(folder, "spice", name, "spice")?, &built.netlist)?;
    save(
        &view_path(folder, "report", name, "txt")?,
        &format!(
            "devices = {}\ngate_area_um2 = {:.4}\ncapacitor_area_um2 = {:.4}\n",
            built.devices, built.gate_area_um2, built.capacitor_area_um2
        ),
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Mos, Role};
    use crate::cells;

    /// A five-transistor amplifier without its tail source: an nmos pair, a pmos 1:2 mirror
    /// load of another unit size, and a load capacitor.
    fn amplifier() -> Block {
        let mut block = Block::new("amplifier", &["INP", "INN", "OUT", "TAIL", "VDD", "VSS"]);

        // INPUT PAIR
        let mut pair = Cell::new("pair", &["INP", "INN", "MID", "OUT", "TAIL", "VSS"], "VSS", Mos::nmos(2.0, 1.0));
        pair.device('A', Role::PairSide, ["MID", "INP", "TAIL"]);
        pair.device('B', Role::PairSide, ["OUT", "INN", "TAIL"]);
        pair.row("DABBAD");
        block.group(pair);

        // MIRROR LOAD
        let mut load = Cell::new("load", &["MID", "OUT", "VDD"], "VDD", Mos::pmos(4.0, 0.5));
        load.device('A', Role::MirrorBranch, ["MID", "MID", "VDD"]);
        load.device('B', Role::MirrorBranch, ["OUT", "MID", "VDD"]);
        load.row("DBBAABBD");
        block.group(load);

        // LOAD CAPACITOR
        block.capacitor("CL", "OUT", "VSS", 10.0, 12.5);
        block
    }

    #[test]
    fn amplifier_netlist() {
        let text = netlist::write_block(&amplifier(), "cells/amplifier.rs").unwrap();
        let expected = [
            "* amplifier from cells/amplifier.rs, written by lassotile build",
            ".subckt amplifier INP INN OUT TAIL VDD VSS",
            "Xpair_A MID INP TAIL VSS sg13_lv_nmos w=4u l=1u ng=2",
            "Xpair_B OUT INN TAIL VSS sg13_lv_nmos w=4u l=1u ng=2",
            "Xpair_D1 MID VSS MID VSS sg13_lv_nmos w=2u l=1u ng=1",
            "Xpair_D2 MID VSS MID VSS sg13_lv_nmos w=2u l=1u ng=1",
            "Xload_A MID MID VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2",
            "Xload_B OUT MID VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4",
            "Xload_D1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1",
            "Xload_D2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1",
            "XCL OUT VSS cap_cmim w=10u l=12.5u",
            ".ends amplifier",
        ];
        assert_eq!(text.lines().collect::<Vec<_>>(), expected);
        assert!(!text.contains(" m="), "{text}");
    }

    #[test]
    fn amplifier_figures() {
        let built = build(&amplifier(), tech::KIT).unwrap();
        assert_eq!(built.devices, 9);
        // pair: 6 fingers of 2 x 1 um, load: 8 fingers of 4 x 0.5 um
        assert_eq!(built.gate_area_um2, 28.0);
        assert_eq!(built.capacitor_area_um2, 125.0);
    }

    #[test]
    fn duplicate_group_fails() {
        let mut block = amplifier();
        let mut copy = block.groups[0].clone();
        copy.name = "PAIR".to_string();
        block.group(copy);
        let error = block.validate().unwrap_err();
        assert!(error.contains("group PAIR is listed twice"), "{error}");
    }

    #[test]
    fn instance_name_clash_fails() {
        let mut block = amplifier();
        block.capacitor("PAIR_A", "OUT", "VSS", 10.0, 10.0);
        let error = block.validate().unwrap_err();
        assert!(error.contains("instance XPAIR_A is named twice"), "{error}");
    }

    #[test]
    fn group_net_outside_its_ports_fails() {
        let mut block = amplifier();
        block.groups[1].ports.retain(|port| port != "MID");
        let error = block.validate().unwrap_err();
        assert!(error.contains("group load uses the net MID, which is not among its ports"), "{error}");
    }

    #[test]
    fn shorted_capacitor_fails() {
        let mut block = amplifier();
        block.capacitors[0].minus = "OUT".to_string();
        let error = block.validate().unwrap_err();
        assert!(error.contains("capacitor CL has both plates on OUT"), "{error}");
    }

    #[test]
    fn dangling_net_fails() {
        let mut block = amplifier();
        block.capacitor("CX", "OUT", "FLOAT", 10.0, 10.0);
        let error = block.validate().unwrap_err();
        assert!(error.contains("net FLOAT dangles, only XCX minus touches it"), "{error}");

        // the same net on a port is an input
        block.ports.push("FLOAT".to_string());
        assert!(block.validate().is_ok(), "{:?}", block.validate());
    }

    #[test]
    fn untouched_port_fails() {
        let mut block = amplifier();
        block.ports.push("BIAS".to_string());
        let error = block.validate().unwrap_err();
        assert!(error.contains("no device or capacitor touches port BIAS"), "{error}");
    }

    #[test]
    fn off_grid_or_small_capacitor_fails() {
        for (width, length, reason) in [(10.0, 10.001, "grid"), (1.1, 10.0, "MIM.a"), (1.14, 1.14, "MIM.f")] {
            let mut block = amplifier();
            block.capacitors[0].width = width;
            block.capacitors[0].length = length;
            let error = block.validate().unwrap_err();
            assert!(error.contains("capacitor CL") && error.contains(reason), "{error}");
        }
        let mut block = amplifier();
        block.capacitors[0].width = 1.145;
        block.capacitors[0].length = 1.145;
        assert!(block.validate().is_ok(), "{:?}", block.validate());
    }

    #[test]
    fn odd_row_fails_in_the_tiler() {
        let mut block = amplifier();
        block.groups[1].rows = vec!["DBBAABD".to_string()];
        let error = block.validate().unwrap_err();
        assert!(error.starts_with("amplifier: load: row 1 'DBBAABD' holds an odd count (3) of B"), "{error}");
    }

    #[test]
    fn interleaved_row_fails_in_the_tiler() {
        let mut block = amplifier();
        block.groups[0].rows = vec!["DABAABAD".to_string()];
        let error = block.validate().unwrap_err();
        assert!(error.contains("amplifier: pair: row 1 'DABAABAD' has no legal layout"), "{error}");
    }

    #[test]
    fn groups_in_stacks() {
        let block = cells::find_block("slicer").unwrap();
        let find = |name: &str| block.groups.iter().find(|group| group.name == name).unwrap();

        // 200 um in three segments is off the grid, so four of 50 um.
        let tail = stacks(find("nmos_tail")).unwrap();
        assert_eq!((tail.len(), tail[0].segment_count()), (1, 4));
        assert_eq!(tail[0].rows, ["DAAAABBBBBBBBAAAAD"]);

        // 48 fingers of 10 um are too tall for the tap distance in one stack.
        let limit = stacks(find("comparator_limit")).unwrap();
        let names: Vec<&str> = limit.iter().map(|part| part.name.as_str()).collect();
        assert_eq!(names, ["comparator_limit_1", "comparator_limit_2"]);
        assert_eq!(limit[0].rows[0].len(), 26);

        // The abutted row of nmos_tail is its six fingers, 1203.79 um long.
        assert_eq!(footprint(find("nmos_tail")).unwrap().0, 1_203_790);
    }

    #[test]
    fn unknown_block_fails() {
        let error = cells::find_block("nothing").unwrap_err();
        assert!(error.contains("unknown block 'nothing'"), "{error}");
        for (known, _) in cells::BLOCKS {
            assert!(error.contains(known), "{error}");
        }
    }
}
