//! lassotile: one typed description of a matched analog cell gives its SPICE netlist,
//! its GDS layout and its LEF abstract, on IHP SG13G2. A block of several cells and MIM
//! capacitors gives its netlist only.

pub mod block;
pub mod cell;
pub mod cells;
pub mod device;
pub mod gds;
pub mod geometry;
pub mod lef;
pub mod netlist;
pub mod primitive;
pub mod router;
pub mod sizing;
pub mod tech;
pub mod tiler;

use std::fs;
use std::path::{Path, PathBuf};

use lef21::LefPinUse;

use crate::cell::{Cell, MosType};
use crate::geometry::Drawing;

/// Every view of one cell, and the figures the build reports.
pub struct Built {
    pub drawing: Drawing,
    pub netlist: String,
    pub lef: String,
    /// Bounding box of every drawn layer, in square micrometres.
    pub area_um2: f64,
    /// Sum of the gate widths in the netlist, dummies included, in micrometres.
    pub gate_width_um: f64,
}

/// Tile, route and netlist a cell for a kit.
pub fn build(cell: &Cell, kit: &str) -> Result<Built, String> {
    tech::load(kit)?;
    let rows = tiler::tile(cell)?;
    let drawing = router::route(cell, &rows)?;
    let netlist = netlist::write(cell, &rows, &format!("cells/{}.rs", cell.name))?;
    let bulk_use = match cell.unit.kind {
        MosType::Nmos => LefPinUse::Ground,
        MosType::Pmos => LefPinUse::Power,
    };
    let lef = lef::library(&cell.name, &drawing, &cell.bulk, bulk_use)?
        .to_string()
        .map_err(|error| format!("{}: LEF writer: {error:?}", cell.name))?;
    let bbox = drawing.bbox().ok_or_else(|| format!("{}: nothing drawn", cell.name))?;
    let per_um2 = (tech::DBU_PER_UM * tech::DBU_PER_UM) as f64;
    Ok(Built {
        area_um2: (bbox.width() * bbox.height()) as f64 / per_um2,
        gate_width_um: netlist::gate_width_sum(&netlist)?,
        drawing,
        netlist,
        lef,
    })
}

/// Write build/spice, build/gds, build/lef and build/report for one cell under a folder.
pub fn write(cell: &Cell, built: &Built, folder: &Path) -> Result<(), String> {
    let name = &cell.name;
    save(&view_path(folder, "spice", name, "spice")?, &built.netlist)?;
    save(&view_path(folder, "lef", name, "lef")?, &built.lef)?;
    let path = view_path(folder, "gds", name, "gds")?;
    gds::library(name, &built.drawing)
        .save(&path)
        .map_err(|error| format!("{}: {error:?}", path.display()))?;
    save(
        &view_path(folder, "report", name, "txt")?,
        &format!("area_um2 = {:.4}\ngate_width_um = {:.3}\n", built.area_um2, built.gate_width_um),
    )
}

/// The path of one view under a folder, such as build/spice/pair_s.spice, with its folder made.
pub(crate) fn view_path(folder: &Path, kind: &str, name: &str, extension: &str) -> Result<PathBuf, String> {
    let directory = folder.join(kind);
    fs::create_dir_all(&directory).map_err(|error| format!("{}: {error}", directory.display()))?;
    Ok(directory.join(format!("{name}.{extension}")))
}

pub(crate) fn save(path: &Path, text: &str) -> Result<(), String> {
    fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_cell_builds() {
        for (name, make) in cells::ALL {
            let built = build(&make(), tech::KIT).unwrap_or_else(|error| panic!("{name}: {error}"));
            assert!(built.area_um2 > 0.0, "{name}");
            assert!(built.netlist.contains(&format!(".subckt {name} ")), "{name}");
        }
    }

    #[test]
    fn every_block_builds() {
        for (name, make) in cells::BLOCKS {
            let built = block::build(&make(), tech::KIT).unwrap_or_else(|error| panic!("{name}: {error}"));
            assert!(built.netlist.contains(&format!(".subckt {name} ")), "{name}");
            assert!(cells::find(name).is_err(), "{name} is both a cell and a block");
        }
    }

    #[test]
    fn wrong_kit_fails() {
        let error = build(&cells::find("pair_s").unwrap(), "nokit").err().expect("nokit must fail");
        assert!(error.contains("unknown kit 'nokit'"), "{error}");
    }

    #[test]
    fn unknown_cell_fails() {
        assert!(cells::find("pair_xl").unwrap_err().contains("unknown cell 'pair_xl'"));
    }

    #[test]
    fn gate_widths_match_fingers() {
        // pair_m: 8 active and 2 dummy fingers of 2 um
        let built = build(&cells::find("pair_m").unwrap(), tech::KIT).unwrap();
        assert_eq!(built.gate_width_um, 20.0);
        // pair_l: 16 active and 4 dummy fingers
        let built = build(&cells::find("pair_l").unwrap(), tech::KIT).unwrap();
        assert_eq!(built.gate_width_um, 40.0);
    }

    #[test]
    fn same_description_same_bytes() {
        let cell = cells::find("mirror_m").unwrap();
        let first = gds::library("mirror_m", &build(&cell, tech::KIT).unwrap().drawing);
        let second = gds::library("mirror_m", &build(&cell, tech::KIT).unwrap().drawing);
        let (mut a, mut b) = (Vec::new(), Vec::new());
        first.write(&mut a).unwrap();
        second.write(&mut b).unwrap();
        assert_eq!(a, b);
    }
}
