//! Rows of fingers from a pattern string: which net each diffusion strip carries.

use crate::cell::{Cell, Style, DUMMY};

/// One finger after tiling, with the nets of its gate and of the strips on either side.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub letter: char,
    pub gate: String,
    pub left: String,
    pub right: String,
}

/// A row of abutted fingers. Finger i sits between strips i and i + 1.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TiledRow {
    pub pattern: String,
    pub fingers: Vec<Finger>,
    pub strips: Vec<String>,
}

/// Tile every row of a cell after checking its description.
pub fn tile(cell: &Cell) -> Result<Vec<TiledRow>, String> {
    cell.validate()?;
    if let Style::Stacked { .. } = cell.style {
        return Ok(tile_stack(cell));
    }
    cell.rows
        .iter()
        .enumerate()
        .map(|(index, pattern)| tile_row(cell, index + 1, pattern))
        .collect()
}

/// Assign strip nets along one row. Each active finger may be flipped, and neighbours share
/// their strip, so the row is legal only where every shared strip gets one net.
/// Dummies take the net of the strip they share on both sides, with their gate on the bulk,
/// so they carry no current.
fn tile_row(cell: &Cell, number: usize, pattern: &str) -> Result<TiledRow, String> {
    let letters: Vec<char> = pattern.chars().collect();
    let first = letters.iter().position(|letter| *letter != DUMMY).expect("validated");
    let last = letters.iter().rposition(|letter| *letter != DUMMY).expect("validated");

    // TRY BOTH ORIENTATIONS OF THE FIRST FINGER
    let mut legal: Vec<Vec<String>> = Vec::new();
    let mut first_conflict = None;
    for source_first in [true, false] {
        match assign(cell, &letters[first..=last], source_first) {
            Ok(strips) => legal.push(strips),
            Err(conflict) => {
                first_conflict.get_or_insert(conflict);
            }
        }
    }

    // PREFER SOURCES AT THE ENDS
    let ends_on_source = |strips: &Vec<String>| {
        let left = cell.find(letters[first]).expect("validated");
        let right = cell.find(letters[last]).expect("validated");
        (strips[0] == left.source) as usize + (strips[strips.len() - 1] == right.source) as usize
    };
    let inner = legal
        .into_iter()
        .max_by_key(ends_on_source)
        .ok_or_else(|| format!("{}: row {number} '{pattern}' has no legal layout: {}", cell.name, first_conflict.unwrap()))?;

    // DUMMIES TAKE THE END STRIP NETS
    let mut strips = Vec::with_capacity(letters.len() + 1);
    strips.extend(std::iter::repeat(inner[0].clone()).take(first));
    strips.extend(inner.iter().cloned());
    strips.extend(std::iter::repeat(inner[inner.len() - 1].clone()).take(letters.len() - 1 - last));

    let fingers = letters
        .iter()
        .enumerate()
        .map(|(index, letter)| Finger {
            letter: *letter,
            gate: match cell.find(*letter) {
                Some(device) => device.gate.clone(),
                None => cell.bulk.clone(),
            },
            left: strips[index].clone(),
            right: strips[index + 1].clone(),
        })
        .collect();
    Ok(TiledRow { pattern: pattern.to_string(), fingers, strips })
}

/// One row of one finger a segment, bottom row first. Odd segments have their drain on the
/// left and even ones on the right, so that two segments in a row of the finger meet on one side.
fn tile_stack(cell: &Cell) -> Vec<TiledRow> {
    cell.segments()
        .into_iter()
        .map(|segment| {
            let (left, right) = if segment.position % 2 == 1 {
                (segment.drain, segment.source)
            } else {
                (segment.source, segment.drain)
            };
            TiledRow {
                pattern: segment.letter.to_string(),
                fingers: vec![Finger { letter: segment.letter, gate: segment.gate, left: left.clone(), right: right.clone() }],
                strips: vec![left, right],
            }
        })
        .collect()
}

fn assign(cell: &Cell, letters: &[char], source_first: bool) -> Result<Vec<String>, String> {
    let device = cell.find(letters[0]).expect("validated");
    let mut strips = if source_first {
        vec![device.source.clone(), device.drain.clone()]
    } else {
        vec![device.drain.clone(), device.source.clone()]
    };
    for (index, letter) in letters.iter().enumerate().skip(1) {
        let device = cell.find(*letter).expect("validated");
        let shared = strips.last().expect("two strips at least").clone();
        let next = if shared == device.source {
            device.drain.clone()
        } else if shared == device.drain {
            device.source.clone()
        } else {
            return Err(format!(
                "active finger {} ({letter}, drain {} and source {}) would share a strip on {shared} with finger {}",
                index + 1,
                device.drain,
                device.source,
                index
            ));
        };
        strips.push(next);
    }
    Ok(strips)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Mos, Role};

    fn pair(rows: &[&str]) -> Cell {
        let mut cell = Cell::new("pair", &["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"], "VSS", Mos::nmos(2.0, 1.0));
        cell.device('A', Role::PairSide, ["OUTP", "INP", "TAIL"]);
        cell.device('B', Role::PairSide, ["OUTN", "INN", "TAIL"]);
        for row in rows {
            cell.row(row);
        }
        cell
    }

    fn mirror(pattern: &str) -> Cell {
        let mut cell = Cell::new("mirror", &["IN", "OUT", "VSS"], "VSS", Mos::nmos(2.0, 1.0));
        cell.device('A', Role::MirrorBranch, ["IN", "IN", "VSS"]);
        cell.device('B', Role::MirrorBranch, ["OUT", "IN", "VSS"]);
        cell.row(pattern);
        cell
    }

    #[test]
    fn abba_shares_the_tail() {
        let rows = tile(&pair(&["DABBAD"])).unwrap();
        assert_eq!(rows[0].strips, ["OUTP", "OUTP", "TAIL", "OUTN", "TAIL", "OUTP", "OUTP"]);
        assert_eq!(rows[0].fingers[0].gate, "VSS");
        assert_eq!(rows[0].fingers[1].gate, "INP");
        assert_eq!(rows[0].fingers[2].gate, "INN");
    }

    #[test]
    fn source_ends_are_preferred() {
        let rows = tile(&pair(&["DAABBBBAAD"])).unwrap();
        assert_eq!(rows[0].strips.first().unwrap(), "TAIL");
        assert_eq!(rows[0].strips.last().unwrap(), "TAIL");
        let rows = tile(&mirror("DBBAABBBBAABBD")).unwrap();
        assert!(rows[0].strips.iter().skip(1).step_by(2).all(|net| net == "VSS"), "{:?}", rows[0].strips);
    }

    #[test]
    fn dummies_carry_no_current() {
        for cell in [pair(&["DABBAD"]), pair(&["DAABBBBAAD"]), mirror("DABBAD")] {
            for row in tile(&cell).unwrap() {
                for finger in row.fingers.iter().filter(|finger| finger.letter == DUMMY) {
                    assert_eq!(finger.left, finger.right);
                    assert_eq!(finger.gate, "VSS");
                }
            }
        }
    }

    #[test]
    fn interleaved_fingers_have_no_legal_layout() {
        let error = tile(&pair(&["DABAABAD"])).unwrap_err();
        assert!(error.contains("no legal layout"), "{error}");
        assert!(error.contains("would share a strip"), "{error}");
    }

    #[test]
    fn description_errors_come_first() {
        let error = tile(&pair(&["DAXBAD"])).unwrap_err();
        assert!(error.contains("unknown letter"), "{error}");
    }
}
