//! Subthreshold sizing from gm = I / (n UT), with the plan's mirror and leakage rules.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::cell::MosType;

// RULES OF THE PLAN
/// A bias mirror carries this many times its Vgs = 0 current at ff 85 C.
pub const BIAS_MIRROR_MARGIN: f64 = 5.0;
/// A signal-path mirror whose diode and copy see different Vds carries this many times.
pub const SIGNAL_MIRROR_MARGIN: f64 = 25.0;
/// Sum of the gate and junction currents on REF, in amperes.
pub const REF_LEAKAGE_BUDGET: f64 = 1.0e-12;
/// Leakage on any other picoampere node, as a fraction of its current.
pub const NODE_LEAKAGE_FRACTION: f64 = 0.01;
/// The sawtooth at 200 Hz sets the floor and the settling row the ceiling, in seconds.
pub const TAU_FLOOR: f64 = 2.2e-3;
pub const TAU_CEILING: f64 = 14.0e-3;
/// Least hysteresis of the comparator at every corner and mismatch sample, in volts.
pub const HYSTERESIS_FLOOR: f64 = 2.5e-3;
/// The mismatch samples that the hysteresis rules cover, in sigmas.
pub const HYSTERESIS_SIGMAS: f64 = 3.0;

const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333_262e-5;
const KELVIN: f64 = 273.15;

/// The facts file that `make facts` writes.
pub const FACTS_FILE: &str = "benches/devices/process_facts.toml";

/// Widths and lengths of the leakage grid of the devices bench, in micrometres.
pub const GRID_WIDTHS: [f64; 4] = [0.15, 0.3, 1.0, 10.0];
pub const GRID_LENGTHS: [f64; 8] = [1.0, 3.0, 10.0, 30.0, 100.0, 200.0, 400.0, 800.0];

// CORNERS
/// A corner of the specification, with the devices bench's condition and the MIM scale.
#[derive(Clone, Copy, Debug)]
pub struct Corner {
    pub name: &'static str,
    pub condition: &'static str,
    pub temperature: f64,
    pub capacitance_scale: f64,
}

pub const TT: Corner = Corner { name: "tt", condition: "tt_27", temperature: 27.0, capacitance_scale: 1.0 };
pub const SS_COLD: Corner = Corner { name: "ss_cold", condition: "ss_m40", temperature: -40.0, capacitance_scale: 1.1 };
pub const FF_HOT: Corner = Corner { name: "ff_hot", condition: "ff_85", temperature: 85.0, capacitance_scale: 0.9 };

/// The three corners and the two crossings of passives that the plan names.
pub const TAU_CASES: [Corner; 5] = [
    TT,
    SS_COLD,
    FF_HOT,
    Corner { name: "ss -40 C, bcs", condition: "ss_m40", temperature: -40.0, capacitance_scale: 0.9 },
    Corner { name: "ff 85 C, wcs", condition: "ff_85", temperature: 85.0, capacitance_scale: 1.1 },
];

pub fn thermal_voltage(temperature: f64) -> f64 {
    BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)
}

/// The branch current that gives a transconductance gm in weak inversion.
pub fn branch_current(gm: f64, n: f64, temperature: f64) -> f64 {
    gm * n * thermal_voltage(temperature)
}

fn other_type(kind: MosType) -> MosType {
    match kind {
        MosType::Nmos => MosType::Pmos,
        MosType::Pmos => MosType::Nmos,
    }
}

fn type_name(kind: MosType) -> &'static str {
    match kind {
        MosType::Nmos => "nmos",
        MosType::Pmos => "pmos",
    }
}

// FACTS FILE
/// Figures of the devices bench, by dotted key.
pub struct Facts {
    values: BTreeMap<String, f64>,
    source: String,
}

impl Facts {
    pub fn read(path: &Path) -> Result<Facts, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Facts::parse(&text, &path.display().to_string())
    }

    /// Read `key = number` lines. Anything else but comments and blank lines is an error.
    pub fn parse(text: &str, source: &str) -> Result<Facts, String> {
        let mut values = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let garbled = || format!("{source}:{}: not a `key = number` line: {line}", index + 1);
            let (key, value) = line.split_once('=').ok_or_else(garbled)?;
            let key = key.trim();
            let legal = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.';
            if key.is_empty() || !key.chars().all(legal) {
                return Err(garbled());
            }
            let value: f64 = value.trim().parse().map_err(|_| garbled())?;
            if !value.is_finite() {
                return Err(garbled());
            }
            if values.insert(key.to_string(), value).is_some() {
                return Err(format!("{source}:{}: {key} is given twice", index + 1));
            }
        }
        if values.is_empty() {
            return Err(format!("{source}: no figures"));
        }
        Ok(Facts { values, source: source.to_string() })
    }

    pub fn get(&self, key: &str) -> Result<f64, String> {
        self.values
            .get(key)
            .copied()
            .ok_or_else(|| format!("{}: no figure {key}; run `make facts`", self.source))
    }

    /// Subthreshold slope factor from the plan's window of Vgs = -0.2 V to -0.1 V.
    pub fn slope(&self, kind: MosType, corner: &Corner) -> Result<f64, String> {
        self.get(&format!("slope_n.{}.{}.below", type_name(kind), corner.condition))
    }

    /// Threshold mismatch of one device from 300 samples, in mV um.
    pub fn mismatch(&self, kind: MosType) -> Result<f64, String> {
        self.get(&format!("avt_mv_um.{}.samples_300", type_name(kind)))
    }

    /// Channel current per square at Vgs = 0, interpolated in log W, log L and log I.
    pub fn leak_per_square(&self, kind: MosType, corner: &Corner, width: f64, length: f64) -> Result<f64, String> {
        let bracket = |grid: &[f64], value: f64, what: &str| -> Result<(usize, f64), String> {
            let last = grid.len() - 1;
            if !(value >= grid[0] * 0.999 && value <= grid[last] * 1.001) {
                return Err(format!(
                    "no leakage figure for {} {what} = {value} um, outside the bench's {} um to {} um",
                    type_name(kind),
                    grid[0],
                    grid[last]
                ));
            }
            let index = (0..last).find(|&i| value <= grid[i + 1]).unwrap_or(last - 1);
            let fraction = (value.max(grid[0]).min(grid[last]).ln() - grid[index].ln()) / (grid[index + 1].ln() - grid[index].ln());
            Ok((index, fraction))
        };
        let (w, wf) = bracket(&GRID_WIDTHS, width, "W")?;
        let (l, lf) = bracket(&GRID_LENGTHS, length, "L")?;
        let point = |i: usize, j: usize| -> Result<f64, String> {
            let key = format!(
                "leak_a_per_sq.{}.{}.w{}_l{}",
                type_name(kind),
                corner.condition,
                grid_name(GRID_WIDTHS[i]),
                grid_name(GRID_LENGTHS[j])
            );
            let value = self.get(&key)?.abs();
            if value <= 0.0 {
                return Err(format!("{}: {key} is zero", self.source));
            }
            Ok(value.ln())
        };
        let low = point(w, l)? * (1.0 - wf) + point(w + 1, l)? * wf;
        let high = point(w, l + 1)? * (1.0 - wf) + point(w + 1, l + 1)? * wf;
        Ok((low * (1.0 - lf) + high * lf).exp())
    }
}

fn grid_name(value: f64) -> String {
    format!("{value}").replace('.', "p")
}

// DESIGN DESCRIPTION
/// A MOS device of equal fingers, W and L per finger in micrometres.
#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: MosType,
    pub width: f64,
    pub length: f64,
    pub fingers: u32,
}

impl Device {
    pub fn new(name: &str, kind: MosType, width: f64, length: f64, fingers: u32) -> Device {
        Device { name: name.to_string(), kind, width, length, fingers }
    }

    pub fn gate_area(&self) -> f64 {
        self.width * self.length * self.fingers as f64
    }

    pub fn squares(&self) -> f64 {
        self.width * self.fingers as f64 / self.length
    }

    /// Same type, W, L and fingers, whatever the names.
    pub fn same_shape(&self, other: &Device) -> bool {
        self.kind == other.kind && self.width == other.width && self.length == other.length && self.fingers == other.fingers
    }

