//! The typed cell description: ports, nets, devices with sizes, placement patterns and roles.

use std::collections::BTreeMap;

use crate::tech;

/// The letter of a dummy finger in a pattern.
pub const DUMMY: char = 'D';

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosType {
    Nmos,
    Pmos,
}

/// One finger of a MOS device, W and L in micrometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub kind: MosType,
    pub width: f64,
    pub length: f64,
}

impl Mos {
    pub fn nmos(width: f64, length: f64) -> Mos {
        Mos { kind: MosType::Nmos, width, length }
    }

    pub fn pmos(width: f64, length: f64) -> Mos {
        Mos { kind: MosType::Pmos, width, length }
    }

    /// The kit's model name.
    pub fn model(&self) -> &'static str {
        match self.kind {
            MosType::Nmos => "sg13_lv_nmos",
            MosType::Pmos => "sg13_lv_pmos",
        }
    }
}

/// What a matched device is, which tells the geometry checker how to find it:
/// pair sides differ by their gate net, mirror branches by their drain net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    PairSide,
    MirrorBranch,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub letter: char,
    pub role: Role,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    /// The body net: the substrate for nmos, the well for pmos.
    pub bulk: String,
    pub unit: Mos,
    pub devices: Vec<Device>,
    /// One pattern string a row, bottom row first.
    pub rows: Vec<String>,
}

