//! Trunk and branch routing: Metal1 branches from every terminal to a Metal2 trunk for
//! each net, and Metal3 risers that join the trunks and taps of a net across the cell.

use std::collections::BTreeMap;

use crate::cell::{Cell, MosType};
use crate::device::{self, DrawnRow, VIA_PAD};
use crate::geometry::{Drawing, Label, Rect};
use crate::tech::{self, Layer};
use crate::tiler::TiledRow;

/// Centre-to-centre distance of two Metal2 trunks or two Metal3 risers.
pub const TRACK_PITCH: i64 = VIA_PAD + tech::M2_B.value;

/// Space between two stacked row units.
pub const UNIT_GAP: i64 = 300;

/// Gap from the right end of the rows to the first riser's centre.
pub const RISER_GAP: i64 = 400;

/// Gap from the top of the Activ to the first trunk above it.
pub const TRUNK_RISE: i64 = 400;

/// A piece of a net that a riser must reach: a trunk on Metal2 or a tap on Metal1.
#[derive(Clone, Debug)]
struct Piece {
    net: String,
    layer: Layer,
    rect: Rect,
}

/// Place every row with its tap and trunks, bottom row first, and join the pieces of each net.
pub fn route(cell: &Cell, rows: &[TiledRow]) -> Result<Drawing, String> {
    let mut drawing = Drawing::default();
    let mut pieces: Vec<Piece> = Vec::new();
    let mut base = 0;
    for row in rows {
        let top = unit(cell, row, base, &mut drawing, &mut pieces)?;
        base = top + UNIT_GAP;
    }
    let right = drawing.bbox().map(|bbox| bbox.x1).unwrap_or(0);

    // RISERS
    let mut nets: Vec<String> = Vec::new();
    for piece in &pieces {
        if !nets.contains(&piece.net) {
            nets.push(piece.net.clone());
        }
    }
    let mut column = 0;
    for net in &nets {
        let own: Vec<&mut Piece> = pieces.iter_mut().filter(|piece| &piece.net == net).collect();
        if own.len() < 2 {
            continue;
        }
        let x = right + RISER_GAP + column * TRACK_PITCH;
        column += 1;
        let (mut low, mut high) = (i64::MAX, i64::MIN);
        for piece in own {
            let y = (piece.rect.y0 + piece.rect.y1) / 2;
            low = low.min(y);
            high = high.max(y);
            piece.rect.x1 = x + VIA_PAD / 2;
            drawing.extend(device::via_stack(piece.layer, Layer::Metal3, x, y, net));
        }
        drawing.add_net(Layer::Metal3, Rect::new(x - VIA_PAD / 2, low - VIA_PAD / 2, x + VIA_PAD / 2, high + VIA_PAD / 2), net);
    }

    // TRUNKS, AND TAP METAL STRETCHED TO ITS RISER
    for piece in &pieces {
        drawing.add_net(piece.layer, piece.rect, &piece.net);
    }

    // PORT LABELS ON THE LOWEST PIECE OF EACH PORT'S NET
    for port in &cell.ports {
        let piece = pieces
            .iter()
            .filter(|piece| &piece.net == port)
            .min_by_key(|piece| (piece.layer != Layer::Metal2, piece.rect.y0))
            .ok_or_else(|| format!("{}: port {port} reaches no trunk or tap", cell.name))?;
        let rect = piece.rect;
        drawing.labels.push(Label {
            layer: piece.layer,
            text: port.clone(),
            x: (rect.x0 + rect.x1) / 2,
            y: (rect.y0 + rect.y1) / 2,
            pin: rect,
        });
    }

    drawing.to_origin();
    Ok(drawing)
}