    /// Channel current at Vgs = 0 and |Vds| = 0.6 V.
    pub fn leakage(&self, facts: &Facts, corner: &Corner) -> Result<f64, String> {
        Ok(facts.leak_per_square(self.kind, corner, self.width, self.length)? * self.squares())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum MirrorRole {
    /// Its ratio sets only tau or a bias current.
    Bias,
    /// It moves REF or the trip point, and its diode and copy see different Vds.
    Signal,
    /// In the signal path with diode and copy at equal Vds; a simulation at ff_hot must show its ratio.
    SignalVdsMatched,
    /// In the signal path, with a twin mirror in the other branch of identical devices at the same
    /// terminal voltages. A ratio error common to both moves gm_eff or the hysteresis and not REF
    /// or the trip midpoint, so the twin must exist and match, and a simulation at ff_hot must show
    /// the ratio.
    SignalTwin { twin: String },
}

/// A current mirror. The copy's current follows from the two devices' squares.
#[derive(Clone, Debug)]
pub struct Mirror {
    pub role: MirrorRole,
    pub diode: Device,
    pub copy: Device,
    /// Current in the diode, in amperes.
    pub current: f64,
}

impl Mirror {
    pub fn copy_current(&self) -> f64 {
        self.current * self.copy.squares() / self.diode.squares()
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Stage {
    Filter,
    Comparator,
}

impl Stage {
    fn name(self) -> &'static str {
        match self {
            Stage::Filter => "filter",
            Stage::Comparator => "comparator",
        }
    }
}

/// A matched pair and its share of the offset sigma, in volts. A ratioed mirror is a pair of unequal sides.
#[derive(Clone, Debug)]
pub struct Pair {
    pub stage: Stage,
    pub first: Device,
    pub second: Device,
    pub share: f64,
    /// None when the pair carries the stage's signal current in proportion. For a filter pair
    /// with a standing current, or one of two input pairs, the current it carries referred to
    /// REF, in amperes.
    pub current: Option<f64>,
    /// The part of a single-pair stage's input-referred shift that the pair's threshold difference
    /// gives, 1 for most pairs. A comparator pair in one of two parallel paths gives about half.
    pub fraction: f64,
}

/// One side of the comparator's ratioed latch, a diode and the feedback device on its gate.
#[derive(Clone, Debug)]
pub struct LatchSide {
    pub diode: Device,
    pub feedback: Device,
}

impl LatchSide {
    /// The feedback ratio alpha, the feedback device's current over the diode's.
    pub fn ratio(&self) -> f64 {
        self.feedback.squares() / self.diode.squares()
    }
}

/// One gate or diffusion on a high-impedance node.
#[derive(Clone, Debug)]
pub enum Leak {
    /// A gate of the given area, at the bias of the devices bench named by `bias`.
    Gate { name: String, kind: MosType, area: f64, bias: String },
    /// A p+ diffusion in a well at VDD, or an n+ diffusion in the substrate, of the given area.
    Junction { name: String, kind: MosType, area: f64 },
    /// A leak on REF with an identical gate or diffusion on the replica node R, named by
    /// `partner`. The loop copies R's current into the sink, so only their difference reaches
    /// REF. The devices bench cannot give that difference, so the sum takes it as zero.
    Partnered { leak: Box<Leak>, partner: String },
}

impl Leak {
    pub fn name(&self) -> &str {
        match self {
            Leak::Gate { name, .. } | Leak::Junction { name, .. } => name,
            Leak::Partnered { leak, .. } => leak.name(),
        }
    }

    /// Same kind, area and bias key, whatever the names.
    pub fn identical(&self, other: &Leak) -> bool {
        match (self, other) {
            (Leak::Gate { kind, area, bias, .. }, Leak::Gate { kind: other_kind, area: other_area, bias: other_bias, .. }) => {
                kind == other_kind && area == other_area && bias == other_bias
            }
            (Leak::Junction { kind, area, .. }, Leak::Junction { kind: other_kind, area: other_area, .. }) => {
                kind == other_kind && area == other_area
            }
            _ => false,
        }
    }

    /// Magnitude of the current at a corner.
    pub fn current(&self, facts: &Facts, corner: &Corner) -> Result<f64, String> {
        let (key, area) = match self {
            Leak::Partnered { leak, .. } => return leak.current(facts, corner),
            Leak::Gate { kind, area, bias, .. } => {
                (format!("gate_a_per_um2.{}.{}.{bias}", type_name(*kind), corner.condition), area)
            }
            Leak::Junction { kind, area, .. } => {
                let side = match kind {
                    MosType::Pmos => "pwell",
                    MosType::Nmos => "nsub",
                };
                (format!("junction_a_per_um2.{side}.{}", corner.condition), area)
            }
        };
        Ok(facts.get(&key)?.abs() * area)
    }
}

/// A high-impedance node and everything that leaks into it.
#[derive(Clone, Debug)]
pub struct Node {
    pub name: String,
    /// None for REF, whose budget is absolute; else the node's signal current in amperes.
    pub current: Option<f64>,
    pub leaks: Vec<Leak>,
}

/// A named current of the design, for the report.
#[derive(Clone, Debug)]
pub struct Branch {
    pub name: String,
    pub current: f64,
}

#[derive(Clone, Debug)]
pub struct Design {
    pub name: String,
    pub capacitance: f64,
    pub gm: f64,
    /// The part of gm from an input pair of the other type than `input`, which follows that type's n.
    pub complementary_gm: f64,
    pub input: MosType,
    pub comparator_input: MosType,
    pub branches: Vec<Branch>,
    pub mirrors: Vec<(String, Mirror)>,
    pub pairs: Vec<(String, Pair)>,
    pub nodes: Vec<Node>,
    /// Gates and diffusions on the replica node R that REF's leaks may name as partners.
    pub replica: Vec<Leak>,
    /// The comparator's ratioed latch, where the design draws one.
    pub latch: Option<[LatchSide; 2]>,
}

// CHECKS
/// Ratio of a mirror's current to its Vgs = 0 current at ff_hot, the lesser of diode and copy.
pub fn mirror_margin(mirror: &Mirror, facts: &Facts) -> Result<f64, String> {
    let diode = mirror.current / mirror.diode.leakage(facts, &FF_HOT)?;
    let copy = mirror.copy_current() / mirror.copy.leakage(facts, &FF_HOT)?;
    Ok(diode.min(copy))
}

pub fn required_margin(role: &MirrorRole) -> Option<f64> {
    match role {
        MirrorRole::Bias => Some(BIAS_MIRROR_MARGIN),
        MirrorRole::Signal => Some(SIGNAL_MIRROR_MARGIN),
        MirrorRole::SignalVdsMatched | MirrorRole::SignalTwin { .. } => None,
    }
}

/// Offset coefficient of a pair in mV um, the root of two times one device's.
pub fn pair_coefficient(facts: &Facts, kind: MosType) -> Result<f64, String> {
    Ok(facts.mismatch(kind)? * 2f64.sqrt())
}

/// Gate area a device that a pair of the given sigma share needs, in um2.
pub fn pair_area(facts: &Facts, kind: MosType, share: f64) -> Result<f64, String> {
    Ok((pair_coefficient(facts, kind)? / (share * 1e3)).powi(2))
}

/// Offset sigma of a pair as drawn, referred to the filter's or comparator's input, in volts.
pub fn pair_sigma(design: &Design, facts: &Facts, pair: &Pair) -> Result<f64, String> {
    let kind = pair.first.kind;
    if pair.second.kind != kind {
        return Err(format!("pair of {} and {} mixes device types", pair.first.name, pair.second.name));
    }
    let device = facts.mismatch(kind)? * 1e-3;
    let spread = device * (1.0 / pair.first.gate_area() + 1.0 / pair.second.gate_area()).sqrt();
    Ok(spread * pair_weight(design, facts, pair)?)
}

/// Input-referred volts per volt of threshold difference in a pair.
/// In weak inversion a threshold difference moves a current I by I dVt / (n UT), and gm_eff
/// turns it back into a voltage. For a pair in proportion to the signal current this is
/// n_input / n_device times the pair's fraction. A standing current through the pair makes it larger.
pub fn pair_weight(design: &Design, facts: &Facts, pair: &Pair) -> Result<f64, String> {
    let kind = pair.first.kind;
    match pair.current {
        None => Ok(input_weight(facts, kind, pair_input(design, pair))? * pair.fraction),
        Some(_) if pair.stage != Stage::Filter => {
            Err(format!("pair of {} and {} gives a current, which only a filter pair may", pair.first.name, pair.second.name))
        }
        Some(_) if pair.fraction != 1.0 => {
            Err(format!("pair of {} and {} gives both a current and a fraction", pair.first.name, pair.second.name))
        }
        Some(current) => Ok(current / (facts.slope(kind, &TT)? * thermal_voltage(TT.temperature) * design.gm)),
    }
}

/// n of the stage's input device over n of a pair's device, at tt.
pub fn input_weight(facts: &Facts, kind: MosType, input: MosType) -> Result<f64, String> {
    Ok(facts.slope(input, &TT)? / facts.slope(kind, &TT)?)
}

/// The entry with the least value of a figure, the first of equals.
pub fn least<T>(entries: &[(String, T)], figure: impl Fn(&T) -> Result<f64, String>) -> Result<Option<(&str, f64)>, String> {
    let mut best: Option<(&str, f64)> = None;
    for (name, entry) in entries {
        let value = figure(entry)?;
        if best.is_none_or(|(_, least)| value < least) {
            best = Some((name, value));
        }
    }
    Ok(best)
}

/// gm_eff at a corner with the bias currents fixed, so that gm follows 1 / (n UT).
pub fn transconductance_at(design: &Design, facts: &Facts, corner: &Corner) -> Result<f64, String> {
    let scale = |kind| -> Result<f64, String> {
        let nominal = facts.slope(kind, &TT)? * thermal_voltage(TT.temperature);
        let here = facts.slope(kind, corner)? * thermal_voltage(corner.temperature);
        Ok(nominal / here)
    };
    let other = design.complementary_gm;
    Ok((design.gm - other) * scale(design.input)? + other * scale(other_type(design.input))?)
}

pub fn tau_at(design: &Design, facts: &Facts, corner: &Corner) -> Result<f64, String> {
    Ok(design.capacitance * corner.capacitance_scale / transconductance_at(design, facts, corner)?)
}

/// The input device type of a pair's stage.
fn pair_input(design: &Design, pair: &Pair) -> MosType {
    match pair.stage {
        Stage::Filter => design.input,
        Stage::Comparator => design.comparator_input,
    }
}

/// n UT of a device type at a corner, in volts.
fn slope_voltage(facts: &Facts, kind: MosType, corner: &Corner) -> Result<f64, String> {
    Ok(facts.slope(kind, corner)? * thermal_voltage(corner.temperature))
}

/// The comparator's latch against the hysteresis rules, from its drawn devices.
#[derive(Clone, Debug)]
pub struct FeedbackRatio {
    /// Sigma of each side's threshold difference, diode against feedback device, in volts.
    pub sides: [f64; 2],
    /// Sigma of the hysteresis, the sides in quadrature, in volts.
    pub hysteresis: f64,
    /// Sigma of ln(alpha1 alpha2).
    pub logarithm: f64,
    /// Least alpha for ln(alpha1 alpha2) to stay positive.
    pub positive: f64,
    /// Least alpha for the hysteresis floor at ss_cold.
    pub floor: f64,
    /// The geometric mean of the two sides' ratios.
    pub drawn: f64,
}

impl FeedbackRatio {
    /// The greater of the two least ratios, and the rule that sets it.
    pub fn binding(&self) -> (f64, String) {
        if self.floor >= self.positive {
            (self.floor, format!("{:.1} mV of hysteresis at ss_cold", HYSTERESIS_FLOOR * 1e3))
        } else {
            (self.positive, "a positive ln(alpha1 alpha2)".to_string())
        }
    }
}

/// Hysteresis by hand, 2 n UT ln(alpha), with n of the comparator's input type.
pub fn hysteresis(design: &Design, facts: &Facts, corner: &Corner, alpha: f64) -> Result<f64, String> {
    Ok(2.0 * slope_voltage(facts, design.comparator_input, corner)? * alpha.ln())
}

/// The latch's figures at the plan's number of sigmas. A side's threshold difference moves its
/// trip point by itself, so the hysteresis takes it input-referred with weight 1.
pub fn feedback_ratio(design: &Design, facts: &Facts, latch: &[LatchSide; 2]) -> Result<FeedbackRatio, String> {
    let mut sides = [0.0; 2];
    for (sigma, side) in sides.iter_mut().zip(latch) {
        let kind = side.diode.kind;
        if side.feedback.kind != kind {
            return Err(format!("latch side of {} and {} mixes device types", side.diode.name, side.feedback.name));
        }
        let device = facts.mismatch(kind)? * 1e-3;
        *sigma = device * (1.0 / side.diode.gate_area() + 1.0 / side.feedback.gate_area()).sqrt();
    }
    let hysteresis = sides[0].hypot(sides[1]);
    let logarithm = hysteresis / slope_voltage(facts, design.comparator_input, &TT)?;

    // LEAST RATIOS
    // The nominal ln(alpha1 alpha2) is 2 ln(alpha), hence the halves.
    let positive = (HYSTERESIS_SIGMAS * logarithm / 2.0).exp();
    let cold = 2.0 * slope_voltage(facts, design.comparator_input, &SS_COLD)?;
    let floor = ((HYSTERESIS_FLOOR + HYSTERESIS_SIGMAS * hysteresis) / cold).exp();
    let drawn = (latch[0].ratio() * latch[1].ratio()).sqrt();
    Ok(FeedbackRatio { sides, hysteresis, logarithm, positive, floor, drawn })
}

/// The sizing report, and the rules it breaks, each naming its device.
pub struct Sizing {
    pub report: String,
    pub broken: Vec<String>,
}

pub fn size(design: &Design, facts: &Facts) -> Result<Sizing, String> {
    let mut report = String::new();
    let mut broken = Vec::new();
    let out = &mut report;
    let pico = 1e12;
    let nano = 1e9;

    // FILTER CORNER
    let n = facts.slope(design.input, &TT)?;
    let ut = thermal_voltage(TT.temperature);
    writeln!(out, "# {}: sizing at tt, 27 C, from {}", design.name, facts.source).unwrap();
    writeln!(out, "C = {:.3} pF", design.capacitance * pico).unwrap();
    writeln!(out, "tau = {:.3} ms", design.capacitance / design.gm * 1e3).unwrap();
    writeln!(out, "gm_eff = {:.3} nS", design.gm * nano).unwrap();
    writeln!(out, "n = {n:.3} ({} input, tt 27 C)", type_name(design.input)).unwrap();
    writeln!(out, "UT = {:.2} mV", ut * 1e3).unwrap();
    writeln!(out, "plain OTA branch current = {:.1} pA", branch_current(design.gm, n, TT.temperature) * pico).unwrap();

    // CURRENTS
    writeln!(out, "\n# currents at tt").unwrap();
    for branch in &design.branches {
        writeln!(out, "{:<40} {:>10.2} pA", branch.name, branch.current * pico).unwrap();
    }

    // TAU OVER CORNERS AND CROSSINGS
    writeln!(out, "\n# tau with fixed bias currents, window {} ms to {} ms", TAU_FLOOR * 1e3, TAU_CEILING * 1e3).unwrap();
    for corner in &TAU_CASES {
        let tau = tau_at(design, facts, corner)?;
        let n = facts.slope(design.input, corner)?;
        writeln!(out, "{:<16} n = {n:.3}  tau = {:.2} ms", corner.name, tau * 1e3).unwrap();
        if !(TAU_FLOOR..=TAU_CEILING).contains(&tau) {
            broken.push(format!("tau at {} is {:.2} ms, outside {} ms to {} ms", corner.name, tau * 1e3, TAU_FLOOR * 1e3, TAU_CEILING * 1e3));
        }
    }

    // MIRRORS
    writeln!(out, "\n# mirrors: current over Vgs = 0 current at ff 85 C").unwrap();
    for (name, mirror) in &design.mirrors {
        let margin = mirror_margin(mirror, facts)?;
        let rule = match (&mirror.role, required_margin(&mirror.role)) {
            (_, Some(rule)) => {
                if margin < rule {
                    broken.push(format!(
                        "mirror {name} ({}, {}) carries {margin:.2}x its Vgs = 0 current at ff 85 C, under {rule}x",
                        mirror.diode.name, mirror.copy.name
                    ));
                }
                format!("needs {rule}x")
            }
            (MirrorRole::SignalTwin { twin }, None) => {
                match design.mirrors.iter().find(|(other, _)| other == twin && other != name) {
                    Some((_, other)) if other.diode.same_shape(&mirror.diode) && other.copy.same_shape(&mirror.copy) => {}
                    Some(_) => broken.push(format!("mirror {name} names {twin} as its twin, whose diode or copy differs")),
                    None => broken.push(format!("mirror {name} names {twin} as its twin, which is not another mirror of the design")),
                }
                format!("twin of {twin}, ratio to be shown at ff_hot")
            }
            (_, None) => "Vds-matched, ratio to be shown at ff_hot".to_string(),
        };
        writeln!(
            out,
            "{name:<24} diode {:>9.2} pA  copy {:>9.2} pA  {margin:>8.2}x  {rule}",
            mirror.current * pico,
            mirror.copy_current() * pico
        )
        .unwrap();
    }
    let ruled: Vec<(String, Mirror)> = design.mirrors.iter().filter(|(_, m)| required_margin(&m.role).is_some()).cloned().collect();
    if let Some((name, margin)) = least(&ruled, |mirror| Ok(mirror_margin(mirror, facts)? / required_margin(&mirror.role).unwrap()))? {
        writeln!(out, "tightest mirror: {name}, {margin:.2} times its rule").unwrap();
    }

    // PAIRS AND OFFSET SIGMA
    writeln!(out, "\n# matched pairs: area a device for the share, and as drawn").unwrap();
    let mut stage_variance = BTreeMap::new();
    for (name, pair) in &design.pairs {
        let needed = pair_area(facts, pair.first.kind, pair.share)? * pair_weight(design, facts, pair)?.powi(2);
        let sigma = pair_sigma(design, facts, pair)?;
        *stage_variance.entry(pair.stage.name()).or_insert(0.0) += sigma * sigma;
        writeln!(
            out,
            "{name:<24} {} share {:.2} mV  needs {needed:>7.1} um2  drawn {:>7.1} and {:>7.1} um2  sigma {:.3} mV",
            type_name(pair.first.kind),
            pair.share * 1e3,
            pair.first.gate_area(),
            pair.second.gate_area(),
            sigma * 1e3
        )
        .unwrap();
        if sigma > pair.share * 1.0001 {
            broken.push(format!(
                "pair {name} ({}, {}) has a sigma of {:.3} mV, over its {:.2} mV share",
                pair.first.name,
                pair.second.name,
                sigma * 1e3,
                pair.share * 1e3
            ));
        }
    }
    if let Some((name, headroom)) = least(&design.pairs, |pair| Ok(pair.share / pair_sigma(design, facts, pair)?))? {
        writeln!(out, "tightest pair: {name}, sigma at {:.2} of its share", 1.0 / headroom).unwrap();
    }
    let mut total = 0.0;
    for (stage, variance) in &stage_variance {
        writeln!(out, "predicted sigma, {stage} = {:.3} mV", variance.sqrt() * 1e3).unwrap();
        total += variance;
    }
    writeln!(out, "predicted sigma, slicer = {:.3} mV", f64::sqrt(total) * 1e3).unwrap();

    // GATE AREA, EACH DEVICE ONCE
    let mut devices = BTreeMap::new();
    for (_, mirror) in &design.mirrors {
        devices.insert(mirror.diode.name.clone(), mirror.diode.gate_area());
        devices.insert(mirror.copy.name.clone(), mirror.copy.gate_area());
    }
    for (_, pair) in &design.pairs {
        devices.insert(pair.first.name.clone(), pair.first.gate_area());
        devices.insert(pair.second.name.clone(), pair.second.gate_area());
    }
    writeln!(out, "gate area of {} devices = {:.0} um2", devices.len(), devices.values().sum::<f64>()).unwrap();

    // COMPARATOR FEEDBACK RATIO
    if let Some(latch) = &design.latch {
        let ratio = feedback_ratio(design, facts, latch)?;
        writeln!(out, "\n# comparator feedback ratio").unwrap();
        for (side, sigma) in latch.iter().zip(ratio.sides) {
            writeln!(
                out,
                "{:<24} {:>5.1} um2 against {:<24} {:>5.1} um2  alpha {:.3}  sigma {:.3} mV",
                side.diode.name,
                side.diode.gate_area(),
                side.feedback.name,
                side.feedback.gate_area(),
                side.ratio(),
                sigma * 1e3
            )
            .unwrap();
        }
        let n = facts.slope(design.comparator_input, &TT)?;
        let sigmas = HYSTERESIS_SIGMAS;
        writeln!(out, "sigma of the hysteresis = {:.3} mV", ratio.hysteresis * 1e3).unwrap();
        writeln!(out, "sigma of ln(alpha1 alpha2) = {:.4}, over n UT with n = {n:.3} at tt", ratio.logarithm).unwrap();
        writeln!(out, "least alpha for a positive ln(alpha1 alpha2) at {sigmas} sigma = {:.3}", ratio.positive).unwrap();
        writeln!(out, "least alpha for {:.1} mV at ss_cold at {sigmas} sigma = {:.3}", HYSTERESIS_FLOOR * 1e3, ratio.floor).unwrap();
        writeln!(out, "drawn alpha = {:.3}", ratio.drawn).unwrap();
        for corner in [TT, SS_COLD, FF_HOT] {
            let n = facts.slope(design.comparator_input, &corner)?;
            let by_hand = hysteresis(design, facts, &corner, ratio.drawn)?;
            writeln!(out, "hysteresis at {:<8} n = {n:.3}  2 n UT ln(alpha) = {:.2} mV", corner.name, by_hand * 1e3).unwrap();
        }
        let (least, rule) = ratio.binding();
        if ratio.drawn < least {
            let devices: Vec<String> = latch.iter().map(|side| format!("{} over {}", side.feedback.name, side.diode.name)).collect();
            broken.push(format!(
                "feedback ratio {:.3} of {} is under the least {least:.3}, set by {rule}",
                ratio.drawn,
                devices.join(" and ")
            ));
        }
    }

    // LEAKAGE ON HIGH-IMPEDANCE NODES
    writeln!(out, "\n# leakage at ff_hot").unwrap();
    for node in &design.nodes {
        let mut sum = 0.0;
        let mut largest: Option<(&str, f64)> = None;
        for leak in &node.leaks {
            let current = leak.current(facts, &FF_HOT)?;
            let mut line = format!("{:<8} {:<32} {:>8.3} pA", node.name, leak.name(), current * pico);
            if let Leak::Partnered { leak: own, partner } = leak {
                match design.replica.iter().find(|other| other.name() == partner) {
                    Some(other) if own.identical(other) => {
                        writeln!(out, "{line}  cancelled by {partner} on R").unwrap();
                        continue;
                    }
                    Some(_) => broken.push(format!("leak {} on {} names {partner} on R, which differs", leak.name(), node.name)),
                    None => broken.push(format!("leak {} on {} names {partner}, which is not on R", leak.name(), node.name)),
                }
                line.push_str("  partner refused, counted in full");
            }
            writeln!(out, "{line}").unwrap();
            sum += current;
            if largest.is_none_or(|(_, most)| current > most) {
                largest = Some((leak.name(), current));
            }
        }
        let limit = node.current.map_or(REF_LEAKAGE_BUDGET, |current| current * NODE_LEAKAGE_FRACTION);
        writeln!(out, "{:<8} {:<32} {:>8.3} pA of {:.3} pA", node.name, "sum", sum * pico, limit * pico).unwrap();
        if node.current.is_none() {
            let shift = sum / transconductance_at(design, facts, &FF_HOT)?;
            writeln!(out, "{:<8} {:<32} {:>8.3} mV", node.name, "shift, sum over gm_eff", shift * 1e3).unwrap();
        }
        if sum > limit {
            let (device, most) = largest.unwrap_or(("nothing", 0.0));
            broken.push(format!(
                "leakage on {} is {:.3} pA at ff_hot, over {:.3} pA; the largest is {device} with {:.3} pA",
                node.name,
                sum * pico,
                limit * pico,
                most * pico
            ));
        }
    }
    Ok(Sizing { report, broken })
}

// SLICER
/// The filter's capacitor and time constant at tt.
pub const SLICER_CAPACITANCE: f64 = 8.0e-12;
pub const SLICER_TAU: f64 = 6.5e-3;

/// Division of the filter's branch currents on the pmos side.
pub const FILTER_DIVIDER: u32 = 10;
/// Comparator bias at the IBC pin, and the second stage's current over it.
pub const COMPARATOR_BIAS: f64 = 5.0e-9;
pub const COMPARATOR_OUTPUT_RATIO: u32 = 2;

/// Drawn drain diffusion per um of finger width, the kit model's z1 for one finger.
const DRAIN_EXTENSION: f64 = 0.34;

/// The slicer's starting point: the plan's first filter candidate and the two-stage comparator.
///
/// The nmos mirrors run at nanoamperes, where no drawable W/L reaches 25 times the nmos
/// Vgs = 0 current at ff 85 C, so each of them must hold its copy's Vds at the diode's.
pub fn slicer(facts: &Facts, capacitance: f64, tau: f64) -> Result<Design, String> {
    use MosType::{Nmos, Pmos};
    let gm = capacitance / tau;
    let output = branch_current(gm, facts.slope(Pmos, &TT)?, TT.temperature);
    let divider = FILTER_DIVIDER as f64;
    let branch = output * divider;
    let tail = 2.0 * branch;
    let device = Device::new;

    // FILTER DEVICES
    let bias_diode = device("MBF", Pmos, 1.0, 10.0, 2);
    let tail_copy = device("MT", Pmos, 1.0, 10.0, 2);
    let input_in = device("MP1", Pmos, 4.5, 10.0, 1);
    let input_ref = device("MP2", Pmos, 4.5, 10.0, 1);
    let diode_in = device("MN1", Nmos, 2.2, 93.0, 1);
    let diode_ref = device("MN2", Nmos, 2.2, 93.0, 1);
    let copy_in = device("MN3", Nmos, 2.2, 93.0, 1);
    let copy_ref = device("MN4", Nmos, 2.2, 93.0, 1);
    let upper_in = device("MP3", Pmos, 0.5, 90.0, FILTER_DIVIDER);
    let upper_ref = device("MP4", Pmos, 0.5, 90.0, FILTER_DIVIDER);
    let divided_ref = device("MP5", Pmos, 0.5, 90.0, 1);
    let divided_replica = device("MP6", Pmos, 0.5, 90.0, 1);
    let sink = device("MS", Nmos, 2.2, 93.0, 1);
    let replica = device("MR", Nmos, 2.2, 93.0, 1);

    // COMPARATOR DEVICES
    let comparator_diode = device("MBC", Pmos, 1.0, 10.0, 2);
    let comparator_tail = device("MCT", Pmos, 1.0, 10.0, 2);
    let output_source = device("MCO", Pmos, 1.0, 10.0, 2 * COMPARATOR_OUTPUT_RATIO);
    let comparator_in = device("MC1", Pmos, 3.4, 5.0, 1);
    let comparator_ref = device("MC2", Pmos, 3.4, 5.0, 1);
    let load_in = device("MC3", Nmos, 2.0, 59.0, 1);
    let load_ref = device("MC4", Nmos, 2.0, 59.0, 1);
    let feedback_in = device("MC5", Nmos, 2.0, 59.0, 1);
    let feedback_ref = device("MC6", Nmos, 2.0, 59.0, 1);

    let branches = vec![
        Branch { name: "IBF, filter tail".into(), current: tail },
        Branch { name: "filter pair branch, nmos diodes".into(), current: branch },
        Branch { name: "nmos copies into the pmos diodes".into(), current: branch },
        Branch { name: "divided copy into REF".into(), current: output },
        Branch { name: "divided copy into the replica".into(), current: output },
        Branch { name: "IBC, comparator tail".into(), current: COMPARATOR_BIAS },
        Branch { name: "comparator branch".into(), current: COMPARATOR_BIAS / 2.0 },
        Branch { name: "comparator second stage".into(), current: COMPARATOR_BIAS * COMPARATOR_OUTPUT_RATIO as f64 },
    ];

    // MIRRORS BY ROLE
    let mirror = |role, diode: &Device, copy: &Device, current| Mirror { role, diode: diode.clone(), copy: copy.clone(), current };
    let mirrors = vec![
        ("filter_tail".to_string(), mirror(MirrorRole::Bias, &bias_diode, &tail_copy, tail)),
        ("filter_lower_in".to_string(), mirror(MirrorRole::SignalVdsMatched, &diode_in, &copy_in, branch)),
        ("filter_lower_ref".to_string(), mirror(MirrorRole::SignalVdsMatched, &diode_ref, &copy_ref, branch)),
        ("filter_upper_in".to_string(), mirror(MirrorRole::Signal, &upper_in, &divided_ref, branch)),
        ("filter_upper_ref".to_string(), mirror(MirrorRole::Signal, &upper_ref, &divided_replica, branch)),
        ("filter_sink".to_string(), mirror(MirrorRole::SignalVdsMatched, &replica, &sink, output)),
        ("comparator_tail".to_string(), mirror(MirrorRole::Bias, &comparator_diode, &comparator_tail, COMPARATOR_BIAS)),
        ("comparator_output".to_string(), mirror(MirrorRole::Bias, &comparator_diode, &output_source, COMPARATOR_BIAS)),
        ("comparator_load".to_string(), mirror(MirrorRole::SignalVdsMatched, &load_in, &load_ref, COMPARATOR_BIAS / 2.0)),
    ];

    // PAIRS AND THEIR SHARES OF THE PLAN'S SIGMA BUDGET
    let pair = |stage, first: &Device, second: &Device, share| Pair {
        stage,
        first: first.clone(),
        second: second.clone(),
        share,
        current: None,
        fraction: 1.0,
    };
    let path = 0.85e-3 / 5f64.sqrt();
    let pairs = vec![
        ("filter_input".to_string(), pair(Stage::Filter, &input_in, &input_ref, 0.5e-3)),
        ("filter_lower_in".to_string(), pair(Stage::Filter, &diode_in, &copy_in, path)),
        ("filter_lower_ref".to_string(), pair(Stage::Filter, &diode_ref, &copy_ref, path)),
        ("filter_upper_in".to_string(), pair(Stage::Filter, &upper_in, &divided_ref, path)),
        ("filter_upper_ref".to_string(), pair(Stage::Filter, &upper_ref, &divided_replica, path)),
        ("filter_sink".to_string(), pair(Stage::Filter, &sink, &replica, path)),
        ("comparator_input".to_string(), pair(Stage::Comparator, &comparator_in, &comparator_ref, 0.8e-3)),
        ("comparator_load".to_string(), pair(Stage::Comparator, &load_in, &load_ref, 0.5e-3)),
        ("comparator_feedback".to_string(), pair(Stage::Comparator, &feedback_in, &feedback_ref, 0.5e-3)),
    ];

    // REF, GATES AT THEIR BIAS AND DRAINS BY AREA
    let drain = |device: &Device| device.width * DRAIN_EXTENSION;
    let reference = Node {
        name: "REF".into(),
        current: None,
        leaks: vec![
            Leak::Gate { name: "MP2 gate, drain at REF".into(), kind: Pmos, area: input_ref.gate_area(), bias: "g0p6_s0p65_d0p6_well_source".into() },
            Leak::Gate { name: "MC2 gate, drain 0.15 V below".into(), kind: Pmos, area: comparator_ref.gate_area(), bias: "g0p6_s0p65_d0p45_well_source".into() },
            Leak::Junction { name: "MP5 drain, well at VDD".into(), kind: Pmos, area: drain(&divided_ref) },
            Leak::Junction { name: "MS drain".into(), kind: Nmos, area: drain(&sink) },
        ],
    };

    Ok(Design {
        name: "slicer".into(),
        capacitance,
        gm,
        complementary_gm: 0.0,
        input: Pmos,
        comparator_input: Pmos,
        branches,
        mirrors,
        pairs,
        nodes: vec![reference],
        replica: vec![],
        latch: None,
    })
}

// FILTER CANDIDATES
/// The names that `lassotile size slicer --candidate` takes, the default last.
pub const CANDIDATES: [&str; 4] = ["starting_point", "pmos_pair", "fixed_replica", "tracking_replica"];
pub const DEFAULT_CANDIDATE: &str = "tracking_replica";

/// IBF of each candidate's bench.
pub const PMOS_PAIR_BIAS: f64 = 3.4e-9;
pub const REPLICA_BIAS: f64 = 2.0e-9;

/// The filter's offset budget from the plan, in volts, and the input pair's share of it.
/// The current path takes 0.85 mV, split in quadrature over its pairs.
pub const INPUT_SHARE: f64 = 0.5e-3;
pub const PATH_SHARE: f64 = 0.85e-3;

/// Bench bias keys of the pair gates on REF. The pmos pair's drain sits on an nmos diode, far
/// below REF. At ff 85 C the nmos pair's Vgs = 0 current is above its branch current, so its
/// gate sits at its source.
const PMOS_PAIR_GATE: &str = "g0p6_s0p65_d0p2_well_vdd";
const NMOS_PAIR_GATE: &str = "vgs0_vds0p5";

/// A device as a netlist line gives it, W the total over its fingers.
fn drawn(name: &str, kind: MosType, total_width: f64, length: f64, fingers: u32) -> Device {
    Device::new(name, kind, total_width / fingers as f64, length, fingers)
}

/// A series stack of equal devices under one gate, taken as one device of their summed length.
fn stack(names: &[&str], kind: MosType, total_width: f64, length: f64, fingers: u32) -> Device {
    drawn(&names.join(", "), kind, total_width, length * names.len() as f64, fingers)
}

/// gm of one side of an input pair, divided into REF.
fn divided_gm(facts: &Facts, kind: MosType, side: f64, division: f64) -> Result<f64, String> {
    Ok(side / (facts.slope(kind, &TT)? * thermal_voltage(TT.temperature)) / division)
}

fn junction(name: &str, device: &Device) -> Leak {
    Leak::Junction { name: name.into(), kind: device.kind, area: device.width * device.fingers as f64 * DRAIN_EXTENSION }
}

fn gate(name: &str, device: &Device, bias: &str) -> Leak {
    Leak::Gate { name: name.into(), kind: device.kind, area: device.gate_area(), bias: bias.into() }
}

fn partnered(leak: Leak, partner: &Leak) -> Leak {
    Leak::Partnered { leak: Box::new(leak), partner: partner.name().into() }
}

fn named<T>(entries: Vec<(&str, T)>) -> Vec<(String, T)> {
    entries.into_iter().map(|(name, entry)| (name.to_string(), entry)).collect()
}

/// The design of a candidate by name. The starting point takes the plan's tau at tt.
pub fn candidate(name: &str, facts: &Facts, capacitance: f64, tau: f64) -> Result<Design, String> {
    match name {
        "starting_point" => slicer(facts, capacitance, tau),
        "pmos_pair" => pmos_pair(facts, capacitance),
        "fixed_replica" => complementary(facts, capacitance, false),
        "tracking_replica" => complementary(facts, capacitance, true),
        _ => Err(format!("unknown candidate '{name}'; the candidates are {}", CANDIDATES.join(", "))),
    }
}

/// The pmos pair of benches/slicer/study/pmos_pair.spice, with the replica held at a fixed VR.
pub fn pmos_pair(facts: &Facts, capacitance: f64) -> Result<Design, String> {
    use MosType::{Nmos, Pmos};

    // DEVICES
    let bias = drawn("bias_A", Pmos, 4.0, 10.0, 4);
    let tail = drawn("bias_B", Pmos, 4.0, 10.0, 4);
    let loop_tail = drawn("bias_C", Pmos, 4.0, 10.0, 4);
    let cascode_bias = drawn("references_A", Pmos, 1.0, 20.0, 2);
    let replica_reference = drawn("references_B", Pmos, 2.0, 20.0, 4);
    let input_in = drawn("pair_A", Pmos, 20.0, 2.0, 2);
    let input_ref = drawn("pair_B", Pmos, 20.0, 2.0, 2);
    let diode_in = drawn("lower_in_A", Nmos, 0.6, 100.0, 2);
    let copy_in = drawn("lower_in_B", Nmos, 0.6, 100.0, 2);
    let diode_ref = drawn("lower_ref_A", Nmos, 0.6, 100.0, 2);
    let copy_ref = drawn("lower_ref_B", Nmos, 0.6, 100.0, 2);
    let upper_in = drawn("upper_A", Pmos, 2.0, 10.0, 2);
    let upper_ref = drawn("upper_B", Pmos, 2.0, 10.0, 2);
    let divided_ref = drawn("divided_A", Pmos, 0.6, 160.0, 2);
    let divided_replica = drawn("divided_B", Pmos, 0.6, 160.0, 2);
    let sink = drawn("sink_A", Nmos, 0.6, 400.0, 2);
    let replica = drawn("sink_B", Nmos, 0.6, 400.0, 2);
    let cascode_ref = drawn("cascode_ref_A", Nmos, 0.6, 200.0, 2);

    // CURRENTS AND GM_EFF
    let ratio = |copy: &Device| copy.squares() / bias.squares();
    let side = PMOS_PAIR_BIAS * ratio(&tail) / 2.0;
    let division = upper_ref.squares() / divided_ref.squares();
    let output = side / division;
    let gm = divided_gm(facts, Pmos, side, division)?;
    let branches = vec![
        Branch { name: "IBF, filter bias".into(), current: PMOS_PAIR_BIAS },
        Branch { name: "pmos tail".into(), current: 2.0 * side },
        Branch { name: "pair branch, nmos and pmos diodes".into(), current: side },
        Branch { name: format!("divided copies into REF and R, 1/{division:.2}"), current: output },
        Branch { name: "replica loop tail".into(), current: PMOS_PAIR_BIAS * ratio(&loop_tail) },
        Branch { name: "cascode gate diode".into(), current: PMOS_PAIR_BIAS * ratio(&cascode_bias) },
        Branch { name: "replica reference VR".into(), current: PMOS_PAIR_BIAS * ratio(&replica_reference) },
    ];

    // MIRRORS BY ROLE
    let twin = |name: &str| MirrorRole::SignalTwin { twin: name.into() };
    let mirror = |role, diode: &Device, copy: &Device, current| Mirror { role, diode: diode.clone(), copy: copy.clone(), current };
    let mirrors = named(vec![
        ("filter_tail", mirror(MirrorRole::Bias, &bias, &tail, PMOS_PAIR_BIAS)),
        ("loop_tail", mirror(MirrorRole::Bias, &bias, &loop_tail, PMOS_PAIR_BIAS)),
        ("cascode_bias", mirror(MirrorRole::Bias, &bias, &cascode_bias, PMOS_PAIR_BIAS)),
        ("replica_reference", mirror(MirrorRole::Bias, &bias, &replica_reference, PMOS_PAIR_BIAS)),
        ("lower_in", mirror(twin("lower_ref"), &diode_in, &copy_in, side)),
        ("lower_ref", mirror(twin("lower_in"), &diode_ref, &copy_ref, side)),
        ("upper_in", mirror(MirrorRole::Signal, &upper_in, &divided_replica, side)),
        ("upper_ref", mirror(MirrorRole::Signal, &upper_ref, &divided_ref, side)),
        ("sink", mirror(MirrorRole::SignalVdsMatched, &replica, &sink, output)),
    ]);

    // PAIRS AND THEIR SHARES OF THE PLAN'S SIGMA BUDGET
    let path = PATH_SHARE / 5f64.sqrt();
    let pair = |first: &Device, second: &Device, share| Pair {
        stage: Stage::Filter,
        first: first.clone(),
        second: second.clone(),
        share,
        current: Some(output),
        fraction: 1.0,
    };
    let pairs = named(vec![
        ("input", pair(&input_in, &input_ref, INPUT_SHARE)),
        ("lower_in", pair(&diode_in, &copy_in, path)),
        ("lower_ref", pair(&diode_ref, &copy_ref, path)),
        ("upper_in", pair(&upper_in, &divided_replica, path)),
        ("upper_ref", pair(&upper_ref, &divided_ref, path)),
        ("sink", pair(&sink, &replica, path)),
    ]);

    // REF
    let reference = Node {
        name: "REF".into(),
        current: None,
        leaks: vec![
            gate("pair_B gate", &input_ref, PMOS_PAIR_GATE),
            junction("divided_A drain", &divided_ref),
            junction("cascode_ref_A drain", &cascode_ref),
        ],
    };

    Ok(Design {
        name: "slicer, candidate pmos_pair".into(),
        capacitance,
        gm,
        complementary_gm: 0.0,
        input: Pmos,
        comparator_input: Pmos,
        branches,
        mirrors,
        pairs,
        nodes: vec![reference],
        replica: vec![],
        latch: None,
    })
}

/// The complementary candidates, fixed_replica_filter of benches/slicer/study/fixed_replica.spice
/// and the slicer of cells/slicer.rs, whose loop makes R follow IN.
///
/// Both pairs count at mid-range. At ss_cold the pmos tail runs out of headroom at the top of
/// IN's range, so there the nmos pair alone carries the filter and gm_eff is about half.
pub fn complementary(facts: &Facts, capacitance: f64, tracking: bool) -> Result<Design, String> {
    use MosType::{Nmos, Pmos};

    // DEVICES
    let bias = drawn("bias_A", Pmos, 2.0, 20.0, 4);
    let tail = drawn("bias_B", Pmos, 2.0, 20.0, 4);
    let nmos_bias = drawn("bias_C", Pmos, 2.0, 20.0, 4);
    let loop_tail = drawn("bias_E", Pmos, if tracking { 2.0 } else { 4.0 }, 20.0, if tracking { 4 } else { 8 });
    let cascode_bias = drawn("cascode_bias_A", Pmos, 1.0, 100.0, 2);
    let standing_ref = drawn("standing_A", Pmos, 1.2, 120.0, 4);
    let standing_replica = drawn("standing_B", Pmos, 1.2, 120.0, 4);
    let pmos_in = drawn("pmos_pair_A", Pmos, 0.6, 12.0, 2);
    let pmos_ref = drawn("pmos_pair_B", Pmos, 0.6, 12.0, 2);
    let nmos_in = drawn("nmos_pair_A", Nmos, 0.6, 20.0, 2);
    let nmos_ref = drawn("nmos_pair_B", Nmos, 0.6, 20.0, 2);
    let (tail_width, tail_length, tail_fingers) = if tracking { (0.6, 200.0, 2) } else { (1.2, 100.0, 4) };
    let nmos_diode = drawn("nmos_tail_A", Nmos, tail_width, tail_length, tail_fingers);
    let nmos_tail = drawn("nmos_tail_B", Nmos, tail_width, tail_length, tail_fingers);
    let diode_in = drawn("lower_in_A", Nmos, 0.6, 100.0, 2);
    let copy_in = drawn("lower_in_B", Nmos, 0.6, 100.0, 2);
    let diode_ref = drawn("lower_ref_A", Nmos, 0.6, 100.0, 2);
    let copy_ref = drawn("lower_ref_B", Nmos, 0.6, 100.0, 2);
    let upper_in = drawn("upper_A", Pmos, 4.0, 10.0, 2);
    let upper_ref = drawn("upper_B", Pmos, 4.0, 10.0, 2);
    let divided_ref = drawn("divided_A", Pmos, 1.2, 160.0, 4);
    let divided_replica = drawn("divided_B", Pmos, 1.2, 160.0, 4);
    let sink = stack(&["sink_top_A", "sink_top_B", "sink_bottom_A", "sink_bottom_B"], Nmos, 0.6, 200.0, 2);
    let replica = stack(&["replica_top_A", "replica_top_B", "replica_bottom_A", "replica_bottom_B"], Nmos, 0.6, 200.0, 2);
    let cascode_ref = drawn("cascode_ref_A", Nmos, 1.5, 2.5, 2);
    let cascode_replica = drawn("cascode_replica_A", Nmos, 1.5, 2.5, 2);

    // CURRENTS AND GM_EFF
    let ratio = |copy: &Device| copy.squares() / bias.squares();
    let pmos_side = REPLICA_BIAS * ratio(&tail) / 2.0;
    let nmos_diode_current = REPLICA_BIAS * ratio(&nmos_bias);
    let nmos_side = nmos_diode_current * nmos_tail.squares() / nmos_diode.squares() / 2.0;
    let division = upper_ref.squares() / divided_ref.squares();
    let output = (pmos_side + nmos_side) / division;
    let standing = REPLICA_BIAS * ratio(&standing_ref);
    let pmos_gm = divided_gm(facts, Pmos, pmos_side, division)?;
    let nmos_gm = divided_gm(facts, Nmos, nmos_side, division)?;
    let mut branches = vec![
        Branch { name: "IBF, filter bias".into(), current: REPLICA_BIAS },
        Branch { name: "pmos tail".into(), current: 2.0 * pmos_side },
        Branch { name: "nmos tail".into(), current: 2.0 * nmos_side },
        Branch { name: "pmos pair branch, nmos diodes".into(), current: pmos_side },
        Branch { name: "pmos diodes U1 and U2".into(), current: pmos_side + nmos_side },
        Branch { name: format!("divided copies into REF and R, 1/{division:.2}"), current: output },
        Branch { name: "standing copies into REF and R".into(), current: standing },
        Branch { name: "sink and replica".into(), current: output + standing },
        Branch { name: "replica loop tail".into(), current: REPLICA_BIAS * ratio(&loop_tail) },
        Branch { name: "cascode gate diode".into(), current: REPLICA_BIAS * ratio(&cascode_bias) },
    ];

    // MIRRORS BY ROLE
    let twin = |name: &str| MirrorRole::SignalTwin { twin: name.into() };
    // The copies into REF and R are twins only where R follows REF. With R at a fixed VR their
    // drains sit at different voltages, so each copy must carry 25 times its own Vgs = 0 current.
    let output_role = |name: &str| if tracking { twin(name) } else { MirrorRole::Signal };
    let mirror = |role, diode: &Device, copy: &Device, current| Mirror { role, diode: diode.clone(), copy: copy.clone(), current };
    let mut mirrors = named(vec![
        ("filter_tail", mirror(MirrorRole::Bias, &bias, &tail, REPLICA_BIAS)),
        ("nmos_bias", mirror(MirrorRole::Bias, &bias, &nmos_bias, REPLICA_BIAS)),
        ("nmos_tail", mirror(MirrorRole::Bias, &nmos_diode, &nmos_tail, nmos_diode_current)),
        ("loop_tail", mirror(MirrorRole::Bias, &bias, &loop_tail, REPLICA_BIAS)),
        ("cascode_bias", mirror(MirrorRole::Bias, &bias, &cascode_bias, REPLICA_BIAS)),
        ("standing_ref", mirror(output_role("standing_replica"), &bias, &standing_ref, REPLICA_BIAS)),
        ("standing_replica", mirror(output_role("standing_ref"), &bias, &standing_replica, REPLICA_BIAS)),
        ("lower_in", mirror(twin("lower_ref"), &diode_in, &copy_in, pmos_side)),
        ("lower_ref", mirror(twin("lower_in"), &diode_ref, &copy_ref, pmos_side)),
        ("upper_in", mirror(output_role("upper_ref"), &upper_in, &divided_replica, pmos_side + nmos_side)),
        ("upper_ref", mirror(output_role("upper_in"), &upper_ref, &divided_ref, pmos_side + nmos_side)),
        ("sink", mirror(MirrorRole::SignalVdsMatched, &replica, &sink, output + standing)),
    ]);

    // PAIRS AND THEIR SHARES OF THE PLAN'S SIGMA BUDGET
    // The standing current passes the sink and the standing copies, so their pairs weigh more than n_input / n_device.
    let path = PATH_SHARE / 6f64.sqrt();
    let input = INPUT_SHARE / 2f64.sqrt();
    let pair = |first: &Device, second: &Device, share, current| Pair {
        stage: Stage::Filter,
        first: first.clone(),
        second: second.clone(),
        share,
        current: Some(current),
        fraction: 1.0,
    };
    let pairs = named(vec![
        ("pmos_input", pair(&pmos_in, &pmos_ref, input, pmos_side / division)),
        ("nmos_input", pair(&nmos_in, &nmos_ref, input, nmos_side / division)),
        ("lower_in", pair(&diode_in, &copy_in, path, pmos_side / division)),
        ("lower_ref", pair(&diode_ref, &copy_ref, path, pmos_side / division)),
        ("upper_in", pair(&upper_in, &divided_replica, path, output)),
        ("upper_ref", pair(&upper_ref, &divided_ref, path, output)),
        ("sink", pair(&sink, &replica, path, output + standing)),
        ("standing", pair(&standing_ref, &standing_replica, path, standing)),
    ]);

    // REF
    let pmos_gate = gate("pmos_pair_B gate", &pmos_ref, PMOS_PAIR_GATE);
    let nmos_gate = gate("nmos_pair_B gate", &nmos_ref, NMOS_PAIR_GATE);
    let divided_drain = junction("divided_A drain", &divided_ref);
    let standing_drain = junction("standing_A drain", &standing_ref);
    let cascode_drain = junction("cascode_ref_A drain", &cascode_ref);
    if !tracking {
        let reference = Node { name: "REF".into(), current: None, leaks: vec![pmos_gate, nmos_gate, divided_drain, standing_drain, cascode_drain] };
        return Ok(Design {
            name: "slicer, candidate fixed_replica".into(),
            capacitance,
            gm: pmos_gm + nmos_gm,
            complementary_gm: nmos_gm,
            input: Pmos,
            comparator_input: Pmos,
            branches,
            mirrors,
            pairs,
            nodes: vec![reference],
            replica: vec![],
            latch: None,
        });
    }

    // REPLICA LOOP THAT TRACKS IN
    let loop_tail_nmos = drawn("loop_nmos_tail_A", Nmos, tail_width, tail_length, tail_fingers);
    let loop_mirror_diode = drawn("loop_mirror_A", Pmos, 2.0, 10.0, 2);
    let loop_mirror_copy = drawn("loop_mirror_B", Pmos, 4.0, 10.0, 4);
    let loop_nmos_replica = drawn("loop_nmos_A", Nmos, 0.6, 20.0, 2);
    let loop_side = nmos_diode_current * loop_tail_nmos.squares() / nmos_diode.squares() / 2.0;
    branches.push(Branch { name: "replica loop nmos tail".into(), current: 2.0 * loop_side });
    mirrors.push(("loop_nmos_tail".into(), mirror(MirrorRole::Bias, &nmos_diode, &loop_tail_nmos, nmos_diode_current)));
    mirrors.push(("loop_mirror".into(), mirror(MirrorRole::Bias, &loop_mirror_diode, &loop_mirror_copy, loop_side)));

    // PARTNERS ON R
    // The pmos pair's REF gate stays unpartnered, because its loop twin drains to VSS and not to a diode.
    // The nmos gates match, since U1 and LOOPMIRROR are pmos diodes at equal current per square.
    let loop_gate = gate("loop_nmos_A gate", &loop_nmos_replica, NMOS_PAIR_GATE);
    let divided_partner = junction("divided_B drain", &divided_replica);
    let standing_partner = junction("standing_B drain", &standing_replica);
    let cascode_partner = junction("cascode_replica_A drain", &cascode_replica);
    let mut leaks = vec![
        pmos_gate,
        partnered(nmos_gate, &loop_gate),
        partnered(divided_drain, &divided_partner),
        partnered(standing_drain, &standing_partner),
        partnered(cascode_drain, &cascode_partner),
    ];
    let mut design = Design {
        name: "slicer, candidate tracking_replica".into(),
        capacitance,
        gm: pmos_gm + nmos_gm,
        complementary_gm: nmos_gm,
        input: Pmos,
        comparator_input: Pmos,
        branches,
        mirrors,
        pairs,
        nodes: vec![],
        replica: vec![loop_gate, divided_partner, standing_partner, cascode_partner],
        latch: None,
    };

    // COMPARATOR AND REF
    leaks.extend(add_comparator(&mut design));
    design.nodes.push(Node { name: "REF".into(), current: None, leaks });
    Ok(design)
}

// COMPARATOR
/// IBC of the slicer's benches.
pub const SLICER_COMPARATOR_BIAS: f64 = 1.0e-9;

/// The comparator's offset budget from the plan, in volts, for its input pairs and its load.
pub const COMPARATOR_INPUT_SHARE: f64 = 0.8e-3;
pub const COMPARATOR_LOAD_SHARE: f64 = 0.7e-3;

/// Adds the comparator of cells/comparator.rs to a design and returns its leaks on REF, whose
/// partners it puts on R.
///
/// We weigh each pair against a comparator of one input pair, where a threshold difference moves
/// the trip point by n_input / n_device times itself. At mid-range the nmos path carries two thirds
/// of the signal current and the pmos path one third. A threshold difference in an input pair, or
/// in a high mirror, which carries the nmos path alone, therefore moves the trip point by its
/// path's share of it. The low mirrors carry the sum of both paths and keep the whole weight. A
/// latch side's diode-to-feedback mismatch moves one trip point by itself, and so the midpoint by
/// half of it.
fn add_comparator(design: &mut Design) -> Vec<Leak> {
    use MosType::{Nmos, Pmos};

    // DEVICES
    let bias = drawn("comparator_bias_A", Pmos, 0.6, 10.0, 2);
    let pmos_tail = drawn("comparator_bias_B", Pmos, 1.2, 10.0, 4);
    let nmos_bias = drawn("comparator_bias_C", Pmos, 0.6, 10.0, 2);
    let partner_tail = drawn("comparator_partner_bias_A", Pmos, 0.6, 10.0, 2);
    let limit = drawn("comparator_limit_A", Pmos, 14.4, 10.0, 48);
    let nmos_diode = drawn("comparator_nmos_diode_A", Nmos, 0.6, 400.0, 2);
    let nmos_partner_tail = drawn("comparator_nmos_diode_B", Nmos, 1.2, 400.0, 4);
    let nmos_tail = drawn("comparator_nmos_bias_A", Nmos, 1.2, 200.0, 4);
    let second_load = drawn("comparator_nmos_bias_B", Nmos, 0.6, 200.0, 2);
    let pmos_in = drawn("comparator_pmos_pair_A", Pmos, 1.2, 12.0, 4);
    let pmos_ref = drawn("comparator_pmos_pair_B", Pmos, 1.2, 12.0, 4);
    let pmos_partner = drawn("comparator_pmos_partner_A", Pmos, 1.2, 12.0, 4);
    let nmos_in = drawn("comparator_nmos_pair_A", Nmos, 0.6, 40.0, 2);
    let nmos_ref = drawn("comparator_nmos_pair_B", Nmos, 0.6, 40.0, 2);
    let nmos_partner = drawn("comparator_nmos_partner_A", Nmos, 0.6, 40.0, 2);
    let high_in_diode = drawn("comparator_high_in_A", Pmos, 2.0, 10.0, 2);
    let high_in_copy = drawn("comparator_high_in_B", Pmos, 2.0, 10.0, 2);
    let high_ref_diode = drawn("comparator_high_ref_A", Pmos, 2.0, 10.0, 2);
    let high_ref_copy = drawn("comparator_high_ref_B", Pmos, 2.0, 10.0, 2);
    let low_in_diode = drawn("comparator_low_in_A", Nmos, 0.6, 50.0, 2);
    let low_in_copy = drawn("comparator_low_in_B", Nmos, 1.2, 50.0, 4);
    let low_ref_diode = drawn("comparator_low_ref_A", Nmos, 0.6, 50.0, 2);
    let low_ref_copy = drawn("comparator_low_ref_B", Nmos, 1.2, 50.0, 4);
    let plus = LatchSide { diode: drawn("comparator_latch_A", Pmos, 0.6, 12.0, 2), feedback: drawn("comparator_feedback_A", Pmos, 0.6, 10.0, 2) };
    let minus = LatchSide { diode: drawn("comparator_latch_B", Pmos, 0.6, 12.0, 2), feedback: drawn("comparator_feedback_B", Pmos, 0.6, 10.0, 2) };

    // CURRENTS AT MID-RANGE
    let ratio = |diode: &Device, copy: &Device| copy.squares() / diode.squares();
    let nmos_diode_current = SLICER_COMPARATOR_BIAS * ratio(&bias, &nmos_bias);
    let pmos_side = SLICER_COMPARATOR_BIAS * ratio(&bias, &pmos_tail) / 2.0;
    let nmos_side = nmos_diode_current * ratio(&nmos_diode, &nmos_tail) / 2.0;
    let sum = pmos_side + nmos_side * ratio(&high_in_diode, &high_in_copy);
    let latch_current = sum * ratio(&low_in_diode, &low_in_copy);
    let latch_diode_current = latch_current / (1.0 + plus.ratio());
    design.branches.extend([
        Branch { name: "IBC, comparator bias".into(), current: SLICER_COMPARATOR_BIAS },
        Branch { name: "comparator pmos tail".into(), current: 2.0 * pmos_side },
        Branch { name: "comparator nmos bias diode".into(), current: nmos_diode_current },
        Branch { name: "comparator nmos tail".into(), current: 2.0 * nmos_side },
        Branch { name: "comparator pmos partner tail".into(), current: SLICER_COMPARATOR_BIAS * ratio(&bias, &partner_tail) },
        Branch { name: "comparator nmos partner tail".into(), current: nmos_diode_current * ratio(&nmos_diode, &nmos_partner_tail) },
        Branch { name: "comparator second-stage load".into(), current: nmos_diode_current * ratio(&nmos_diode, &second_load) },
        Branch { name: "comparator pull-up limit".into(), current: SLICER_COMPARATOR_BIAS * ratio(&bias, &limit) },
        Branch { name: "comparator sums LIN and LREF, each".into(), current: sum },
        Branch { name: "comparator latch PLUS and MINUS, each".into(), current: latch_current },
    ]);

    // MIRRORS BY ROLE
    let twin = |name: &str| MirrorRole::SignalTwin { twin: name.into() };
    let mirror = |role, diode: &Device, copy: &Device, current| Mirror { role, diode: diode.clone(), copy: copy.clone(), current };
    design.mirrors.extend(named(vec![
        ("comparator_tail", mirror(MirrorRole::Bias, &bias, &pmos_tail, SLICER_COMPARATOR_BIAS)),
        ("comparator_nmos_bias", mirror(MirrorRole::Bias, &bias, &nmos_bias, SLICER_COMPARATOR_BIAS)),
        ("comparator_partner", mirror(MirrorRole::Bias, &bias, &partner_tail, SLICER_COMPARATOR_BIAS)),
        ("comparator_limit", mirror(MirrorRole::Bias, &bias, &limit, SLICER_COMPARATOR_BIAS)),
        ("comparator_nmos_tail", mirror(MirrorRole::Bias, &nmos_diode, &nmos_tail, nmos_diode_current)),
        ("comparator_nmos_partner", mirror(MirrorRole::Bias, &nmos_diode, &nmos_partner_tail, nmos_diode_current)),
        ("comparator_second_load", mirror(MirrorRole::Bias, &nmos_diode, &second_load, nmos_diode_current)),
        ("comparator_high_in", mirror(twin("comparator_high_ref"), &high_in_diode, &high_in_copy, nmos_side)),
        ("comparator_high_ref", mirror(twin("comparator_high_in"), &high_ref_diode, &high_ref_copy, nmos_side)),
        ("comparator_low_in", mirror(twin("comparator_low_ref"), &low_in_diode, &low_in_copy, sum)),
        ("comparator_low_ref", mirror(twin("comparator_low_in"), &low_ref_diode, &low_ref_copy, sum)),
        ("comparator_latch_plus", mirror(twin("comparator_latch_minus"), &plus.diode, &plus.feedback, latch_diode_current)),
        ("comparator_latch_minus", mirror(twin("comparator_latch_plus"), &minus.diode, &minus.feedback, latch_diode_current)),
    ]));

    // PAIRS AND THEIR SHARES OF THE PLAN'S SIGMA BUDGET
    let input = COMPARATOR_INPUT_SHARE / 2f64.sqrt();
    let load = COMPARATOR_LOAD_SHARE / 6f64.sqrt();
    let nmos_path = nmos_side * ratio(&high_in_diode, &high_in_copy) / sum;
    let (pmos_path, both_paths, one_trip_point) = (1.0 - nmos_path, 1.0, 0.5);
    let pair = |first: &Device, second: &Device, share, fraction| Pair {
        stage: Stage::Comparator,
        first: first.clone(),
        second: second.clone(),
        share,
        current: None,
        fraction,
    };
    design.pairs.extend(named(vec![
        ("comparator_pmos_input", pair(&pmos_in, &pmos_ref, input, pmos_path)),
        ("comparator_nmos_input", pair(&nmos_in, &nmos_ref, input, nmos_path)),
        ("comparator_high_in", pair(&high_in_diode, &high_in_copy, load, nmos_path)),
        ("comparator_high_ref", pair(&high_ref_diode, &high_ref_copy, load, nmos_path)),
        ("comparator_low_in", pair(&low_in_diode, &low_in_copy, load, both_paths)),
        ("comparator_low_ref", pair(&low_ref_diode, &low_ref_copy, load, both_paths)),
        ("comparator_latch_plus", pair(&plus.diode, &plus.feedback, load, one_trip_point)),
        ("comparator_latch_minus", pair(&minus.diode, &minus.feedback, load, one_trip_point)),
    ]));
    design.latch = Some([plus, minus]);

    // REF GATES AND THEIR PARTNERS ON R
    // Each partner copies its REF device and that device's current, so its gate sits at the same bias.
    let pmos_partner_gate = gate("comparator_pmos_partner_A gate", &pmos_partner, PMOS_PAIR_GATE);
    let nmos_partner_gate = gate("comparator_nmos_partner_A gate", &nmos_partner, NMOS_PAIR_GATE);
    let leaks = vec![
        partnered(gate("comparator_pmos_pair_B gate", &pmos_ref, PMOS_PAIR_GATE), &pmos_partner_gate),
        partnered(gate("comparator_nmos_pair_B gate", &nmos_ref, NMOS_PAIR_GATE), &nmos_partner_gate),
    ];
    design.replica.extend([pmos_partner_gate, nmos_partner_gate]);
    leaks
}

#[cfg(test)]
mod tests {
    use super::*;
    use MosType::{Nmos, Pmos};

    const CONDITIONS: [&str; 3] = ["tt_27", "ff_85", "ss_m40"];

    /// Facts with one leakage per square everywhere, n = 1.4 and the kit's mismatch.
    fn facts(leak: f64) -> Facts {
        facts_with_cold_slope(leak, 1.4)
    }

    /// The same, with n at ss -40 C set apart.
    fn facts_with_cold_slope(leak: f64, cold: f64) -> Facts {
        let mut text = String::new();
        for kind in ["nmos", "pmos"] {
            for condition in CONDITIONS {
                let n = if condition == "ss_m40" { cold } else { 1.4 };
                writeln!(text, "slope_n.{kind}.{condition}.below = {n}").unwrap();
                for width in GRID_WIDTHS {
                    for length in GRID_LENGTHS {
                        writeln!(text, "leak_a_per_sq.{kind}.{condition}.w{}_l{} = {leak:e}", grid_name(width), grid_name(length)).unwrap();
                    }
                }
                writeln!(text, "gate_a_per_um2.{kind}.{condition}.diode_0p3 = 1e-14").unwrap();
            }
        }
        text.push_str("avt_mv_um.nmos.samples_300 = 3.9\navt_mv_um.pmos.samples_300 = 2.2\n");
        text.push_str("junction_a_per_um2.pwell.ff_85 = 1.6e-11\njunction_a_per_um2.nsub.ff_85 = 5e-13\n");
        Facts::parse(&text, "test facts").unwrap()
    }

    /// A design with nothing in it but the filter's C and gm at 6.5 ms.
    fn empty() -> Design {
        Design {
            name: "test".into(),
            capacitance: 8e-12,
            gm: 8e-12 / 6.5e-3,
            input: Pmos,
            comparator_input: Pmos,
            complementary_gm: 0.0,
            branches: vec![],
            mirrors: vec![],
            pairs: vec![],
            nodes: vec![],
            replica: vec![],
            latch: None,
        }
    }

    /// A 1:1 mirror of one square a side.
    fn mirror(role: MirrorRole, current: f64) -> Mirror {
        let unit = Device::new("M", Nmos, 1.0, 1.0, 1);
        Mirror { role, diode: Device { name: "MD".into(), ..unit.clone() }, copy: Device { name: "MC".into(), ..unit }, current }
    }

    fn broken_with(design: &Design, facts: &Facts) -> Vec<String> {
        size(design, facts).unwrap().broken
    }

    fn cases() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/sizing")
    }

    #[test]
    fn filter_transconductance_and_branch_current() {
        let gm = SLICER_CAPACITANCE / SLICER_TAU;
        assert!((gm - 1.2308e-9).abs() < 1e-13);
        let current = branch_current(gm, 1.4, 27.0);
        assert!((current - 44.57e-12).abs() < 0.05e-12, "{current}");
        let report = size(&empty(), &facts(1e-9)).unwrap().report;
        assert!(report.contains("gm_eff = 1.231 nS"), "{report}");
        assert!(report.contains("plain OTA branch current = 44.6 pA"), "{report}");
    }

    #[test]
    fn thermal_voltage_at_the_corners() {
        assert!((thermal_voltage(27.0) - 25.865e-3).abs() < 1e-6);
        assert!((thermal_voltage(-40.0) - 20.09e-3).abs() < 1e-5);
        assert!((thermal_voltage(85.0) - 30.86e-3).abs() < 1e-5);
    }

    /// A mirror of one square a side carrying the given multiples of 1 nA, its Vgs = 0 current.
    fn just_under_and_over(role: MirrorRole, under: f64, over: f64, rule: &str) {
        let facts = facts(1e-9);
        let mut design = empty();
        design.mirrors = vec![("tested".into(), mirror(role.clone(), under * 1e-9))];
        let broken = broken_with(&design, &facts);
        assert_eq!(broken.len(), 1);
        assert!(broken[0].contains(&format!("mirror tested (MD, MC) carries {under:.2}x")), "{broken:?}");
        assert!(broken[0].contains(&format!("under {rule}x")), "{broken:?}");
        design.mirrors = vec![("tested".into(), mirror(role, over * 1e-9))];
        assert!(broken_with(&design, &facts).is_empty());
    }

    #[test]
    fn bias_mirror_at_four_point_nine_and_five_point_one_times() {
        just_under_and_over(MirrorRole::Bias, 4.9, 5.1, "5");
    }

    #[test]
    fn signal_mirror_at_twenty_four_point_nine_and_twenty_five_point_one_times() {
        just_under_and_over(MirrorRole::Signal, 24.9, 25.1, "25");
    }

    #[test]
    fn matched_mirror_has_no_margin_rule() {
        let mut design = empty();
        design.mirrors = vec![("matched".into(), mirror(MirrorRole::SignalVdsMatched, 1e-9))];
        let sizing = size(&design, &facts(1e-9)).unwrap();
        assert!(sizing.broken.is_empty());
        assert!(sizing.report.contains("Vds-matched, ratio to be shown at ff_hot"));
    }

    #[test]
    fn ratioed_mirror_takes_the_weaker_side() {
        let facts = facts(1e-9);
        let diode = Device::new("MD", Nmos, 1.0, 1.0, 4);
        let narrow = Device::new("MC", Nmos, 0.3, 1.0, 1);
        let mirror = Mirror { role: MirrorRole::Bias, diode, copy: narrow, current: 40e-9 };
        assert!((mirror.copy_current() - 3e-9).abs() < 1e-15);
        assert!((mirror_margin(&mirror, &facts).unwrap() - 10.0).abs() < 1e-9);
    }

    /// REF with one gate of the given area at 1e-14 A/um2.
    fn reference(area: f64) -> Node {
        Node {
            name: "REF".into(),
            current: None,
            leaks: vec![Leak::Gate { name: "MG gate".into(), kind: Pmos, area, bias: "diode_0p3".into() }],
        }
    }

    #[test]
    fn reference_leakage_just_over_and_under_the_budget() {
        let facts = facts(1e-9);
        let mut design = empty();
        design.nodes = vec![reference(101.0)];
        let broken = broken_with(&design, &facts);
        assert_eq!(broken.len(), 1);
        assert!(broken[0].contains("leakage on REF is 1.010 pA"), "{broken:?}");
        assert!(broken[0].contains("the largest is MG gate"), "{broken:?}");
        design.nodes = vec![reference(99.0)];
        assert!(broken_with(&design, &facts).is_empty());
    }

    #[test]
    fn other_node_budget_is_one_percent_of_its_current() {
        let facts = facts(1e-9);
        let mut design = empty();
        let mut node = reference(50.0);
        node.name = "X".into();
        node.current = Some(49e-12);
        design.nodes = vec![node.clone()];
        assert_eq!(broken_with(&design, &facts).len(), 1);
        node.current = Some(51e-12);
        design.nodes = vec![node];
        assert!(broken_with(&design, &facts).is_empty());
    }

    #[test]
    fn largest_leak_is_named_in_either_order() {
        let facts = facts(1e-9);
        let gate = Leak::Gate { name: "MG gate".into(), kind: Pmos, area: 50.0, bias: "diode_0p3".into() };
        let junction = Leak::Junction { name: "MJ drain".into(), kind: Pmos, area: 0.1 };
        for leaks in [vec![gate.clone(), junction.clone()], vec![junction, gate]] {
            let mut design = empty();
            design.nodes = vec![Node { name: "REF".into(), current: None, leaks }];
            let broken = broken_with(&design, &facts);
            assert!(broken[0].contains("the largest is MJ drain with 1.600 pA"), "{broken:?}");
        }
    }

    #[test]
    fn tightest_mirror_in_either_order() {
        let facts = facts(1e-9);
        let loose = ("loose".to_string(), mirror(MirrorRole::Bias, 8e-9));
        let tight = ("tight".to_string(), mirror(MirrorRole::Signal, 30e-9));
        for mirrors in [vec![loose.clone(), tight.clone()], vec![tight, loose]] {
            let mut design = empty();
            design.mirrors = mirrors;
            let report = size(&design, &facts).unwrap().report;
            assert!(report.contains("tightest mirror: tight, 1.20 times its rule"), "{report}");
        }
    }

    fn pair(name: &str, area: f64, share: f64) -> (String, Pair) {
        let device = Device::new(name, Pmos, area, 1.0, 1);
        (name.to_string(), Pair { stage: Stage::Filter, first: device.clone(), second: device, share, current: None, fraction: 1.0 })
    }

    #[test]
    fn tightest_pair_in_either_order_and_undersized_pair_fails() {
        let facts = facts(1e-9);
        let wide = pair("wide", 40.0, 0.5e-3);
        let narrow = pair("narrow", 20.0, 0.5e-3);
        for pairs in [vec![wide.clone(), narrow.clone()], vec![narrow, wide]] {
            let mut design = empty();
            design.pairs = pairs;
            let sizing = size(&design, &facts).unwrap();
            assert!(sizing.report.contains("tightest pair: narrow, sigma at 1.39 of its share"), "{}", sizing.report);
            assert_eq!(sizing.broken.len(), 1);
            assert!(sizing.broken[0].starts_with("pair narrow"), "{:?}", sizing.broken);
        }
    }

    #[test]
    fn pair_area_for_the_plan_shares() {
        let facts = facts(1e-9);
        let pmos = pair_area(&facts, Pmos, 0.5e-3).unwrap();
        let nmos = pair_area(&facts, Nmos, 0.5e-3).unwrap();
        assert!((pmos - 38.72).abs() < 0.01, "{pmos}");
        assert!((nmos - 121.68).abs() < 0.01, "{nmos}");
    }

    #[test]
    fn stage_sigma_adds_in_quadrature() {
        let facts = facts(1e-9);
        let mut design = empty();
        design.pairs = vec![pair("one", 19.36, 1e-3), pair("two", 19.36, 1e-3)];
        let report = size(&design, &facts).unwrap().report;
        assert!(report.contains("predicted sigma, filter = 1.000 mV"), "{report}");
    }

    #[test]
    fn leakage_interpolates_between_grid_points() {
        let mut text = String::new();
        for width in GRID_WIDTHS {
            for length in GRID_LENGTHS {
                let value = if width < 0.5 { 4e-9 } else { 1e-9 };
                writeln!(text, "leak_a_per_sq.nmos.ff_85.w{}_l{} = {value:e}", grid_name(width), grid_name(length)).unwrap();
            }
        }
        let facts = Facts::parse(&text, "grid").unwrap();
        let exact = facts.leak_per_square(Nmos, &FF_HOT, 0.3, 10.0).unwrap();
        assert!((exact - 4e-9).abs() < 1e-18);
        let between = facts.leak_per_square(Nmos, &FF_HOT, 0.3f64.sqrt(), 20.0).unwrap();
        assert!((between - 2e-9).abs() < 1e-15, "{between}");
        assert!(facts.leak_per_square(Nmos, &FF_HOT, 20.0, 10.0).is_err());
        assert!(facts.leak_per_square(Nmos, &FF_HOT, 1.0, 0.5).is_err());
        assert!(facts.leak_per_square(Pmos, &FF_HOT, 1.0, 10.0).is_err());
    }

    #[test]
    fn tau_leaves_the_window_when_gm_is_too_low() {
        let mut design = empty();
        design.gm = 8e-12 / 13e-3;
        let broken = broken_with(&design, &facts(1e-9));
        assert!(broken.iter().any(|line| line.starts_with("tau at ff 85 C, wcs")), "{broken:?}");
        design.gm = 8e-12 / 3e-3;
        let broken = broken_with(&design, &facts(1e-9));
        assert!(broken.iter().any(|line| line.starts_with("tau at ss -40 C, bcs")), "{broken:?}");
    }

    #[test]
    fn missing_facts_file_fails() {
        let error = Facts::read(&cases().join("no_such_file.toml")).err().unwrap();
        assert!(error.contains("no_such_file.toml"), "{error}");
    }

    #[test]
    fn garbled_facts_fail() {
        let error = Facts::read(&cases().join("garbled.toml")).err().unwrap();
        assert!(error.contains("garbled.toml:3"), "{error}");
        assert!(Facts::read(&cases().join("unreadable_number.toml")).is_err());
        assert!(Facts::parse("# nothing\n", "empty").is_err());
        assert!(Facts::parse("a = 1\na = 2\n", "twice").is_err());
        assert!(Facts::parse("a b = 1\n", "space").is_err());
        assert!(Facts::parse("a = nan\n", "nan").is_err());
    }

    #[test]
    fn incomplete_facts_fail_naming_the_key() {
        let facts = Facts::read(&cases().join("incomplete.toml")).unwrap();
        let error = slicer(&facts, SLICER_CAPACITANCE, SLICER_TAU).and_then(|design| size(&design, &facts).map(|_| ())).err().unwrap();
        assert!(error.contains("no figure"), "{error}");
    }

    fn committed_facts() -> Facts {
        Facts::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(FACTS_FILE)).unwrap()
    }

    /// Every device of a design's mirrors and pairs, against the W, L and fingers of its netlist.
    fn check_against_netlist(design: &Design, netlist: &str) {
        let number = |field: &str, line: &str| -> f64 {
            let value = line.split_whitespace().find_map(|word| word.strip_prefix(field)).unwrap_or_else(|| panic!("{line}"));
            value.trim_end_matches('u').parse().unwrap()
        };
        let mut devices: Vec<&Device> = design.mirrors.iter().flat_map(|(_, m)| [&m.diode, &m.copy]).collect();
        devices.extend(design.pairs.iter().flat_map(|(_, p)| [&p.first, &p.second]));
        for device in devices {
            let instances: Vec<&str> = device.name.split(", ").collect();
            for instance in &instances {
                let prefix = format!("X{instance} ");
                let line = netlist.lines().find(|line| line.starts_with(&prefix)).unwrap_or_else(|| panic!("no {instance} in the netlist"));
                let fingers = number("ng=", line);
                assert_eq!(fingers as u32, device.fingers, "{line}");
                assert!((number("w=", line) / fingers - device.width).abs() < 1e-9, "{line}");
                assert!((number("l=", line) * instances.len() as f64 - device.length).abs() < 1e-9, "{line}");
            }
        }
    }

    #[test]
    fn each_candidate_builds_and_names_itself() {
        let facts = committed_facts();
        for name in CANDIDATES {
            let design = candidate(name, &facts, SLICER_CAPACITANCE, SLICER_TAU).unwrap();
            let report = size(&design, &facts).unwrap().report;
            if name != "starting_point" {
                assert!(report.starts_with(&format!("# slicer, candidate {name}:")), "{report}");
            }
        }
        assert!(candidate("no_such", &facts, SLICER_CAPACITANCE, SLICER_TAU).is_err());
    }

    #[test]
    fn candidates_follow_their_netlists() {
        let facts = committed_facts();
        let study = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../benches/slicer/study");
        for name in ["pmos_pair", "fixed_replica"] {
            let netlist = std::fs::read_to_string(study.join(format!("{name}.spice"))).unwrap();
            check_against_netlist(&candidate(name, &facts, SLICER_CAPACITANCE, SLICER_TAU).unwrap(), &netlist);
        }
        let block = crate::cells::find_block("slicer").unwrap();
        let netlist = crate::block::build(&block, crate::tech::KIT).unwrap().netlist;
        check_against_netlist(&complementary(&facts, SLICER_CAPACITANCE, true).unwrap(), &netlist);
    }

    /// The built filter's verdict. A change of the cell, the facts or the rules shows here.
    #[test]
    fn tracking_replica_breaks_these_rules() {
        let facts = committed_facts();
        let design = complementary(&facts, SLICER_CAPACITANCE, true).unwrap();
        let sizing = size(&design, &facts).unwrap();
        assert!(sizing.report.contains("gm_eff = 1.168 nS"), "{}", sizing.report);
        assert!(sizing.report.contains("REF      sum                                 0.475 pA of 1.000 pA"), "{}", sizing.report);
        let sink = "sink_top_A, sink_top_B, sink_bottom_A, sink_bottom_B, replica_top_A, replica_top_B, replica_bottom_A, replica_bottom_B";
        let expected = [
            "pair pmos_input (pmos_pair_A, pmos_pair_B) has a sigma of 0.598 mV, over its 0.35 mV share".to_string(),
            "pair nmos_input (nmos_pair_A, nmos_pair_B) has a sigma of 0.771 mV, over its 0.35 mV share".to_string(),
            "pair upper_in (upper_A, divided_B) has a sigma of 0.394 mV, over its 0.35 mV share".to_string(),
            "pair upper_ref (upper_B, divided_A) has a sigma of 0.394 mV, over its 0.35 mV share".to_string(),
            format!("pair sink ({sink}) has a sigma of 1.545 mV, over its 0.35 mV share"),
            "pair standing (standing_A, standing_B) has a sigma of 1.426 mV, over its 0.35 mV share".to_string(),
            "pair comparator_nmos_input (comparator_nmos_pair_A, comparator_nmos_pair_B) has a sigma of 0.737 mV, over its 0.57 mV share".to_string(),
            "pair comparator_high_in (comparator_high_in_A, comparator_high_in_B) has a sigma of 0.485 mV, over its 0.29 mV share".to_string(),
            "pair comparator_high_ref (comparator_high_ref_A, comparator_high_ref_B) has a sigma of 0.485 mV, over its 0.29 mV share".to_string(),
            "pair comparator_low_in (comparator_low_in_A, comparator_low_in_B) has a sigma of 0.857 mV, over its 0.29 mV share".to_string(),
            "pair comparator_low_ref (comparator_low_ref_A, comparator_low_ref_B) has a sigma of 0.857 mV, over its 0.29 mV share".to_string(),
            "pair comparator_latch_plus (comparator_latch_A, comparator_feedback_A) has a sigma of 0.636 mV, over its 0.29 mV share".to_string(),
            "pair comparator_latch_minus (comparator_latch_B, comparator_feedback_B) has a sigma of 0.636 mV, over its 0.29 mV share".to_string(),
        ];
        assert_eq!(sizing.broken, expected);
        assert!(sizing.report.contains("drawn alpha = 1.200"), "{}", sizing.report);
    }

    fn twins(copy_fingers: u32, twin: &str) -> Vec<String> {
        let mut design = empty();
        let mut other = mirror(MirrorRole::Bias, 10e-9);
        other.copy.fingers = copy_fingers;
        design.mirrors = vec![
            ("lower_in".into(), mirror(MirrorRole::SignalTwin { twin: twin.into() }, 1e-9)),
            ("lower_ref".into(), other),
        ];
        broken_with(&design, &facts(1e-9))
    }

    #[test]
    fn twin_mirror_has_no_margin_rule_but_needs_its_twin() {
        assert!(twins(1, "lower_ref").is_empty());
        let missing = twins(1, "upper_ref");
        assert_eq!(missing.len(), 1);
        assert!(missing[0].contains("names upper_ref as its twin, which is not another mirror"), "{missing:?}");
        assert_eq!(twins(1, "lower_in").len(), 1);
        let different = twins(2, "lower_ref");
        assert_eq!(different.len(), 1);
        assert!(different[0].contains("whose diode or copy differs"), "{different:?}");
    }

    #[test]
    fn twin_mirror_is_reported_as_such() {
        let mut design = empty();
        design.mirrors = vec![("twin".into(), mirror(MirrorRole::SignalTwin { twin: "other".into() }, 1e-9)), ("other".into(), mirror(MirrorRole::Bias, 10e-9))];
        let report = size(&design, &facts(1e-9)).unwrap().report;
        assert!(report.contains("twin of other, ratio to be shown at ff_hot"), "{report}");
    }

    /// REF with one partnered gate of 200 um2, 2 pA at 1e-14 A/um2, and R holding the given leak.
    fn partnered_reference(partner: Leak) -> Sizing {
        let own = Leak::Gate { name: "MA gate".into(), kind: Pmos, area: 200.0, bias: "diode_0p3".into() };
        let mut design = empty();
        design.nodes = vec![Node { name: "REF".into(), current: None, leaks: vec![Leak::Partnered { leak: Box::new(own), partner: "MB gate".into() }] }];
        design.replica = vec![partner];
        size(&design, &facts(1e-9)).unwrap()
    }

    #[test]
    fn partnered_leak_adds_zero() {
        let sizing = partnered_reference(Leak::Gate { name: "MB gate".into(), kind: Pmos, area: 200.0, bias: "diode_0p3".into() });
        assert!(sizing.broken.is_empty(), "{:?}", sizing.broken);
        assert!(sizing.report.contains("2.000 pA  cancelled by MB gate on R"), "{}", sizing.report);
        assert!(sizing.report.contains("sum                                 0.000 pA"), "{}", sizing.report);
    }

    #[test]
    fn partnered_leak_with_a_missing_or_different_partner_fails() {
        let cases = [
            (Leak::Gate { name: "MC gate".into(), kind: Pmos, area: 200.0, bias: "diode_0p3".into() }, "which is not on R"),
            (Leak::Gate { name: "MB gate".into(), kind: Pmos, area: 199.0, bias: "diode_0p3".into() }, "which differs"),
            (Leak::Gate { name: "MB gate".into(), kind: Nmos, area: 200.0, bias: "diode_0p3".into() }, "which differs"),
            (Leak::Gate { name: "MB gate".into(), kind: Pmos, area: 200.0, bias: "vgs0".into() }, "which differs"),
            (Leak::Junction { name: "MB gate".into(), kind: Pmos, area: 200.0 }, "which differs"),
        ];
        for (partner, reason) in cases {
            let sizing = partnered_reference(partner);
            assert_eq!(sizing.broken.len(), 2, "{:?}", sizing.broken);
            assert!(sizing.broken[0].contains(reason), "{:?}", sizing.broken);
            assert!(sizing.broken[1].starts_with("leakage on REF is 2.000 pA"), "{:?}", sizing.broken);
        }
    }

    #[test]
    fn largest_leak_skips_cancelled_ones_in_either_order() {
        let facts = facts(1e-9);
        let small = Leak::Gate { name: "MS gate".into(), kind: Pmos, area: 150.0, bias: "diode_0p3".into() };
        let large = Leak::Junction { name: "MJ drain".into(), kind: Pmos, area: 0.1 };
        let cancelled = Leak::Partnered { leak: Box::new(large.clone()), partner: "MR drain".into() };
        for leaks in [vec![small.clone(), cancelled.clone()], vec![cancelled, small]] {
            let mut design = empty();
            design.nodes = vec![Node { name: "REF".into(), current: None, leaks }];
            design.replica = vec![Leak::Junction { name: "MR drain".into(), kind: Pmos, area: 0.1 }];
            let broken = broken_with(&design, &facts);
            assert_eq!(broken.len(), 1, "{broken:?}");
            assert!(broken[0].contains("leakage on REF is 1.500 pA"), "{broken:?}");
            assert!(broken[0].contains("the largest is MS gate"), "{broken:?}");
        }
    }

    #[test]
    fn standing_current_weighs_a_pair_more() {
        let facts = facts(1e-9);
        let mut design = empty();
        let (name, mut weighed) = pair("standing", 19.36, 1e-3);
        let signal = design.gm * 1.4 * thermal_voltage(27.0);
        weighed.current = Some(signal);
        assert!((pair_weight(&design, &facts, &weighed).unwrap() - 1.0).abs() < 1e-9);
        weighed.current = Some(5.0 * signal);
        assert!((pair_weight(&design, &facts, &weighed).unwrap() - 5.0).abs() < 1e-9);
        weighed.stage = Stage::Comparator;
        design.pairs = vec![(name, weighed)];
        assert!(size(&design, &facts).is_err());
    }

    #[test]
    fn complementary_gm_follows_its_own_slope() {
        let mut text = String::new();
        for (kind, tt, hot) in [("pmos", 1.4, 1.4), ("nmos", 1.4, 2.8)] {
            writeln!(text, "slope_n.{kind}.tt_27.below = {tt}\nslope_n.{kind}.ff_85.below = {hot}").unwrap();
        }
        let facts = Facts::parse(&text, "slopes").unwrap();
        let mut design = empty();
        design.gm = 2e-9;
        let hot = thermal_voltage(27.0) / thermal_voltage(85.0);
        assert!((transconductance_at(&design, &facts, &FF_HOT).unwrap() - 2e-9 * hot).abs() < 1e-18);
        design.complementary_gm = 1e-9;
        assert!((transconductance_at(&design, &facts, &FF_HOT).unwrap() - 1.5e-9 * hot).abs() < 1e-18);
    }

    /// The starting point is a listed miss on signoff/pending: the p+ drain of MP5 puts REF
    /// over its budget. Any other broken rule fails this test.
    #[test]
    fn starting_point_breaks_only_the_ref_budget() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(FACTS_FILE);
        let facts = Facts::read(&path).unwrap();
        let design = slicer(&facts, SLICER_CAPACITANCE, SLICER_TAU).unwrap();
        let sizing = size(&design, &facts).unwrap();
        assert!(sizing.report.contains("gm_eff = 1.231 nS"));
        assert_eq!(sizing.broken.len(), 1, "{:?}", sizing.broken);
        assert!(sizing.broken[0].starts_with("leakage on REF"), "{:?}", sizing.broken);
        assert!(sizing.broken[0].contains("the largest is MP5 drain"), "{:?}", sizing.broken);
    }

