//! Primitives built from the cell description: the ABBA pair and the current mirror.

use crate::cell::{Cell, Mos, MosType, Role};

/// The body net of a device type: the substrate for nmos, the well for pmos.
pub fn bulk_of(unit: &Mos) -> &'static str {
    match unit.kind {
        MosType::Nmos => "VSS",
        MosType::Pmos => "VDD",
    }
}

/// A differential pair. A takes INP and drives OUTP, B takes INN and drives OUTN, and both
/// sources share TAIL.
pub fn pair(name: &str, unit: Mos, rows: &[&str]) -> Cell {
    let bulk = bulk_of(&unit);
    let mut cell = Cell::new(name, &["INP", "INN", "OUTP", "OUTN", "TAIL", bulk], bulk, unit);
    cell.device('A', Role::PairSide, ["OUTP", "INP", "TAIL"]);
    cell.device('B', Role::PairSide, ["OUTN", "INN", "TAIL"]);
    for row in rows {
        cell.row(row);
    }
    cell
}

/// A current mirror. A is the diode on IN, B the copy on OUT, both with their sources on
/// the rail, so the ratio is the ratio of finger counts.
pub fn mirror(name: &str, unit: Mos, rows: &[&str]) -> Cell {
    let bulk = bulk_of(&unit);
    let mut cell = Cell::new(name, &["IN", "OUT", bulk], bulk, unit);
    cell.device('A', Role::MirrorBranch, ["IN", "IN", bulk]);
    cell.device('B', Role::MirrorBranch, ["OUT", "IN", bulk]);
    for row in rows {
        cell.row(row);
    }
    cell
}
