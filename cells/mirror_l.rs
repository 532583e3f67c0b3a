use crate::cell::{Cell, Mos};
use crate::primitive;

/// 1:4 mirror, 4 + 16 fingers in two-finger units, sources at both row ends.
pub fn mirror_l() -> Cell {
    primitive::mirror("mirror_l", Mos::nmos(2.0, 1.0), &["DBBBBAABBBBBBBBAABBBBD"])
}
