use crate::cell::{Cell, Mos};
use crate::primitive;

/// pmos 1:2 mirror, 4 + 8 fingers in two-finger units, sources at both row ends.
pub fn mirror_pmos_m() -> Cell {
    primitive::mirror("mirror_pmos_m", Mos::pmos(2.0, 1.0), &["DBBAABBBBAABBD"])
}
