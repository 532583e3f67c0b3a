use crate::cell::{Cell, Mos};
use crate::primitive;

/// pmos ABBA pair in two-finger units, 4 + 4 fingers, with the tail at both row ends.
pub fn pair_pmos_m() -> Cell {
    primitive::pair("pair_pmos_m", Mos::pmos(2.0, 1.0), &["DAABBBBAAD"])
}