/// One row unit from its base upwards: tap, gate trunks, the row, strip trunks.
/// Returns the top of the unit.
fn unit(cell: &Cell, row: &TiledRow, base: i64, drawing: &mut Drawing, pieces: &mut Vec<Piece>) -> Result<i64, String> {
    let kind = cell.unit.kind;
    let width = tech::from_um(cell.unit.width)?;

    // TRUNK NETS IN ORDER OF FIRST USE
    let mut gate_nets: Vec<String> = Vec::new();
    for finger in &row.fingers {
        if finger.gate != cell.bulk && !gate_nets.contains(&finger.gate) {
            gate_nets.push(finger.gate.clone());
        }
    }
    let mut strip_nets: Vec<String> = Vec::new();
    for net in &row.strips {
        if !strip_nets.contains(net) {
            strip_nets.push(net.clone());
        }
    }

    // TAP
    let tap_enclosure = match kind {
        MosType::Nmos => tech::PSD_C1.value,
        MosType::Pmos => tech::NW_E.value,
    };
    let probe = device::mos_row(row, &cell.unit, 0)?;
    let (tap, tap_metal) = device::tap(kind, probe.activ.x0, probe.activ.x1, base + tap_enclosure, &cell.bulk);
    drawing.extend(tap);
    pieces.push(Piece { net: cell.bulk.clone(), layer: Layer::Metal1, rect: tap_metal });

    // GATE TRUNKS
    let lowest = tap_metal.y1 + tech::M1_B.value.max(tech::M2_B.value) + VIA_PAD / 2;
    let gate_tracks: BTreeMap<String, i64> = gate_nets
        .iter()
        .enumerate()
        .map(|(index, net)| (net.clone(), lowest + index as i64 * TRACK_PITCH))
        .collect();
    let top_gate_track = lowest + (gate_nets.len() as i64 - 1).max(0) * TRACK_PITCH;

    // ROW
    let head_depth = probe.activ.y0 - probe.gates.iter().map(|gate| gate.y).min().unwrap_or(0);
    let y0 = top_gate_track + VIA_PAD / 2 + tech::M1_B.value + head_depth;
    let drawn: DrawnRow = device::mos_row(row, &cell.unit, y0)?;
    if kind == MosType::Pmos {
        let well = drawn.drawing.on(Layer::NWell).next().map(|shape| shape.rect).expect("a pmos row has a well");
        drawing.add(Layer::NWell, well.union(&Rect::new(well.x0, base, well.x1, well.y0)));
    }
    drawing.extend(drawn.drawing.clone());

    // STRIP TRUNKS
    let strip_tracks: BTreeMap<String, i64> = strip_nets
        .iter()
        .enumerate()
        .map(|(index, net)| (net.clone(), y0 + width + TRUNK_RISE + VIA_PAD / 2 + index as i64 * TRACK_PITCH))
        .collect();
    let top = y0 + width + TRUNK_RISE + strip_nets.len() as i64 * TRACK_PITCH - tech::M2_B.value;

    // BRANCHES
    let mut spans: BTreeMap<(bool, String), (i64, i64)> = BTreeMap::new();
    for strip in &drawn.strips {
        let y = strip_tracks[&strip.net];
        branch(drawing, &strip.net, strip.x, strip.y - tech::M1_A.value, y);
        let span = spans.entry((true, strip.net.clone())).or_insert((strip.x, strip.x));
        *span = (span.0.min(strip.x), span.1.max(strip.x));
    }
    for gate in &drawn.gates {
        if gate.net == cell.bulk {
            let y = (tap_metal.y0 + tap_metal.y1) / 2;
            drawing.add_net(Layer::Metal1, Rect::new(gate.x - tech::M1_A.value / 2, y, gate.x + tech::M1_A.value / 2, gate.y + tech::M1_A.value), &gate.net);
            continue;
        }
        let y = gate_tracks[&gate.net];
        branch(drawing, &gate.net, gate.x, gate.y + tech::M1_A.value, y);
        let span = spans.entry((false, gate.net.clone())).or_insert((gate.x, gate.x));
        *span = (span.0.min(gate.x), span.1.max(gate.x));
    }

    // TRUNK PIECES
    for ((above, net), (left, right)) in spans {
        let y = if above { strip_tracks[&net] } else { gate_tracks[&net] };
        let length = tech::routing(Layer::Metal2).min_length(VIA_PAD).max(right - left + VIA_PAD);
        let centre = (left + right) / 2;
        let rect = Rect::new(centre - length / 2, y - VIA_PAD / 2, centre - length / 2 + length, y + VIA_PAD / 2);
        pieces.push(Piece { net, layer: Layer::Metal2, rect });
    }
    Ok(top)
}

/// A Metal1 branch from a terminal to a trunk at height y, with its Via1.
fn branch(drawing: &mut Drawing, net: &str, x: i64, from: i64, y: i64) {
    let half = tech::M1_A.value / 2;
    drawing.add_net(Layer::Metal1, Rect::new(x - half, from, x + half, y), net);
    drawing.add_net(Layer::Metal1, Rect::centred(x, y, VIA_PAD, VIA_PAD), net);
    drawing.add_net(Layer::Via1, Rect::centred(x, y, tech::V1_A.value, tech::V1_A.value), net);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Mos, Role};
    use crate::tiler;

    fn mirror(rows: &[&str]) -> Cell {
        let mut cell = Cell::new("mirror", &["IN", "OUT", "VSS"], "VSS", Mos::nmos(2.0, 1.0));
        cell.device('A', Role::MirrorBranch, ["IN", "IN", "VSS"]);
        cell.device('B', Role::MirrorBranch, ["OUT", "IN", "VSS"]);
        for row in rows {
            cell.row(row);
        }
        cell
    }

    #[test]
    fn every_port_gets_one_label() {
        let cell = mirror(&["DABBAD"]);
        let drawing = route(&cell, &tiler::tile(&cell).unwrap()).unwrap();
        let mut texts: Vec<&str> = drawing.labels.iter().map(|label| label.text.as_str()).collect();
        texts.sort();
        assert_eq!(texts, ["IN", "OUT", "VSS"]);
        assert_eq!(drawing.bbox().map(|bbox| (bbox.x0, bbox.y0)), Some((0, 0)));
    }

    #[test]
    fn a_net_in_two_places_gets_a_riser() {
        // IN drives the gates below the row and is the diode's drain above it.
        let cell = mirror(&["DABBAD"]);
        let drawing = route(&cell, &tiler::tile(&cell).unwrap()).unwrap();
        let risers: Vec<&str> = drawing.on(Layer::Metal3).filter_map(|shape| shape.net.as_deref()).collect();
        assert!(risers.contains(&"IN"), "{risers:?}");
        assert!(!risers.contains(&"OUT"), "{risers:?}");
    }

    #[test]
    fn two_rows_join_their_taps() {
        let cell = mirror(&["DBBAABBD", "DBBAABBD"]);
        let drawing = route(&cell, &tiler::tile(&cell).unwrap()).unwrap();
        let vss_risers = drawing
            .on(Layer::Metal3)
            .filter(|shape| shape.net.as_deref() == Some("VSS") && shape.rect.height() > tech::routing(Layer::Metal3).min_length(VIA_PAD))
            .count();
        assert_eq!(vss_risers, 1);
        assert_eq!(drawing.on(Layer::Via2).filter(|shape| shape.net.as_deref() == Some("VSS")).count(), 4);
    }
}
