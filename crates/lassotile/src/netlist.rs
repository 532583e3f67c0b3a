//! The SPICE writer: one subcircuit a cell or block, in the kit's model names.

use crate::block::{Block, CAPACITOR_MODEL};
use crate::cell::{Cell, Style, DUMMY};
use crate::tech;
use crate::tiler::TiledRow;

/// Micrometres from database units, written as SPICE reads them.
pub fn micrometres(dbu: i64) -> String {
    let text = format!("{:.3}", dbu as f64 / tech::DBU_PER_UM as f64);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// One instance a matched device with all its fingers (w is the total width, ng the
/// finger count, as the kit's models take them), and one a dummy finger.
pub fn write(cell: &Cell, rows: &[TiledRow], source: &str) -> Result<String, String> {
    let mut text = format!("* {} from {source}, written by lassotile build\n", cell.name);
    text.push_str(&format!(".subckt {} {}\n", cell.name, cell.ports.join(" ")));
    push_devices(&mut text, cell, rows, "")?;
    text.push_str(&format!(".ends {}\n", cell.name));
    Ok(text)
}

/// One flat subcircuit of a block: every group's devices, named after their group, then the
/// capacitors.
pub fn write_block(block: &Block, source: &str) -> Result<String, String> {
    let tiled = block.tile()?;
    let mut text = format!("* {} from {source}, written by lassotile build\n", block.name);
    text.push_str(&format!(".subckt {} {}\n", block.name, block.ports.join(" ")));

    // GROUPS
    for (group, rows) in block.groups.iter().zip(&tiled) {
        push_devices(&mut text, group, rows, &format!("{}_", group.name))?;
    }

    // CAPACITORS
    for capacitor in &block.capacitors {
        text.push_str(&format!(
            "X{} {} {} {CAPACITOR_MODEL} w={}u l={}u\n",
            capacitor.name,
            capacitor.plus,
            capacitor.minus,
            micrometres(tech::from_um(capacitor.width)?),
            micrometres(tech::from_um(capacitor.length)?)
        ));
    }
    text.push_str(&format!(".ends {}\n", block.name));
    Ok(text)
}

/// The instance lines of a cell's matched devices, then of its dummies, each name after X
/// starting with the prefix.
fn push_devices(text: &mut String, cell: &Cell, rows: &[TiledRow], prefix: &str) -> Result<(), String> {
    if let Style::Stacked { segments } = cell.style {
        return push_segments(text, cell, segments, prefix);
    }
    let width = tech::from_um(cell.unit.width)?;
    let length = micrometres(tech::from_um(cell.unit.length)?);
    let model = cell.unit.model();

    // MATCHED DEVICES
    let fingers = cell.fingers();
    for device in &cell.devices {
        let count = fingers[&device.letter] as i64;
        text.push_str(&format!(
            "X{prefix}{} {} {} {} {} {model} w={}u l={length}u ng={count}\n",
            device.letter,
            device.drain,
            device.gate,
            device.source,
            cell.bulk,
            micrometres(width * count)
        ));
    }

    // DUMMIES
    let mut number = 0;
    for row in rows {
        for finger in row.fingers.iter().filter(|finger| finger.letter == DUMMY) {
            number += 1;
            text.push_str(&format!(
                "X{prefix}{DUMMY}{number} {} {} {} {} {model} w={}u l={length}u ng=1\n",
                finger.left,
                finger.gate,
                finger.right,
                cell.bulk,
                micrometres(width)
            ));
        }
    }
    Ok(())
}

/// One instance a segment of a stacked cell, the matched devices' segments first in the order
/// of the devices, then the dummies. The nets between segments are named by Cell::segments.
fn push_segments(text: &mut String, cell: &Cell, segments: usize, prefix: &str) -> Result<(), String> {
    let width = micrometres(tech::from_um(cell.unit.width)?);
    let length = micrometres(tech::from_um(cell.unit.length)? / segments as i64);
    let model = cell.unit.model();
    let stack = cell.segments();
    let mut ordered: Vec<_> = stack.iter().filter(|segment| segment.letter != DUMMY).collect();
    // A stable sort keeps each device's segments in stack order, finger by finger.
    ordered.sort_by_key(|segment| cell.devices.iter().position(|device| device.letter == segment.letter));
    ordered.extend(stack.iter().filter(|segment| segment.letter == DUMMY));
    for segment in ordered {
        let net = |name: &String| if cell.ports.contains(name) { name.clone() } else { format!("{prefix}{name}") };
        text.push_str(&format!(
            "X{prefix}{} {} {} {} {} {model} w={width}u l={length}u ng=1\n",
            segment.name,
            net(&segment.drain),
            net(&segment.gate),
            net(&segment.source),
            cell.bulk
        ));
    }
    Ok(())
}

/// Sum of w over every instance of a netlist that this writer made, in micrometres.
pub fn gate_width_sum(netlist: &str) -> Result<f64, String> {
    let mut sum = 0.0;
    for line in netlist.lines().filter(|line| line.starts_with('X')) {
        let width = line
            .split_whitespace()
            .find_map(|word| word.strip_prefix("w="))
            .and_then(|value| value.strip_suffix('u'))
            .ok_or_else(|| format!("no w=...u in '{line}'"))?;
        sum += width.parse::<f64>().map_err(|_| format!("unreadable width in '{line}'"))?;
    }
    Ok(sum)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Mos, Role};
    use crate::tiler;

    #[test]
    fn pair_netlist() {
        let mut cell = Cell::new("pair_s", &["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"], "VSS", Mos::nmos(2.0, 1.0));
        cell.device('A', Role::PairSide, ["OUTP", "INP", "TAIL"]);
        cell.device('B', Role::PairSide, ["OUTN", "INN", "TAIL"]);
        cell.row("DABBAD");
        let text = write(&cell, &tiler::tile(&cell).unwrap(), "cells/pair_s.rs").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1], ".subckt pair_s INP INN OUTP OUTN TAIL VSS");
        assert_eq!(lines[2], "XA OUTP INP TAIL VSS sg13_lv_nmos w=4u l=1u ng=2");
        assert_eq!(lines[3], "XB OUTN INN TAIL VSS sg13_lv_nmos w=4u l=1u ng=2");
        assert_eq!(lines[4], "XD1 OUTP VSS OUTP VSS sg13_lv_nmos w=2u l=1u ng=1");
        assert_eq!(lines[6], ".ends pair_s");
        assert_eq!(gate_width_sum(&text).unwrap(), 12.0);
    }

    #[test]
    fn widths_are_written_in_micrometres() {
        assert_eq!(micrometres(150), "0.15");
        assert_eq!(micrometres(2000), "2");
        assert_eq!(micrometres(1005), "1.005");
    }

    #[test]
    fn garbled_instance_fails() {
        assert!(gate_width_sum("XA a b c d sg13_lv_nmos l=1u").is_err());
        assert!(gate_width_sum("XA a b c d sg13_lv_nmos w=twou l=1u").is_err());
    }
}
