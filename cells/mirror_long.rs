use crate::cell::{Cell, Mos};
use crate::primitive;

/// 1:1 nmos mirror of 0.3 um by 200 um devices, each four series segments of 50 um, ABBA twice up the stack.
pub fn mirror_long() -> Cell {
    primitive::mirror("mirror_long", Mos::nmos(0.3, 200.0), &["DABBAABBAD"]).stacked(4)
}