    #[test]
    fn comparator_pair_weighs_its_fraction() {
        let facts = facts(1e-9);
        let design = empty();
        let (_, mut half) = pair("half", 19.36, 1e-3);
        half.stage = Stage::Comparator;
        half.fraction = 0.5;
        assert!((pair_weight(&design, &facts, &half).unwrap() - 0.5).abs() < 1e-12);
        half.stage = Stage::Filter;
        half.current = Some(1e-12);
        assert!(pair_weight(&design, &facts, &half).unwrap_err().contains("both a current and a fraction"));
    }

    /// A latch of two equal sides with the given alpha. Each device has 4 um2 of gate and each
    /// diode one square, so that alpha leaves the areas and the sigmas alone.
    fn latch(alpha: f64) -> [LatchSide; 2] {
        let side = |diode: &str, feedback: &str| LatchSide {
            diode: Device::new(diode, Pmos, 2.0, 2.0, 1),
            feedback: Device::new(feedback, Pmos, (4.0 * alpha).sqrt(), (4.0 / alpha).sqrt(), 1),
        };
        [side("MD1", "MF1"), side("MD2", "MF2")]
    }

    /// The latch's broken rules alone, since an n apart at ss_cold also moves tau.
    fn latch_broken(facts: &Facts, alpha: f64) -> Vec<String> {
        let mut design = empty();
        design.latch = Some(latch(alpha));
        broken_with(&design, facts).into_iter().filter(|line| line.starts_with("feedback ratio")).collect()
    }

