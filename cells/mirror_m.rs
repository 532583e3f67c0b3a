use crate::cell::{Cell, Mos};
use crate::primitive;

/// 1:2 mirror, 4 + 8 fingers in two-finger units, sources at both row ends.
pub fn mirror_m() -> Cell {
    primitive::mirror("mirror_m", Mos::nmos(2.0, 1.0), &["DBBAABBBBAABBD"])
}
