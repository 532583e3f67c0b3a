use crate::cell::{Cell, Mos};
use crate::primitive;

/// ABBA pair in two-finger units, 4 + 4 fingers, with the tail at both row ends.
pub fn pair_m() -> Cell {
    primitive::pair("pair_m", Mos::nmos(2.0, 1.0), &["DAABBBBAAD"])
}
