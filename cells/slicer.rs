use super::comparator;
use crate::block::{group, Block};
use crate::cell::{Mos, Role};

/// The slicer: the OTA-C filter with its bias and its 8 pF capacitor, and the comparator.
pub fn slicer() -> Block {
    use Role::{MirrorBranch, PairSide};
    let mut block = Block::new("slicer", &["IN", "REF", "OUT", "IBF", "IBC", "VDD", "VSS"]);

    // BIAS FROM THE IBF DIODE
    block.group(group(
        "bias",
        Mos::pmos(0.5, 20.0),
        "VDD",
        MirrorBranch,
        &[
            ('A', ["IBF", "IBF", "VDD"]),
            ('B', ["TAIL", "IBF", "VDD"]),
            ('C', ["NBIAS", "IBF", "VDD"]),
            ('E', ["LOOPTAIL", "IBF", "VDD"]),
        ],
        &["DAABBCCEEEECCBBAAD"],
    ));
    block.group(group("cascode_bias", Mos::pmos(0.5, 100.0), "VDD", MirrorBranch, &[('A', ["GC", "IBF", "VDD"])], &["DAAD"]));

    // STANDING CURRENTS
    // Equal pmos currents into REF and R keep the sink well above its Vgs = 0 current at ff 85 C.
    // Two rows end on VDD, so no dummy's p+ diffusion leaks into REF or R.
    block.group(group(
        "standing",
        Mos::pmos(0.3, 120.0),
        "VDD",
        MirrorBranch,
        &[('A', ["REF", "IBF", "VDD"]), ('B', ["R", "IBF", "VDD"])],
        &["DAABBD", "DBBAAD"],
    ));

    // INPUT PAIRS
    // The nmos pair takes over at the top of IN's range at ss_cold, where the pmos tail runs out of headroom.
    block.group(group(
        "pmos_pair",
        Mos::pmos(0.3, 12.0),
        "VDD",
        PairSide,
        &[('A', ["D1", "IN", "TAIL"]), ('B', ["D2", "REF", "TAIL"])],
        &["DABBAD"],
    ));
    block.group(group(
        "nmos_pair",
        Mos::nmos(0.3, 20.0),
        "VSS",
        PairSide,
        &[('A', ["U2", "IN", "NTAIL"]), ('B', ["U1", "REF", "NTAIL"])],
        &["DABBAD"],
    ));
    block.group(group(
        "nmos_tail",
        Mos::nmos(0.3, 200.0),
        "VSS",
        MirrorBranch,
        &[('A', ["NBIAS", "NBIAS", "VSS"]), ('B', ["NTAIL", "NBIAS", "VSS"])],
        &["DABBAD"],
    ));
    block.group(group("loop_nmos_tail", Mos::nmos(0.3, 200.0), "VSS", MirrorBranch, &[('A', ["LOOPNTAIL", "NBIAS", "VSS"])], &["DAAD"]));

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
        Mos::pmos(2.0, 10.0),
        "VDD",
        MirrorBranch,
        &[('A', ["U1", "U1", "VDD"]), ('B', ["U2", "U2", "VDD"])],
        &["DABBAD"],
    ));

    // DIVIDED COPIES INTO REF AND THE REPLICA
    // Two rows again, so that the dummies sit on VDD.
    block.group(group(
        "divided",
        Mos::pmos(0.3, 160.0),
        "VDD",
        MirrorBranch,
        &[('A', ["REF", "U2", "VDD"]), ('B', ["R", "U1", "VDD"])],
        &["DAABBD", "DBBAAD"],
    ));

    // SINK ON REF AND ITS REPLICA, FOUR DEVICES IN SERIES EACH
    let sink = |name: &str, pairs: &[(char, [&str; 3])]| group(name, Mos::nmos(0.3, 200.0), "VSS", MirrorBranch, pairs, &["DABBAD"]);
    block.group(sink("sink_top", &[('A', ["X", "G", "S1"]), ('B', ["S1", "G", "S2"])]));
    block.group(sink("sink_bottom", &[('A', ["S2", "G", "S3"]), ('B', ["S3", "G", "VSS"])]));
    block.group(sink("replica_top", &[('A', ["R2", "G", "T1"]), ('B', ["T1", "G", "T2"])]));
    block.group(sink("replica_bottom", &[('A', ["T2", "G", "T3"]), ('B', ["T3", "G", "VSS"])]));

    // CASCODES
    // Matched cascodes at equal currents hold X and R2 at one voltage, so the sink and its replica
    // see one Vds. They are wide, because narrow ones left X near 10 mV at ss_cold.
    block.group(group("cascode_ref", Mos::nmos(0.75, 2.5), "VSS", MirrorBranch, &[('A', ["REF", "GC", "X"])], &["DAAD"]));
    block.group(group("cascode_replica", Mos::nmos(0.75, 2.5), "VSS", MirrorBranch, &[('A', ["R", "GC", "R2"])], &["DAAD"]));

    // REPLICA LOOP
    // Complementary pairs compare R with IN over IN's whole range and set G through its diode, so
    // that R follows IN and the leakage of the replica's devices matches that of REF's.
    block.group(group(
        "loop_pmos",
        Mos::pmos(0.3, 12.0),
        "VDD",
        PairSide,
        &[('A', ["G", "IN", "LOOPTAIL"]), ('B', ["VSS", "R", "LOOPTAIL"])],
        &["DABBAD"],
    ));
    block.group(group(
        "loop_nmos",
        Mos::nmos(0.3, 20.0),
        "VSS",
        PairSide,
        &[('A', ["LOOPMIRROR", "R", "LOOPNTAIL"]), ('B', ["LOOPSINK", "IN", "LOOPNTAIL"])],
        &["DABBAD"],
    ));
    // The copy into G is twice its diode. At the top of IN's range at low supply only the nmos pair
    // works, and at ff and -40 C G's diode then needs more than that pair's whole tail.
    block.group(group(
        "loop_mirror",
        Mos::pmos(1.0, 10.0),
        "VDD",
        MirrorBranch,
        &[('A', ["LOOPMIRROR", "LOOPMIRROR", "VDD"]), ('B', ["G", "LOOPMIRROR", "VDD"])],
        &["DABBBBAD"],
    ));
    block.group(group("loop_return", Mos::pmos(1.0, 10.0), "VDD", MirrorBranch, &[('A', ["LOOPSINK", "LOOPSINK", "VDD"])], &["DAAD"]));
    block.group(group(
        "diodes",
        Mos::nmos(0.3, 200.0),
        "VSS",
        MirrorBranch,
        &[('A', ["G", "G", "VSS"]), ('B', ["GC", "GC", "VSS"])],
        &["DAABBAAD"],
    ));

    // CAPACITORS
    // The replica node needs 1 pF, or the loop breaks into a limit cycle on G after an input step.
    block.capacitor("CREF", "REF", "VSS", 73.0, 73.0);
    block.capacitor("CR", "R", "VSS", 26.0, 26.0);

    // COMPARATOR
    comparator::add(&mut block);
    block
}
