use crate::cell::{Cell, Mos};
use crate::primitive;

/// pmos pair of 0.3 um by 100 um sides, each two series segments of 50 um, ABBA up the stack.
pub fn pair_long_pmos() -> Cell {
    primitive::pair("pair_long_pmos", Mos::pmos(0.3, 100.0), &["DABBAD"]).stacked(2)
}