    /// With A_vt = 2.2 mV um and 4 um2 a device, a side's sigma is 2.2 sqrt(1/4 + 1/4) = 1.556 mV
    /// and the hysteresis sigma 2.2 mV. At tt n UT = 1.4 x 25.865 = 36.21 mV, so the sigma of
    /// ln(alpha1 alpha2) is 0.06076 and the positive rule needs exp(1.5 x 0.06076) = 1.0954.
    /// At ss_cold UT = 20.091 mV. With n = 1.4 the floor needs exp((2.5 + 6.6) / 56.26) = 1.1756,
    /// with n = 4 exp((2.5 + 6.6) / 160.73) = 1.0582.
    #[test]
    fn least_feedback_ratios_by_hand() {
        let ratio = feedback_ratio(&empty(), &facts(1e-9), &latch(1.2)).unwrap();
        assert!((ratio.sides[0] - 1.5556e-3).abs() < 1e-7, "{ratio:?}");
        assert!((ratio.hysteresis - 2.2e-3).abs() < 1e-9, "{ratio:?}");
        assert!((ratio.logarithm - 0.06076).abs() < 1e-5, "{ratio:?}");
        assert!((ratio.positive - 1.0954).abs() < 1e-4, "{ratio:?}");
        assert!((ratio.floor - 1.1756).abs() < 1e-4, "{ratio:?}");
        assert!((ratio.drawn - 1.2).abs() < 1e-12, "{ratio:?}");
        let cold = feedback_ratio(&empty(), &facts_with_cold_slope(1e-9, 4.0), &latch(1.2)).unwrap();
        assert!((cold.floor - 1.0582).abs() < 1e-4, "{cold:?}");
    }

