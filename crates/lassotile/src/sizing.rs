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

const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333_262e-5;
const KELVIN: f64 = 273.15;

/// The facts file that `make facts` writes.
pub const FACTS_FILE: &str = "benches/devices/process_facts.toml";

/// Widths and lengths of the leakage grid of the devices bench, in micrometres.
pub const GRID_WIDTHS: [f64; 4] = [0.15, 0.3, 1.0, 10.0];
pub const GRID_LENGTHS: [f64; 5] = [1.0, 3.0, 10.0, 30.0, 100.0];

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

    /// Channel current at Vgs = 0 and |Vds| = 0.6 V.
    pub fn leakage(&self, facts: &Facts, corner: &Corner) -> Result<f64, String> {
        Ok(facts.leak_per_square(self.kind, corner, self.width, self.length)? * self.squares())
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum MirrorRole {
    /// Its ratio sets only tau or a bias current.
    Bias,
    /// It moves REF or the trip point, and its diode and copy see different Vds.
    Signal,
    /// In the signal path with diode and copy at equal Vds; a simulation at ff_hot must show its ratio.
    SignalVdsMatched,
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
}

/// One gate or diffusion on a high-impedance node.
#[derive(Clone, Debug)]
pub enum Leak {
    /// A gate of the given area, at the bias of the devices bench named by `bias`.
    Gate { name: String, kind: MosType, area: f64, bias: String },
    /// A p+ diffusion in a well at VDD, or an n+ diffusion in the substrate, of the given area.
    Junction { name: String, kind: MosType, area: f64 },
}

impl Leak {
    pub fn name(&self) -> &str {
        match self {
            Leak::Gate { name, .. } | Leak::Junction { name, .. } => name,
        }
    }

    /// Magnitude of the current at a corner.
    pub fn current(&self, facts: &Facts, corner: &Corner) -> Result<f64, String> {
        let (key, area) = match self {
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
    pub input: MosType,
    pub comparator_input: MosType,
    pub branches: Vec<Branch>,
    pub mirrors: Vec<(String, Mirror)>,
    pub pairs: Vec<(String, Pair)>,
    pub nodes: Vec<Node>,
}

// CHECKS
/// Ratio of a mirror's current to its Vgs = 0 current at ff_hot, the lesser of diode and copy.
pub fn mirror_margin(mirror: &Mirror, facts: &Facts) -> Result<f64, String> {
    let diode = mirror.current / mirror.diode.leakage(facts, &FF_HOT)?;
    let copy = mirror.copy_current() / mirror.copy.leakage(facts, &FF_HOT)?;
    Ok(diode.min(copy))
}

pub fn required_margin(role: MirrorRole) -> Option<f64> {
    match role {
        MirrorRole::Bias => Some(BIAS_MIRROR_MARGIN),
        MirrorRole::Signal => Some(SIGNAL_MIRROR_MARGIN),
        MirrorRole::SignalVdsMatched => None,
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
/// In weak inversion a threshold difference moves a current by dVt / (n UT), and the input
/// device turns it back into a voltage with its own n, so the weight is n_input / n_device.
pub fn pair_sigma(facts: &Facts, pair: &Pair, input: MosType) -> Result<f64, String> {
    let kind = pair.first.kind;
    if pair.second.kind != kind {
        return Err(format!("pair of {} and {} mixes device types", pair.first.name, pair.second.name));
    }
    let device = facts.mismatch(kind)? * 1e-3;
    let spread = device * (1.0 / pair.first.gate_area() + 1.0 / pair.second.gate_area()).sqrt();
    Ok(spread * input_weight(facts, kind, input)?)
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
    let nominal = facts.slope(design.input, &TT)? * thermal_voltage(TT.temperature);
    let here = facts.slope(design.input, corner)? * thermal_voltage(corner.temperature);
    Ok(design.gm * nominal / here)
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
        let rule = match required_margin(mirror.role) {
            Some(rule) => {
                if margin < rule {
                    broken.push(format!(
                        "mirror {name} ({}, {}) carries {margin:.2}x its Vgs = 0 current at ff 85 C, under {rule}x",
                        mirror.diode.name, mirror.copy.name
                    ));
                }
                format!("needs {rule}x")
            }
            None => "Vds-matched, ratio to be shown at ff_hot".to_string(),
        };
        writeln!(
            out,
            "{name:<24} diode {:>9.2} pA  copy {:>9.2} pA  {margin:>8.2}x  {rule}",
            mirror.current * pico,
            mirror.copy_current() * pico
        )
        .unwrap();
    }
    let ruled: Vec<(String, Mirror)> = design.mirrors.iter().filter(|(_, m)| required_margin(m.role).is_some()).cloned().collect();
    if let Some((name, margin)) = least(&ruled, |mirror| Ok(mirror_margin(mirror, facts)? / required_margin(mirror.role).unwrap()))? {
        writeln!(out, "tightest mirror: {name}, {margin:.2} times its rule").unwrap();
    }

    // PAIRS AND OFFSET SIGMA
    writeln!(out, "\n# matched pairs: area a device for the share, and as drawn").unwrap();
    let mut stage_variance = BTreeMap::new();
    for (name, pair) in &design.pairs {
        let input = pair_input(design, pair);
        let needed = pair_area(facts, pair.first.kind, pair.share)? * input_weight(facts, pair.first.kind, input)?.powi(2);
        let sigma = pair_sigma(facts, pair, input)?;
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
    if let Some((name, headroom)) = least(&design.pairs, |pair| Ok(pair.share / pair_sigma(facts, pair, pair_input(design, pair))?))? {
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

    // LEAKAGE ON HIGH-IMPEDANCE NODES
    writeln!(out, "\n# leakage at ff_hot").unwrap();
    for node in &design.nodes {
        let mut sum = 0.0;
        let mut largest: Option<(&str, f64)> = None;
        for leak in &node.leaks {
            let current = leak.current(facts, &FF_HOT)?;
            writeln!(out, "{:<8} {:<32} {:>8.3} pA", node.name, leak.name(), current * pico).unwrap();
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
    let pair = |stage, first: &Device, second: &Device, share| Pair { stage, first: first.clone(), second: second.clone(), share };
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
        input: Pmos,
        comparator_input: Pmos,
        branches,
        mirrors,
        pairs,
        nodes: vec![reference],
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use MosType::{Nmos, Pmos};

    const CONDITIONS: [&str; 3] = ["tt_27", "ff_85", "ss_m40"];

    /// Facts with one leakage per square everywhere, n = 1.4 and the kit's mismatch.
    fn facts(leak: f64) -> Facts {
        let mut text = String::new();
        for kind in ["nmos", "pmos"] {
            for condition in CONDITIONS {
                writeln!(text, "slope_n.{kind}.{condition}.below = 1.4").unwrap();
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
            branches: vec![],
            mirrors: vec![],
            pairs: vec![],
            nodes: vec![],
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
        design.mirrors = vec![("tested".into(), mirror(role, under * 1e-9))];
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
        (name.to_string(), Pair { stage: Stage::Filter, first: device.clone(), second: device, share })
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
}
