//! Trunk and branch routing: Metal1 branches from every terminal to a Metal2 trunk for
//! each net, and Metal3 risers that join the trunks and taps of a net across the cell.

use std::collections::BTreeMap;

use crate::cell::{Cell, MosType, Style};
use crate::device::{self, DrawnRow, LongRowGeometry, LINE_VIA_PAD, TAP_HEIGHT, TAP_METAL, VIA_PAD};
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
    if let Style::Stacked { .. } = cell.style {
        return route_stack(cell, rows);
    }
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

// STACKS

/// Widest stack, the span under the slicer's capacitor less its ring (the plan's section "Area").
pub const MAX_SPAN: i64 = 70_000;

/// Gap from a row end to the centre of the first column beside it.
pub const COLUMN_GAP: i64 = 400;

/// One row of a placed stack.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StackRow {
    pub letter: char,
    pub activ: Rect,
    /// Poly over the Activ.
    pub gate: Rect,
}

/// The rows and tap strips of a stack, before routing.
#[derive(Clone, Debug)]
pub struct Stack {
    pub geometry: LongRowGeometry,
    pub rows: Vec<StackRow>,
    /// The tap strips' Activ: one below the rows, and one above them where the lower one
    /// leaves a row beyond the tap distance.
    pub taps: Vec<Rect>,
}

/// The kit's largest distance from a device's diffusion to a tie of its bulk.
pub fn tap_distance(kind: MosType) -> tech::Rule {
    match kind {
        MosType::Nmos => tech::LU_B,
        MosType::Pmos => tech::LU_A,
    }
}

/// Stack the rows at the least pitch, with a tap strip below them and, where needed, one above.
pub fn place_stack(cell: &Cell, rows: &[TiledRow]) -> Result<Stack, String> {
    let name = &cell.name;
    let segments = cell.segment_count() as i64;
    let width = tech::from_um(cell.unit.width)?;
    let length = tech::from_um(cell.unit.length)? / segments;
    let geometry = LongRowGeometry::new(width, length);

    // BOTTOM TAP AND ROWS
    // pSD.j keeps a substrate tie's pSD from the nmos gate, pSD.i and pSD.d1 a pmos row's pSD
    // from the well tie, Gat.d the poly, and M1.b the strip vias from the tap's Metal1.
    let below = (tech::PSD_C1.value + tech::PSD_J.value)
        .max(tech::PSD_I.value + tech::PSD_D1.value)
        .max(tech::GAT_C.value + tech::GAT_D.value)
        .max((TAP_METAL - TAP_HEIGHT) / 2 + tech::M1_B.value - geometry.metal_bottom);
    let bottom_tap = Rect::new(0, 0, geometry.activ_length, TAP_HEIGHT);
    let first = TAP_HEIGHT + below;
    let placed: Vec<StackRow> = rows
        .iter()
        .enumerate()
        .map(|(index, row)| {
            let y0 = first + index as i64 * geometry.pitch;
            let activ = Rect::new(0, y0, geometry.activ_length, y0 + width);
            let gate = Rect::new(device::END_STRIP, y0, device::END_STRIP + length, y0 + width);
            StackRow { letter: row.fingers[0].letter, activ, gate }
        })
        .collect();

    // TOP TAP WHERE THE BOTTOM ONE IS TOO FAR
    // Above the top row the tab comes first, so Cnt.e and M1.b from the gate via set the gap too.
    let reach = tap_distance(cell.unit.kind);
    let top_row = placed.last().expect("a validated stack has rows").activ.y0;
    let above = (width + tech::PSD_J.value + tech::PSD_C1.value)
        .max(width + tech::PSD_I.value + tech::PSD_D1.value)
        .max(geometry.tab_top + tech::GAT_D.value)
        .max(width + geometry.gate_gap + tech::CNT_A.value + tech::CNT_E.value)
        .max(geometry.metal_top + tech::M1_B.value - (TAP_HEIGHT - TAP_METAL) / 2);
    let top_tap = Rect::new(0, top_row + above, geometry.activ_length, top_row + above + TAP_HEIGHT);
    let mut taps = vec![bottom_tap];
    if placed.iter().any(|row| row.activ.y1 - bottom_tap.y1 > reach.value) {
        taps.push(top_tap);
    }
    for (index, row) in placed.iter().enumerate() {
        let nearest = taps.iter().map(|tap| (row.activ.y1 - tap.y1).max(tap.y0 - row.activ.y0)).min().expect("one tap");
        if nearest > reach.value {
            return Err(format!(
                "{name}: row {} of the stack lies {} um from its nearest tap strip, beyond {} ({} um); split the stack",
                index + 1,
                nearest as f64 / 1000.0,
                reach.name,
                reach.value as f64 / 1000.0
            ));
        }
    }
    Ok(Stack { geometry, rows: placed, taps })
}

