//! The typed cell description: ports, nets, devices with sizes, placement patterns and roles.

use std::collections::BTreeMap;

use crate::tech;

/// The letter of a dummy finger in a pattern.
pub const DUMMY: char = 'D';

/// How the fingers of a cell are drawn.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Style {
    /// Abutted fingers along each row, each row with its own tap strip and trunks.
    Fingers,
    /// One series segment a row, the rows stacked over one tap strip. Every finger of the unit
    /// is drawn as this many segments, and the cell's one pattern lists the stack, bottom row first.
    Stacked { segments: usize },
}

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
    /// One pattern string a row, bottom row first. A stacked cell has one pattern, its stack.
    pub rows: Vec<String>,
    pub style: Style,
}

/// One row of a stack: a series segment of a device, or a dummy with every terminal on the bulk.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Segment {
    pub letter: char,
    /// The instance name without its X, such as A1_2 for finger 1, segment 2 of A.
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    /// Position in its finger, 1 at the finger's drain.
    pub position: usize,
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
            style: Style::Fingers,
        }
    }

    /// The same cell drawn as a stack, each finger in this many series segments.
    pub fn stacked(mut self, segments: usize) -> Cell {
        self.style = Style::Stacked { segments };
        self
    }

    /// Series segments a finger: 1 for abutted fingers.
    pub fn segment_count(&self) -> usize {
        match self.style {
            Style::Fingers => 1,
            Style::Stacked { segments } => segments,
        }
    }

    /// The stack's rows, bottom first. Each device's rows in stack order make its fingers,
    /// one finger from every run of segment_count() rows, each finger from its drain to its
    /// source. The nets between segments are named after the device, finger and joint, such
    /// as A1_2 between segments 2 and 3 of A's first finger.
    pub fn segments(&self) -> Vec<Segment> {
        let per_finger = self.segment_count();
        let mut seen: BTreeMap<char, usize> = BTreeMap::new();
        let mut dummies = 0;
        let mut stack = Vec::new();
        for letter in self.rows.iter().flat_map(|pattern| pattern.chars()) {
            let Some(device) = self.find(letter) else {
                dummies += 1;
                let bulk = self.bulk.clone();
                stack.push(Segment {
                    letter,
                    name: format!("{DUMMY}{dummies}"),
                    drain: bulk.clone(),
                    gate: bulk.clone(),
                    source: bulk,
                    position: 1,
                });
                continue;
            };
            let index = seen.entry(letter).or_insert(0);
            let finger = *index / per_finger + 1;
            let position = *index % per_finger + 1;
            *index += 1;
            let joint = |at: usize| format!("{letter}{finger}_{at}");
            stack.push(Segment {
                letter,
                name: format!("{letter}{finger}_{position}"),
                drain: if position == 1 { device.drain.clone() } else { joint(position - 1) },
                gate: device.gate.clone(),
                source: if position == per_finger { device.source.clone() } else { joint(position) },
                position,
            });
        }
        stack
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
                let (x, y) = match self.style {
                    Style::Fingers => (column, row),
                    Style::Stacked { .. } => (0, column),
                };
                let entry = sums.entry(letter).or_insert((0.0, 0.0, 0.0));
                entry.0 += x as f64;
                entry.1 += y as f64;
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
        if width < tech::ACT_A.value {
            return Err(format!(
                "{name}: W = {} um per finger is below {} ({} um), the kit's least width",
                self.unit.width,
                tech::ACT_A.name,
                tech::ACT_A.value as f64 / 1000.0
            ));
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
        if let Style::Stacked { segments } = self.style {
            self.validate_stack(segments, length)?;
        } else {
            self.validate_rows()?;
        }

        // COMMON CENTROID
        if let Some((offset, a, b)) = self.worst_centroid_offset() {
            if offset > 1e-9 {
                return Err(format!("{name}: the centroids of {a} and {b} are {offset:.2} finger pitches apart"));
            }
        }
        Ok(())
    }

    /// Rows of abutted fingers: dummies at both ends, equal lengths, an even count of each device a row.
    fn validate_rows(&self) -> Result<(), String> {
        let name = &self.name;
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
        Ok(())
    }

    /// A stack: one pattern with a dummy row at each end, segments on the grid, and whole
    /// fingers of each device.
    fn validate_stack(&self, segments: usize, length: i64) -> Result<(), String> {
        let name = &self.name;

        // SEGMENTS
        if segments == 0 {
            return Err(format!("{name}: a stack needs at least one segment a finger"));
        }
        let segment = length / segments as i64;
        if segment * segments as i64 != length || segment % tech::GRID != 0 {
            return Err(format!(
                "{name}: L = {} um in {segments} segments is not a whole number of {} nm grid steps a segment",
                self.unit.length,
                tech::GRID
            ));
        }
        let tab = tech::CNT_A.value + 2 * tech::CNT_D.value;
        if segment < tab {
            return Err(format!(
                "{name}: a segment of {} um is shorter than the tab of its gate contact ({} and {} need {} um)",
                segment as f64 / 1000.0,
                tech::CNT_A.name,
                tech::CNT_D.name,
                tab as f64 / 1000.0
            ));
        }

        // STACK PATTERN
        if self.rows.len() != 1 {
            return Err(format!("{name}: a stack has one pattern, bottom row first, not {}", self.rows.len()));
        }
        let pattern = &self.rows[0];
        if let Some(letter) = pattern.chars().find(|letter| *letter != DUMMY && self.find(*letter).is_none()) {
            return Err(format!("{name}: stack '{pattern}' has the unknown letter '{letter}'"));
        }
        if !pattern.starts_with(DUMMY) || !pattern.ends_with(DUMMY) {
            return Err(format!("{name}: stack '{pattern}' needs a dummy row {DUMMY} at each end"));
        }
        let inner = pattern.trim_matches(DUMMY);
        if inner.is_empty() {
            return Err(format!("{name}: stack '{pattern}' has no active row"));
        }
        if inner.contains(DUMMY) {
            return Err(format!("{name}: stack '{pattern}' has a dummy between active rows"));
        }

        // WHOLE FINGERS
        for device in &self.devices {
            let count = pattern.chars().filter(|letter| *letter == device.letter).count();
            if count == 0 || count % segments != 0 {
                return Err(format!(
                    "{name}: stack '{pattern}' holds {count} rows of {}, not a whole number of fingers of {segments} segments",
                    device.letter
                ));
            }
        }

        // JOINTS APART FROM THE CELL'S NETS
        for segment in self.segments().into_iter().filter(|segment| segment.letter != DUMMY) {
            for net in [&segment.drain, &segment.source] {
                let named = self.ports.contains(net) || self.devices.iter().any(|device| [&device.drain, &device.gate, &device.source].contains(&net));
                let own = segment.position > 1 && net == &segment.drain || segment.position < segments && net == &segment.source;
                if own && named {
                    return Err(format!("{name}: the joint {net} between segments has the name of a net of the cell"));
                }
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

    fn long_pair(pattern: &str, segments: usize) -> Cell {
        let mut cell = Cell::new("pair", &["INP", "INN", "OUTP", "OUTN", "TAIL", "VDD"], "VDD", Mos::pmos(0.3, 100.0));
        cell.device('A', Role::PairSide, ["OUTP", "INP", "TAIL"]);
        cell.device('B', Role::PairSide, ["OUTN", "INN", "TAIL"]);
        cell.row(pattern);
        cell.stacked(segments)
    }

    #[test]
    fn segments_run_from_drain_to_source_in_stack_order() {
        let cell = long_pair("DABBAD", 2);
        assert!(cell.validate().is_ok(), "{:?}", cell.validate());
        let stack = cell.segments();
        let names: Vec<&str> = stack.iter().map(|segment| segment.name.as_str()).collect();
        assert_eq!(names, ["D1", "A1_1", "B1_1", "B1_2", "A1_2", "D2"]);
        assert_eq!((stack[1].drain.as_str(), stack[1].source.as_str()), ("OUTP", "A1_1"));
        assert_eq!((stack[4].drain.as_str(), stack[4].source.as_str()), ("A1_1", "TAIL"));
        assert_eq!((stack[0].drain.as_str(), stack[0].gate.as_str(), stack[0].source.as_str()), ("VDD", "VDD", "VDD"));
        assert_eq!(cell.centroids()[0].y, cell.centroids()[1].y);
    }

    #[test]
    fn broken_stacks_fail() {
        for (pattern, segments, reason) in [
            ("DABBAD", 3, "not a whole number of 5 nm grid steps"),
            ("DAABBD", 1, "centroids of A and B are 2.00"),
            ("DABBA", 2, "dummy row D at each end"),
            ("DABDBAD", 2, "dummy between active rows"),
            ("DABBBAD", 2, "holds 3 rows of B"),
            ("DAXXAD", 2, "unknown letter 'X'"),
        ] {
            let error = long_pair(pattern, segments).validate().unwrap_err();
            assert!(error.contains(reason), "{pattern} in {segments}: {error}");
        }
        let mut cell = long_pair("DABBAD", 2);
        cell.rows.push("DABBAD".to_string());
        assert!(cell.validate().unwrap_err().contains("one pattern"));
        let mut cell = long_pair("DABBAD", 2);
        cell.unit = Mos::pmos(0.3, 0.58);
        assert!(cell.validate().unwrap_err().contains("shorter than the tab of its gate contact"));
        let mut cell = long_pair("DABBAD", 2);
        cell.devices[0].source = "A1_1".to_string();
        assert!(cell.validate().unwrap_err().contains("the joint A1_1 between segments has the name of a net"));
    }

    #[test]
    fn narrow_pmos_unit_fails() {
        let mut cell = long_pair("DABBAD", 2);
        cell.unit = Mos::pmos(0.145, 100.0);
        let error = cell.validate().unwrap_err();
        assert!(error.contains("W = 0.145 um per finger is below Act.a (0.15 um), the kit's least width"), "{error}");
        for width in [0.15, 0.295] {
            cell.unit = Mos::pmos(width, 100.0);
            let error = cell.validate().unwrap_err();
            assert!(error.contains("no room for a contact"), "{width}: {error}");
        }
        cell.unit = Mos::pmos(0.3, 100.0);
        assert!(cell.validate().is_ok());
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
