use crate::cell::{Cell, Mos};
use crate::primitive;

/// 1:1 mirror, 2 + 2 fingers. A is the diode.
pub fn mirror_s() -> Cell {
    primitive::mirror("mirror_s", Mos::nmos(2.0, 1.0), &["DABBAD"])
}