/// One side's columns: a Metal2 column for each net that ends a row on that side.
struct Columns {
    nets: Vec<String>,
    x: Vec<i64>,
    /// The via heights on each column.
    vias: Vec<Vec<i64>>,
}

impl Columns {
    fn new(nets: Vec<String>, edge: i64, outward: i64) -> Columns {
        let x = (0..nets.len() as i64).map(|index| edge + outward * (COLUMN_GAP + index * TRACK_PITCH)).collect();
        let vias = vec![Vec::new(); nets.len()];
        Columns { nets, x, vias }
    }

    fn find(&self, net: &str) -> usize {
        self.nets.iter().position(|known| known == net).expect("every net of a side has a column")
    }
}

/// A stack of long rows: each row's strips and gate run on Metal1 to Metal2 columns beside the
/// rows, one a net and side, and the tap strips' Metal1 joins the bulk columns on both sides.
fn route_stack(cell: &Cell, rows: &[TiledRow]) -> Result<Drawing, String> {
    let name = &cell.name;
    let stack = place_stack(cell, rows)?;
    let geometry = stack.geometry;
    let bulk = &cell.bulk;
    let mut drawing = Drawing::default();

    // COLUMNS
    let mut left_nets = vec![bulk.clone()];
    let mut right_nets = vec![bulk.clone()];
    for row in rows {
        let finger = &row.fingers[0];
        for net in [&finger.left, &finger.gate] {
            if !left_nets.contains(net) {
                left_nets.push(net.clone());
            }
        }
        if !right_nets.contains(&finger.right) {
            right_nets.push(finger.right.clone());
        }
    }
    if let Some(net) = left_nets.iter().find(|net| *net != bulk && right_nets.contains(net)) {
        return Err(format!("{name}: the net {net} ends rows on both sides of the stack, which the router cannot join"));
    }
    let mut left = Columns::new(left_nets, 0, -1);
    let mut right = Columns::new(right_nets, geometry.activ_length, 1);

    // ROWS
    let line = tech::CNT_A.value;
    let (pad_length, pad_height) = LINE_VIA_PAD;
    for (row, placed) in rows.iter().zip(&stack.rows) {
        let finger = &row.fingers[0];
        let y0 = placed.activ.y0;
        let drawn = device::long_row(&geometry, y0, &finger.left, &finger.gate, &finger.right);
        drawing.extend(drawn.drawing);
        let strip_y = y0 + geometry.strip_y;
        let gate_y = y0 + geometry.gate_y;

        // STRIP LINES
        let l = left.find(&finger.left);
        let x = left.x[l];
        drawing.add_net(Layer::Metal1, Rect::new(x, strip_y - line / 2, drawn.left_pad.x1, strip_y + line / 2), &finger.left);
        left.vias[l].push(strip_y);
        let r = right.find(&finger.right);
        let x = right.x[r];
        drawing.add_net(Layer::Metal1, Rect::new(drawn.right_pad.x0, strip_y - line / 2, x, strip_y + line / 2), &finger.right);
        right.vias[r].push(strip_y);

        // GATE LINE
        // A gate on the left strip's net shares that strip's via, and one pad joins both lines there.
        let g = left.find(&finger.gate);
        let x = left.x[g];
        drawing.add_net(Layer::Metal1, Rect::new(x, gate_y - line / 2, drawn.gate_pad.x1, gate_y + line / 2), &finger.gate);
        if g == l {
            drawing.add_net(Layer::Metal1, Rect::new(x - pad_length / 2, strip_y - pad_height / 2, x + pad_length / 2, gate_y + pad_height / 2), &finger.gate);
        } else {
            left.vias[g].push(gate_y);
        }
    }

    // TAP STRIPS ON THE BULK COLUMNS
    for tap in &stack.taps {
        let (tap_drawing, metal) = device::tap(cell.unit.kind, tap.x0, tap.x1, tap.y0, bulk);
        drawing.extend(tap_drawing);
        let (l, r) = (left.find(bulk), right.find(bulk));
        let y = (metal.y0 + metal.y1) / 2;
        drawing.add_net(Layer::Metal1, Rect::new(left.x[l] - pad_length / 2, metal.y0, right.x[r] + pad_length / 2, metal.y1), bulk);
        left.vias[l].push(y);
        right.vias[r].push(y);
    }

    // VIAS AND COLUMNS
    let mut pieces: Vec<Piece> = Vec::new();
    for columns in [&left, &right] {
        for ((net, x), vias) in columns.nets.iter().zip(&columns.x).zip(&columns.vias) {
            for y in vias {
                drawing.add_net(Layer::Metal1, Rect::centred(*x, *y, pad_length, pad_height), net);
                drawing.add_net(Layer::Via1, Rect::centred(*x, *y, tech::V1_A.value, tech::V1_A.value), net);
            }
            let (low, high) = (vias.iter().min().expect("a column has a via"), vias.iter().max().expect("a column has a via"));
            let length = tech::routing(Layer::Metal2).min_length(VIA_PAD).max(high - low + VIA_PAD);
            let centre = (low + high) / 2;
            let rect = Rect::new(x - VIA_PAD / 2, centre - length / 2, x - VIA_PAD / 2 + VIA_PAD, centre - length / 2 + length);
            drawing.add_net(Layer::Metal2, rect, net);
            pieces.push(Piece { net: net.clone(), layer: Layer::Metal2, rect });
        }
    }

    // WELL AND IMPLANT
    let rows_box = stack.rows.iter().map(|row| row.activ).reduce(|a, b| a.union(&b)).expect("rows");
    let gates_box = stack.rows.iter().map(|row| row.gate).reduce(|a, b| a.union(&b)).expect("rows");
    if cell.unit.kind == MosType::Pmos {
        drawing.add(Layer::PSd, gates_box.grow(tech::PSD_I.value).union(&rows_box.grow(tech::PSD_C.value)));
        let mut well = rows_box.grow(tech::NW_C.value);
        for tap in &stack.taps {
            well = well.union(&tap.grow(tech::NW_E.value));
        }
        drawing.add(Layer::NWell, well);
    }

    // PORT LABELS ON THE LEFT COLUMN OF EACH PORT'S NET
    for port in &cell.ports {
        let piece = pieces.iter().find(|piece| &piece.net == port).ok_or_else(|| format!("{name}: port {port} reaches no column"))?;
        let rect = piece.rect;
        drawing.labels.push(Label { layer: Layer::Metal2, text: port.clone(), x: (rect.x0 + rect.x1) / 2, y: (rect.y0 + rect.y1) / 2, pin: rect });
    }

    // SPAN
    let bbox = drawing.bbox().expect("a drawn stack");
    if bbox.width() > MAX_SPAN {
        return Err(format!(
            "{name}: the stack is {} um wide, rows of {} um with their columns, over the {} um under the slicer's capacitor; draw the fingers in more segments",
            bbox.width() as f64 / 1000.0,
            geometry.activ_length as f64 / 1000.0,
            MAX_SPAN as f64 / 1000.0
        ));
    }
    drawing.to_origin();
    Ok(drawing)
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
    use crate::{cells, tiler};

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

    // STACKS

    fn stack(name: &str, unit: Mos, pattern: &str, segments: usize) -> Cell {
        let mut cell = Cell::new(name, &["IN", "OUT", "VSS"], "VSS", unit);
        cell.device('A', Role::MirrorBranch, ["IN", "IN", "VSS"]);
        cell.device('B', Role::MirrorBranch, ["OUT", "IN", "VSS"]);
        cell.row(pattern);
        cell.stacked(segments)
    }

    fn routed(cell: &Cell) -> Result<Drawing, String> {
        route(cell, &tiler::tile(cell)?)
    }

    #[test]
    fn long_stacks_keep_their_pitch_span_and_centroid() {
        for name in ["mirror_long", "pair_long_pmos"] {
            let cell = cells::find(name).unwrap();
            let placed = place_stack(&cell, &tiler::tile(&cell).unwrap()).unwrap();

            // PITCH
            for pair in placed.rows.windows(2) {
                let pitch = pair[1].activ.y0 - pair[0].activ.y0;
                assert!(pitch <= 1200, "{name}: pitch {pitch}");
                assert_eq!(pitch, placed.geometry.pitch, "{name}");
            }

            // LONGEST ROW AND SPAN
            let longest = placed.rows.iter().map(|row| row.activ.width()).max().unwrap();
            assert!(longest <= MAX_SPAN, "{name}: row of {longest}");
            assert!(routed(&cell).unwrap().bbox().unwrap().width() <= MAX_SPAN, "{name}");

            // CENTROIDS OF THE GATES
            let centroid = |letter: char| {
                let gates: Vec<&Rect> = placed.rows.iter().filter(|row| row.letter == letter).map(|row| &row.gate).collect();
                let area: i64 = gates.iter().map(|gate| gate.width() * gate.height()).sum();
                let x: i64 = gates.iter().map(|gate| gate.width() * gate.height() * (gate.x0 + gate.x1) / 2).sum();
                let y: i64 = gates.iter().map(|gate| gate.width() * gate.height() * (gate.y0 + gate.y1) / 2).sum();
                (x / area, y / area)
            };
            let (a, b) = (centroid('A'), centroid('B'));
            assert!((a.0 - b.0).abs() <= tech::GRID && (a.1 - b.1).abs() <= tech::GRID, "{name}: A at {a:?}, B at {b:?}");
        }
    }

    #[test]
    fn unequal_stack_centroids_in_both_orders() {
        for pattern in ["DAABBD", "DBBAAD"] {
            let error = tiler::tile(&stack("uneven", Mos::nmos(0.3, 10.0), pattern, 1)).unwrap_err();
            assert!(error.contains("centroids of A and B are 2.00"), "{pattern}: {error}");
        }
    }

    #[test]
    fn row_longer_than_the_span_is_refused() {
        let error = routed(&stack("wide", Mos::nmos(0.3, 200.0), "DABBAD", 2)).unwrap_err();
        assert!(error.contains("wide: the stack is") && error.contains("over the 70 um under the slicer's capacitor"), "{error}");
        assert!(routed(&stack("narrow", Mos::nmos(0.3, 200.0), "DAABBBBAAD", 4)).is_ok());

        // Three columns on the left and one on the right make a stack 2.77 um wider than its segment.
        assert_eq!(routed(&stack("edge", Mos::nmos(0.3, 67.23), "DABBAD", 1)).unwrap().bbox().unwrap().width(), MAX_SPAN);
        let error = routed(&stack("edge", Mos::nmos(0.3, 67.235), "DABBAD", 1)).unwrap_err();
        assert!(error.contains("the stack is 70.005 um wide"), "{error}");
    }

    #[test]
    fn stack_beyond_the_tap_distance_is_refused() {
        // 18 rows stay within LU.b of the bottom strip, 22 to 38 need a strip above them too, and 42
        // leave their middle rows beyond both.
        let taps = |repeats: usize| {
            let cell = stack("tall", Mos::nmos(0.3, 10.0), &format!("D{}D", "ABBA".repeat(repeats)), 1);
            place_stack(&cell, &tiler::tile(&cell)?).map(|placed| placed.taps.len())
        };
        assert_eq!(taps(4), Ok(1));
        assert_eq!(taps(5), Ok(2));
        assert_eq!(taps(9), Ok(2));
        let error = taps(10).unwrap_err();
        assert!(error.contains("from its nearest tap strip, beyond LU.b (20 um)"), "{error}");
    }

    #[test]
    fn mirror_long_area_by_hand() {
        let built = crate::build(&cells::find("mirror_long").unwrap(), tech::KIT).unwrap();
        let bbox = built.drawing.bbox().unwrap();

        // WIDTH
        // A row is the 50 um segment and a contacted end each side, Cnt.f + Cnt.a + Cnt.c. Each side has
        // five Metal2 columns (the bulk, IN, OUT and two joints on the left; the bulk and four joints on the
        // right), the first 0.4 um from the row, then a pitch of V1.a + 2 V1.c1 + M2.b, ending half a pad out.
        let row = 50_000 + 2 * (110 + 160 + 70);
        let pad = 190 + 2 * 50;
        let side = 400 + 4 * (pad + 210) + pad / 2;
        let width = row + 2 * side;

        // HEIGHT
        // pSD.c1 under the 0.36 um substrate tie, pSD.c1 + pSD.j up to the first row, nine pitches of
        // Gat.c + W + Cnt.e + Cnt.a + Cnt.d + Gat.b, and the top row with its tab, W + Cnt.e + Cnt.a + Cnt.d.
        let pitch = 180 + 300 + 140 + 160 + 70 + 180;
        let height = 30 + 360 + (30 + 300) + 9 * pitch + (300 + 140 + 160 + 70);

        assert_eq!((width, height), (55_770, 10_660));
        assert!((bbox.width() - width).abs() <= tech::GRID, "drawn {} um wide", bbox.width());
        assert!((bbox.height() - height).abs() <= tech::GRID, "drawn {} um high", bbox.height());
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