/// Centroid of one device in finger pitches (x) and rows (y).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Centroid {
    pub letter: char,
    pub x: f64,
    pub y: f64,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str], bulk: &str, unit: Mos) -> Cell {
        Cell {
            name: name.to_string(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            bulk: bulk.to_string(),
            unit,
            devices: Vec::new(),
            rows: Vec::new(),
        }
    }

    /// Add a device by its pattern letter, with drain, gate and source nets.
    pub fn device(&mut self, letter: char, role: Role, [drain, gate, source]: [&str; 3]) {
        self.devices.push(Device {
            letter,
            role,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
        });
    }

    /// Add a row of fingers, such as "DABBAD".
    pub fn row(&mut self, pattern: &str) {
        self.rows.push(pattern.to_string());
    }

    pub fn find(&self, letter: char) -> Option<&Device> {
        self.devices.iter().find(|device| device.letter == letter)
    }

    /// Fingers of each device over all rows.
    pub fn fingers(&self) -> BTreeMap<char, usize> {
        let mut counts = BTreeMap::new();
        for pattern in &self.rows {
            for letter in pattern.chars().filter(|letter| *letter != DUMMY) {
                *counts.entry(letter).or_insert(0) += 1;
            }
        }
        counts
    }

    /// Centroid of every device, in finger pitches along the row and in rows upwards.
    pub fn centroids(&self) -> Vec<Centroid> {
        let mut sums: BTreeMap<char, (f64, f64, f64)> = BTreeMap::new();
        for (row, pattern) in self.rows.iter().enumerate() {
            for (column, letter) in pattern.chars().enumerate().filter(|(_, letter)| *letter != DUMMY) {
                let entry = sums.entry(letter).or_insert((0.0, 0.0, 0.0));
                entry.0 += column as f64;
                entry.1 += row as f64;
                entry.2 += 1.0;
            }
        }
        sums.into_iter()
            .map(|(letter, (x, y, count))| Centroid { letter, x: x / count, y: y / count })
            .collect()
    }

    /// The largest distance between the centroids of two matched devices, with the two letters.
    pub fn worst_centroid_offset(&self) -> Option<(f64, char, char)> {
        let centroids = self.centroids();
        let mut worst: Option<(f64, char, char)> = None;
        for (index, a) in centroids.iter().enumerate() {
            for b in &centroids[index + 1..] {
                let distance = ((a.x - b.x).powi(2) + (a.y - b.y).powi(2)).sqrt();
                if worst.map_or(true, |(largest, _, _)| distance > largest) {
                    worst = Some((distance, a.letter, b.letter));
                }
            }
        }
        worst
    }

    /// Every rule of the description that the tiler relies on, with a reason for the first broken one.
    pub fn validate(&self) -> Result<(), String> {
        let name = &self.name;

        // NAMES AND PORTS
        if self.ports.is_empty() {
            return Err(format!("{name}: a cell needs ports"));
        }
        for (index, port) in self.ports.iter().enumerate() {
            if self.ports[..index].contains(port) {
                return Err(format!("{name}: port {port} is listed twice"));
            }
        }
        if !self.ports.contains(&self.bulk) {
            return Err(format!("{name}: the bulk net {} is not a port", self.bulk));
        }

        // UNIT DEVICE
        let width = tech::from_um(self.unit.width).map_err(|error| format!("{name}: finger width {error}"))?;
        let length = tech::from_um(self.unit.length).map_err(|error| format!("{name}: finger length {error}"))?;
        if length < tech::GAT_A.value {
            return Err(format!("{name}: L = {} um is below {} ({} um)", self.unit.length, tech::GAT_A.name, tech::GAT_A.value as f64 / 1000.0));
        }
        let contacted = tech::CNT_A.value + 2 * tech::CNT_C.value;
        if width < contacted {
            return Err(format!(
                "{name}: W = {} um per finger leaves no room for a contact ({} and {} need {} um)",
                self.unit.width,
                tech::CNT_A.name,
                tech::CNT_C.name,
                contacted as f64 / 1000.0
            ));
        }

        // DEVICES
        if self.devices.is_empty() {
            return Err(format!("{name}: no devices"));
        }
        for (index, device) in self.devices.iter().enumerate() {
            if device.letter == DUMMY || !device.letter.is_ascii_uppercase() {
                return Err(format!("{name}: '{}' cannot name a device; use an upper-case letter other than {DUMMY}", device.letter));
            }
            if self.devices[..index].iter().any(|other| other.letter == device.letter) {
                return Err(format!("{name}: device {} is declared twice", device.letter));
            }
        }

        // PATTERNS
        if self.rows.is_empty() {
            return Err(format!("{name}: no rows"));
        }
        for (row, pattern) in self.rows.iter().enumerate() {
            let row = row + 1;
            if let Some(letter) = pattern.chars().find(|letter| *letter != DUMMY && self.find(*letter).is_none()) {
                return Err(format!("{name}: row {row} '{pattern}' has the unknown letter '{letter}'"));
            }
            let inner = pattern.trim_matches(DUMMY);
            if !pattern.starts_with(DUMMY) || !pattern.ends_with(DUMMY) {
                return Err(format!("{name}: row {row} '{pattern}' needs a dummy finger {DUMMY} at each end"));
            }
            if inner.is_empty() {
                return Err(format!("{name}: row {row} '{pattern}' has no active finger"));
            }
            if inner.contains(DUMMY) {
                return Err(format!("{name}: row {row} '{pattern}' has a dummy between active fingers"));
            }
            if pattern.chars().count() != self.rows[0].chars().count() {
                return Err(format!("{name}: row {row} '{pattern}' is not as long as row 1, so the columns would not line up"));
            }
        }
        for device in &self.devices {
            let count = self.fingers().get(&device.letter).copied().unwrap_or(0);
            if count == 0 {
                return Err(format!("{name}: device {} has no finger in any row", device.letter));
            }
            for (row, pattern) in self.rows.iter().enumerate() {
                let in_row = pattern.chars().filter(|letter| *letter == device.letter).count();
                if in_row % 2 == 1 {
                    return Err(format!(
                        "{name}: row {} '{pattern}' holds an odd count ({in_row}) of {}; a common-centroid row needs an even count of each matched device",
                        row + 1,
                        device.letter
                    ));
                }
            }
        }

        // COMMON CENTROID
        if let Some((offset, a, b)) = self.worst_centroid_offset() {
            if offset > 1e-9 {
                return Err(format!("{name}: the centroids of {a} and {b} are {offset:.2} finger pitches apart"));
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair(pattern: &str) -> Cell {
        let mut cell = Cell::new("pair", &["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"], "VSS", Mos::nmos(2.0, 1.0));
        cell.device('A', Role::PairSide, ["OUTP", "INP", "TAIL"]);
        cell.device('B', Role::PairSide, ["OUTN", "INN", "TAIL"]);
        cell.row(pattern);
        cell
    }

    fn centroid(cell: &Cell, letter: char) -> (f64, f64) {
        let found = cell.centroids().into_iter().find(|c| c.letter == letter).unwrap();
        (found.x, found.y)
    }

    #[test]
    fn abba_centroids_coincide() {
        for pattern in ["DABBAD", "DAABBBBAAD", "DABBAABBAD"] {
            let cell = pair(pattern);
            assert_eq!(centroid(&cell, 'A'), centroid(&cell, 'B'), "{pattern}");
            assert!(cell.validate().is_ok(), "{pattern}: {:?}", cell.validate());
        }
    }

    #[test]
    fn two_row_centroids_coincide() {
        let mut cell = pair("DAABBBBAAD");
        cell.row("DBBAAAABBD");
        assert_eq!(centroid(&cell, 'A'), (4.5, 0.5));
        assert_eq!(centroid(&cell, 'B'), (4.5, 0.5));
        assert!(cell.validate().is_ok());
    }

    #[test]
    fn unequal_centroids_in_both_orders() {
        let ab = pair("DAABBD");
        let ba = pair("DBBAAD");
        assert_eq!(centroid(&ab, 'A'), (1.5, 0.0));
        assert_eq!(centroid(&ab, 'B'), (3.5, 0.0));
        assert_eq!(centroid(&ba, 'A'), (3.5, 0.0));
        assert_eq!(centroid(&ba, 'B'), (1.5, 0.0));
        for cell in [ab, ba] {
            assert_eq!(cell.worst_centroid_offset(), Some((2.0, 'A', 'B')));
            let error = cell.validate().unwrap_err();
            assert!(error.contains("centroids of A and B are 2.00"), "{error}");
        }
    }

    #[test]
    fn worst_offset_is_the_largest_in_either_order() {
        let mut cell = Cell::new("three", &["X", "VSS"], "VSS", Mos::nmos(1.0, 1.0));
        for letter in ['A', 'B', 'C'] {
            cell.device(letter, Role::MirrorBranch, ["X", "X", "VSS"]);
        }

        // worst pair last
        cell.rows = vec!["DCCAABBD".into()];
        assert_eq!(cell.worst_centroid_offset(), Some((4.0, 'B', 'C')));

        // worst pair first
        cell.rows = vec!["DBBCCAAD".into()];
        assert_eq!(cell.worst_centroid_offset(), Some((4.0, 'A', 'B')));
    }

    #[test]
    fn unknown_letter_fails() {
        let error = pair("DABXBAD").validate().unwrap_err();
        assert!(error.contains("unknown letter 'X'"), "{error}");
    }

    #[test]
    fn odd_count_fails() {
        let error = pair("DABBBAD").validate().unwrap_err();
        assert!(error.contains("odd count (3) of B"), "{error}");
    }

    #[test]
    fn missing_end_dummy_fails() {
        let error = pair("ABBAD").validate().unwrap_err();
        assert!(error.contains("dummy finger D at each end"), "{error}");
        let error = pair("DABDBAD").validate().unwrap_err();
        assert!(error.contains("dummy between active fingers"), "{error}");
    }

    #[test]
    fn narrow_or_short_finger_fails() {
        let mut cell = pair("DABBAD");
        cell.unit = Mos::nmos(0.25, 1.0);
        assert!(cell.validate().unwrap_err().contains("no room for a contact"));
        cell.unit = Mos::nmos(2.0, 0.12);
        assert!(cell.validate().unwrap_err().contains("Gat.a"));
        cell.unit = Mos::nmos(2.0, 0.1234);
        assert!(cell.validate().unwrap_err().contains("grid"));
    }
}