    /// 2 n UT ln(alpha) for n = 1.4 and alpha = 1.2 is 2 x 1.4 x 25.865 mV x 0.18232 = 13.20 mV
    /// at tt, with 20.091 mV 10.26 mV at ss_cold and with 30.862 mV 15.76 mV at ff_hot.
    #[test]
    fn hysteresis_by_hand() {
        let facts = facts(1e-9);
        assert!((hysteresis(&empty(), &facts, &TT, 1.2).unwrap() - 13.204e-3).abs() < 1e-6);
        let mut design = empty();
        design.latch = Some(latch(1.2));
        let report = size(&design, &facts).unwrap().report;
        assert!(report.contains("hysteresis at tt       n = 1.400  2 n UT ln(alpha) = 13.20 mV"), "{report}");
        assert!(report.contains("hysteresis at ss_cold  n = 1.400  2 n UT ln(alpha) = 10.26 mV"), "{report}");
        assert!(report.contains("hysteresis at ff_hot   n = 1.400  2 n UT ln(alpha) = 15.76 mV"), "{report}");
    }

    /// With n = 1.4 at ss_cold the floor binds, with n = 4 the positive rule does. Either way
    /// a drawn ratio just under the greater least ratio breaks, and just over it does not.
    #[test]
    fn binding_least_ratio_in_either_order() {
        for (cold, floor_binds) in [(1.4, true), (4.0, false)] {
            let facts = facts_with_cold_slope(1e-9, cold);
            let ratio = feedback_ratio(&empty(), &facts, &latch(1.2)).unwrap();
            let (binding, rule) = ratio.binding();
            assert_eq!(floor_binds, ratio.floor > ratio.positive, "{ratio:?}");
            assert_eq!(binding, ratio.floor.max(ratio.positive));
            assert_eq!(rule.contains("ss_cold"), floor_binds, "{rule}");
            for least in [ratio.positive, ratio.floor] {
                for alpha in [least * 0.999, least * 1.001] {
                    let broken = latch_broken(&facts, alpha);
                    if alpha < binding {
                        assert_eq!(broken.len(), 1, "{broken:?}");
                        assert!(broken[0].starts_with(&format!("feedback ratio {alpha:.3} of MF1 over MD1 and MF2 over MD2")), "{broken:?}");
                        assert!(broken[0].ends_with(&format!("under the least {binding:.3}, set by {rule}")), "{broken:?}");
                    } else {
                        assert!(broken.is_empty(), "{broken:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn comparator_reference_gates_cancel_against_their_partners() {
        let facts = committed_facts();
        let mut design = complementary(&facts, SLICER_CAPACITANCE, true).unwrap();
        let report = size(&design, &facts).unwrap().report;
        for kind in ["pmos", "nmos"] {
            let own = format!("comparator_{kind}_pair_B gate");
            let line = report.lines().find(|line| line.contains(&own)).unwrap_or_else(|| panic!("{report}"));
            assert!(line.ends_with(&format!("cancelled by comparator_{kind}_partner_A gate on R")), "{line}");
        }

        // PARTNER OF ANOTHER SIZE
        for leak in &mut design.replica {
            if let Leak::Gate { name, area, .. } = leak {
                if name == "comparator_nmos_partner_A gate" {
                    *area /= 2.0;
                }
            }
        }
        let broken = size(&design, &facts).unwrap().broken;
        let refused = "leak comparator_nmos_pair_B gate on REF names comparator_nmos_partner_A gate on R, which differs";
        assert!(broken.iter().any(|line| line == refused), "{broken:?}");
        assert!(broken.iter().any(|line| line.starts_with("leakage on REF is 1.481 pA")), "{broken:?}");
    }
}
