use crate::cell::{Cell, Mos};
use crate::primitive;

/// ABBA pair, 2 + 2 fingers of 2 um by 1 um.
pub fn pair_s() -> Cell {
    primitive::pair("pair_s", Mos::nmos(2.0, 1.0), &["DABBAD"])
}
