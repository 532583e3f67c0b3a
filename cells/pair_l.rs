use crate::cell::{Cell, Mos};
use crate::primitive;

/// ABBA over BAAB, 8 + 8 fingers in two rows.
pub fn pair_l() -> Cell {
    primitive::pair("pair_l", Mos::nmos(2.0, 1.0), &["DAABBBBAAD", "DBBAAAABBD"])
}
