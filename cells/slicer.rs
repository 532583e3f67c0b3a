use crate::block::Block;
use crate::cell::{Cell, Mos, Role};

/// One group of matched fingers. Its ports are the nets its devices touch, and its bulk.
fn group(name: &str, unit: Mos, bulk: &str, role: Role, devices: &[(char, [&str; 3])], rows: &[&str]) -> Cell {
    let mut nets = vec![bulk];
    for (_, terminals) in devices {
        for net in terminals {
            if !nets.contains(net) {
                nets.push(net);
            }
        }
    }
    let mut cell = Cell::new(name, &nets, bulk, unit);
    for (letter, terminals) in devices {
        cell.device(*letter, role, *terminals);
    }
    for row in rows {
        cell.row(row);
    }
    cell
}

/// The slicer until its comparator joins: the OTA-C filter, its bias and its 8 pF capacitor.
pub fn slicer() -> Block {
    use Role::{MirrorBranch, PairSide};
    let mut block = Block::new("slicer", &["IN", "REF", "IBF", "VDD", "VSS"]);

    // BIAS FROM THE IBF DIODE
    block.group(group(
        "bias",
        Mos::pmos(1.0, 10.0),
        "VDD",
        MirrorBranch,
        &[('A', ["IBF", "IBF", "VDD"]), ('B', ["TAIL", "IBF", "VDD"]), ('C', ["LOOPTAIL", "IBF", "VDD"])],
        &["DAABBCCCCBBAAD"],
    ));
    block.group(group(
        "references",
        Mos::pmos(0.5, 20.0),
        "VDD",
        MirrorBranch,
        &[('A', ["GC", "IBF", "VDD"]), ('B', ["VR", "IBF", "VDD"])],
        &["DABBBBAD"],
    ));

    // INPUT PAIR
    block.group(group(
        "pair",
        Mos::pmos(10.0, 2.0),
        "VDD",
        PairSide,
        &[('A', ["D1", "IN", "TAIL"]), ('B', ["D2", "REF", "TAIL"])],
        &["DABBAD"],
    ));

    // BRANCH MIRRORS
    block.group(group(
        "lower_in",
        Mos::nmos(0.3, 100.0),
        "VSS",
        MirrorBranch,
        &[('A', ["D1", "D1", "VSS"]), ('B', ["U1", "D1", "VSS"])],
        &["DABBAD"],
    ));
    block.group(group(
        "lower_ref",
        Mos::nmos(0.3, 100.0),
        "VSS",
        MirrorBranch,
        &[('A', ["D2", "D2", "VSS"]), ('B', ["U2", "D2", "VSS"])],
        &["DABBAD"],
    ));
    block.group(group(
        "upper",
        Mos::pmos(1.0, 10.0),
        "VDD",
        MirrorBranch,
        &[('A', ["U1", "U1", "VDD"]), ('B', ["U2", "U2", "VDD"])],
        &["DABBAD"],
    ));

    // DIVIDED COPIES INTO REF AND THE REPLICA
    block.group(group(
        "divided",
        Mos::pmos(0.3, 160.0),
        "VDD",
        MirrorBranch,
        &[('A', ["REF", "U2", "VDD"]), ('B', ["R", "U1", "VDD"])],
        &["DBAABD"],
    ));

    // SINK ON REF AND ITS REPLICA, VDS-MATCHED BY CASCODES
    block.group(group(
        "sink",
        Mos::nmos(0.3, 400.0),
        "VSS",
        MirrorBranch,
        &[('A', ["X", "G", "VSS"]), ('B', ["R2", "G", "VSS"])],
        &["DABBAD"],
    ));
    block.group(group("cascode_ref", Mos::nmos(0.3, 200.0), "VSS", MirrorBranch, &[('A', ["REF", "GC", "X"])], &["DAAD"]));
    block.group(group("cascode_replica", Mos::nmos(0.3, 200.0), "VSS", MirrorBranch, &[('A', ["R", "GC", "R2"])], &["DAAD"]));

    // REPLICA LOOP
    block.group(group(
        "loop",
        Mos::pmos(2.0, 10.0),
        "VDD",
        PairSide,
        &[('A', ["G", "VR", "LOOPTAIL"]), ('B', ["VSS", "R", "LOOPTAIL"])],
        &["DABBAD"],
    ));
    block.group(group(
        "diodes",
        Mos::nmos(0.3, 100.0),
        "VSS",
        MirrorBranch,
        &[('A', ["G", "G", "VSS"]), ('B', ["GC", "GC", "VSS"])],
        &["DABBAD"],
    ));
    block.group(group("loop_reference", Mos::pmos(0.3, 160.0), "VDD", MirrorBranch, &[('A', ["VSS", "VSS", "VR"])], &["DAAD"]));

    // CAPACITOR
    block.capacitor("CREF", "REF", "VSS", 73.0, 73.0);
    block
}
