//! The registry of cells and blocks. Each lives in its own file under cells/ at the project's root.

use crate::block::Block;
use crate::cell::Cell;

#[path = "../../../cells/comparator.rs"]
mod comparator;
#[path = "../../../cells/mirror_l.rs"]
mod mirror_l;
#[path = "../../../cells/mirror_long.rs"]
mod mirror_long;
#[path = "../../../cells/mirror_m.rs"]
mod mirror_m;
#[path = "../../../cells/mirror_pmos_m.rs"]
mod mirror_pmos_m;
#[path = "../../../cells/mirror_s.rs"]
mod mirror_s;
#[path = "../../../cells/pair_l.rs"]
mod pair_l;
#[path = "../../../cells/pair_long_pmos.rs"]
mod pair_long_pmos;
#[path = "../../../cells/pair_m.rs"]
mod pair_m;
#[path = "../../../cells/pair_pmos_m.rs"]
mod pair_pmos_m;
#[path = "../../../cells/pair_s.rs"]
mod pair_s;
#[path = "../../../cells/slicer.rs"]
mod slicer;

pub const ALL: [(&str, fn() -> Cell); 10] = [
    ("pair_s", pair_s::pair_s),
    ("pair_m", pair_m::pair_m),
    ("pair_l", pair_l::pair_l),
    ("mirror_s", mirror_s::mirror_s),
    ("mirror_m", mirror_m::mirror_m),
    ("mirror_l", mirror_l::mirror_l),
    ("pair_pmos_m", pair_pmos_m::pair_pmos_m),
    ("mirror_pmos_m", mirror_pmos_m::mirror_pmos_m),
    ("mirror_long", mirror_long::mirror_long),
    ("pair_long_pmos", pair_long_pmos::pair_long_pmos),
];

pub const BLOCKS: [(&str, fn() -> Block); 2] = [("slicer", slicer::slicer), ("comparator", comparator::comparator)];

pub fn find(name: &str) -> Result<Cell, String> {
    ALL.iter()
        .find(|(known, _)| *known == name)
        .map(|(_, make)| make())
        .ok_or_else(|| {
            let names: Vec<&str> = ALL.iter().map(|(known, _)| *known).collect();
            format!("unknown cell '{name}'; the cells are {}", names.join(", "))
        })
}

pub fn find_block(name: &str) -> Result<Block, String> {
    BLOCKS
        .iter()
        .find(|(known, _)| *known == name)
        .map(|(_, make)| make())
        .ok_or_else(|| {
            let names: Vec<&str> = BLOCKS.iter().map(|(known, _)| *known).collect();
            format!("unknown block '{name}'; the blocks are {}", names.join(", "))
        })
}
