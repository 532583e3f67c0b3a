use crate::block::{group, Block};
use crate::cell::{Mos, Role};

/// The slicer's comparator alone, for its trip bench. R stands for the filter's replica node.
pub fn comparator() -> Block {
    let mut block = Block::new("comparator", &["IN", "REF", "R", "OUT", "IBC", "VDD", "VSS"]);
    add(&mut block);
    block
}

/// The comparator's groups on the nets IN, REF, R, OUT, IBC, VDD and VSS of a block.
///
/// Complementary input pairs feed a ratioed pmos latch through diodes, so that no input
/// device drains onto a node whose voltage follows the latch. A partner of each REF device sits
/// on R and leaks into R what its twin leaks into REF.
pub fn add(block: &mut Block) {
    use Role::{MirrorBranch, PairSide};

    // BIAS FROM THE IBC DIODE
    block.group(group(
        "comparator_bias",
        Mos::pmos(0.3, 10.0),
        "VDD",
        MirrorBranch,
        &[('A', ["IBC", "IBC", "VDD"]), ('B', ["CTAIL", "IBC", "VDD"]), ('C', ["CBIAS", "IBC", "VDD"])],
        &["DABBCCBBAD"],
    ));
    // The nmos diode is twice as long as its copies, so that at 1 nA it carries over five times
    // its Vgs = 0 current at ff 85 C.
    block.group(group(
        "comparator_nmos_diode",
        Mos::nmos(0.3, 400.0),
        "VSS",
        MirrorBranch,
        &[('A', ["CBIAS", "CBIAS", "VSS"]), ('B', ["CNTAILR", "CBIAS", "VSS"])],
        &["DABBBBAD"],
    ));
    // The nmos tail carries twice the pmos tail's current. At the top of IN's range, where the pmos
    // pair runs out of headroom, the latch then keeps two thirds of its mid-range drive.
    block.group(group(
        "comparator_nmos_bias",
        Mos::nmos(0.3, 200.0),
        "VSS",
        MirrorBranch,
        &[('A', ["CNTAIL", "CBIAS", "VSS"]), ('B', ["GAIN", "CBIAS", "VSS"])],
        &["DAABBAAD"],
    ));

    // INPUT PAIRS
    block.group(group(
        "comparator_pmos_pair",
        Mos::pmos(0.3, 12.0),
        "VDD",
        PairSide,
        &[('A', ["LIN", "IN", "CTAIL"]), ('B', ["LREF", "REF", "CTAIL"])],
        &["DAABBBBAAD"],
    ));
    block.group(group(
        "comparator_nmos_pair",
        Mos::nmos(0.3, 40.0),
        "VSS",
        PairSide,
        &[('A', ["HIN", "IN", "CNTAIL"]), ('B', ["HREF", "REF", "CNTAIL"])],
        &["DABBAD"],
    ));

    // PARTNERS ON R
    // Each is a copy of the pair's REF device with a tail of its own at that device's current,
    // so that its gate and drain sit where the REF device's do although R stands some
    // millivolts away from REF.
    block.group(group("comparator_partner_bias", Mos::pmos(0.3, 10.0), "VDD", MirrorBranch, &[('A', ["CTAILR", "IBC", "VDD"])], &["DAAD"]));
    block.group(group("comparator_pmos_partner", Mos::pmos(0.3, 12.0), "VDD", PairSide, &[('A', ["LR", "R", "CTAILR"])], &["DAAAAD"]));
    block.group(group("comparator_nmos_partner", Mos::nmos(0.3, 40.0), "VSS", PairSide, &[('A', ["HR", "R", "CNTAILR"])], &["DAAD"]));

    // NMOS PAIR CURRENTS INTO THE SUMS
    // The copy of HIN joins the pmos pair's REF branch in LREF, since both grow with IN.
    let high = |name: &str, devices: &[(char, [&str; 3])], row: &str| group(name, Mos::pmos(1.0, 10.0), "VDD", MirrorBranch, devices, &[row]);
    block.group(high("comparator_high_in", &[('A', ["HIN", "HIN", "VDD"]), ('B', ["LREF", "HIN", "VDD"])], "DABBAD"));
    block.group(high("comparator_high_ref", &[('A', ["HREF", "HREF", "VDD"]), ('B', ["LIN", "HREF", "VDD"])], "DABBAD"));
    block.group(high("comparator_high_replica", &[('A', ["HR", "HR", "VDD"])], "DAAD"));

    // SUMS INTO THE LATCH, TWICE THEIR CURRENT
    // LIN and LREF carry the most gate area on the signal path, and their time constant sets most
    // of the delay at 10 kHz, so these devices are 50 um long.
    let low = |name: &str, devices: &[(char, [&str; 3])]| group(name, Mos::nmos(0.3, 50.0), "VSS", MirrorBranch, devices, &["DABBBBAD"]);
    block.group(low("comparator_low_in", &[('A', ["LIN", "LIN", "VSS"]), ('B', ["MINUS", "LIN", "VSS"])]));
    block.group(low("comparator_low_ref", &[('A', ["LREF", "LREF", "VSS"]), ('B', ["PLUS", "LREF", "VSS"])]));

    // The partner's diode carries a third of LREF's current, so it is three times as long to sit at LREF's voltage.
    block.group(group("comparator_low_replica", Mos::nmos(0.3, 150.0), "VSS", MirrorBranch, &[('A', ["LR", "LR", "VSS"])], &["DAAD"]));

    // RATIOED LATCH
    // The feedback devices are shorter than the diodes by the ratio alpha = 1.2 of the thesis's
    // T10 to T3. A ratio of lengths keeps each device at two fingers, where a ratio of finger
    // counts would need 20 and 24 fingers and leave the diodes too wide to hold their Vgs at ff_hot.
    block.group(group(
        "comparator_latch",
        Mos::pmos(0.3, 12.0),
        "VDD",
        MirrorBranch,
        &[('A', ["PLUS", "PLUS", "VDD"]), ('B', ["MINUS", "MINUS", "VDD"])],
        &["DABBAD"],
    ));
    block.group(group(
        "comparator_feedback",
        Mos::pmos(0.3, 10.0),
        "VDD",
        MirrorBranch,
        &[('A', ["MINUS", "PLUS", "VDD"]), ('B', ["PLUS", "MINUS", "VDD"])],
        &["DABBAD"],
    ));

    // SECOND STAGE, LOADED BY COMPARATOR_NMOS_BIAS_B
    block.group(group("comparator_second", Mos::pmos(0.3, 4.0), "VDD", MirrorBranch, &[('A', ["GAIN", "MINUS", "VDD"])], &["DAAD"]));

    // OUTPUT INVERTER
    // Its pull-up is limited to 24 times IBC. Three short nmos in series keep both the off
    // leakage and the gate tunnelling from GAIN to a few nanoamperes at ff_hot.
    block.group(group("comparator_limit", Mos::pmos(0.3, 10.0), "VDD", MirrorBranch, &[('A', ["LIMIT", "IBC", "VDD"])], &[&format!("D{}D", "A".repeat(48))]));
    block.group(group("comparator_pull_up", Mos::pmos(0.3, 0.5), "VDD", MirrorBranch, &[('A', ["OUT", "GAIN", "LIMIT"])], &["DAAD"]));
    let pull_down = |name: &str, drain: &str, source: &str| group(name, Mos::nmos(0.3, 0.5), "VSS", MirrorBranch, &[('A', [drain, "GAIN", source])], &["DAAD"]);
    block.group(pull_down("comparator_pull_down_top", "OUT", "DOWN1"));
    block.group(pull_down("comparator_pull_down_middle", "DOWN1", "DOWN2"));
    block.group(pull_down("comparator_pull_down_bottom", "DOWN2", "VSS"));
}
