//! Drawers for a MOS finger row, substrate and well taps, and via stacks.

use crate::cell::{Mos, MosType};
use crate::geometry::{Drawing, Rect};
use crate::tech::{self, Layer};
use crate::tiler::TiledRow;

// ROW DIMENSIONS

/// Contacted strip between two gates: Cnt.f, Cnt.a, Cnt.f.
pub const INNER_STRIP: i64 = 2 * tech::CNT_F.value + tech::CNT_A.value;

/// Contacted strip at a row end: Cnt.f, Cnt.a, Cnt.c.
pub const END_STRIP: i64 = tech::CNT_F.value + tech::CNT_A.value + tech::CNT_C.value;

/// Gap from the Activ edge to the top of the gate contacts. It keeps the gate's Metal1 pad
/// M1.b away from the strip Metal1, which ends M1.c1 below the first strip contact.
pub const GATE_CONTACT_GAP: i64 = tech::M1_B.value + 2 * tech::M1_C1.value - tech::CNT_C.value;

/// Square Metal1 pad of a Via1, and of Metal2 and Metal3 around Via1 and Via2.
pub const VIA_PAD: i64 = tech::V1_A.value + 2 * tech::V1_C1.value;

/// Height of a tap's Activ strip, and the Metal1 that covers its contacts.
pub const TAP_HEIGHT: i64 = 360;
pub const TAP_METAL: i64 = VIA_PAD;

/// Centre-to-centre distance of two gates.
pub fn pitch(length: i64) -> i64 {
    length + INNER_STRIP
}

/// Contacts of width Cnt.a at space Cnt.b that fit in a span with the given enclosure,
/// and the offset of the first one from the span's start, on the grid.
fn contacts(span: i64, enclosure: i64) -> (i64, i64) {
    let step = tech::CNT_A.value + tech::CNT_B.value;
    let count = ((span - 2 * enclosure + tech::CNT_B.value) / step).max(0);
    let used = count * step - tech::CNT_B.value;
    (count, enclosure + tech::snap_down((span - 2 * enclosure - used) / 2))
}

/// A terminal of a drawn row that the router extends to a trunk.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub x: i64,
    /// The end of the terminal's Metal1 that the router continues from.
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct DrawnRow {
    pub drawing: Drawing,
    pub activ: Rect,
    /// Strip terminals, their Metal1 ending at the top.
    pub strips: Vec<Terminal>,
    /// Gate terminals, their Metal1 pad ending at the bottom.
    pub gates: Vec<Terminal>,
    /// Lowest point of the gate heads' poly.
    pub poly_bottom: i64,
}

// MOS ROW

/// Draw a row of abutted fingers with its Activ spanning x from 0 and y from y0.
pub fn mos_row(row: &TiledRow, unit: &Mos, y0: i64) -> Result<DrawnRow, String> {
    let width = tech::from_um(unit.width)?;
    let length = tech::from_um(unit.length)?;
    let pitch = pitch(length);
    let fingers = row.fingers.len() as i64;
    let mut drawing = Drawing::default();

    // ACTIV
    let activ = Rect::new(0, y0, 2 * END_STRIP + fingers * length + (fingers - 1) * INNER_STRIP, y0 + width);
    drawing.add(Layer::Activ, activ);

    // STRIP CONTACTS AND METAL1
    let (count, first) = contacts(width, tech::CNT_C.value);
    if count == 0 {
        return Err(format!("W = {} um per finger leaves no room for a contact", unit.width));
    }
    let step = tech::CNT_A.value + tech::CNT_B.value;
    let mut strips = Vec::new();
    for (index, net) in row.strips.iter().enumerate() {
        let x = END_STRIP + index as i64 * pitch - tech::CNT_F.value - tech::CNT_A.value / 2;
        for contact in 0..count {
            let y = y0 + first + contact * step;
            drawing.add_net(Layer::Cont, Rect::new(x - tech::CNT_A.value / 2, y, x + tech::CNT_A.value / 2, y + tech::CNT_A.value), net);
        }
        let bottom = y0 + first - tech::M1_C1.value;
        let top = y0 + first + count * step - tech::CNT_B.value + tech::M1_C1.value;
        drawing.add_net(Layer::Metal1, Rect::new(x - tech::M1_A.value / 2, bottom, x + tech::M1_A.value / 2, top), net);
        strips.push(Terminal { net: net.clone(), x, y: top });
    }

    // GATES WITH CONTACTED HEADS BELOW THE ACTIV
    let head_width = length.max(tech::CNT_A.value + 2 * tech::CNT_D.value);
    let contact_top = y0 - GATE_CONTACT_GAP;
    let contact_bottom = contact_top - tech::CNT_A.value;
    let poly_bottom = contact_bottom - tech::CNT_D.value;
    let (gate_contacts, gate_first) = contacts(head_width, tech::CNT_D.value);
    let mut gates = Vec::new();
    for (index, finger) in row.fingers.iter().enumerate() {
        let left = END_STRIP + index as i64 * pitch;
        let centre = left + length / 2;
        drawing.add_net(Layer::GatPoly, Rect::new(left, contact_top, left + length, y0 + width + tech::GAT_C.value), &finger.gate);
        let head = Rect::new(centre - head_width / 2, poly_bottom, centre - head_width / 2 + head_width, contact_top + tech::CNT_D.value);
        drawing.add_net(Layer::GatPoly, head, &finger.gate);
        for contact in 0..gate_contacts {
            let x = head.x0 + gate_first + contact * step;
            drawing.add_net(Layer::Cont, Rect::new(x, contact_bottom, x + tech::CNT_A.value, contact_top), &finger.gate);
        }
        let span_left = head.x0 + gate_first - tech::M1_C1.value;
        let span_right = head.x0 + gate_first + gate_contacts * step - tech::CNT_B.value + tech::M1_C1.value;
        let pad = Rect::new(span_left, contact_bottom - tech::M1_C1.value, span_right, contact_top + tech::M1_C1.value);
        drawing.add_net(Layer::Metal1, pad, &finger.gate);
        gates.push(Terminal { net: finger.gate.clone(), x: centre, y: pad.y0 });
    }

    // IMPLANT AND WELL
    if unit.kind == MosType::Pmos {
        let gate_area = Rect::new(END_STRIP, y0, activ.x1 - END_STRIP, y0 + width);
        let implant = gate_area.grow(tech::PSD_I.value).union(&activ.grow(tech::PSD_C.value));
        let implant = implant.union(&Rect::new(implant.x0, poly_bottom - tech::PSD_C.value, implant.x1, implant.y1));
        drawing.add(Layer::PSd, implant);
        drawing.add(Layer::NWell, activ.grow(tech::NW_C.value).union(&implant));
    }
    Ok(DrawnRow { drawing, activ, strips, gates, poly_bottom })
}

// LONG ROW

/// The Metal1 around a Via1 on a line: V1.c at the sides, V1.c1 at the ends.
pub const LINE_VIA_PAD: (i64, i64) = (tech::V1_A.value + 2 * tech::V1_C1.value, tech::V1_A.value + 2 * tech::V1_C.value);

/// Sizes of a row of one long finger, with its gate contact on a poly tab above the Activ.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct LongRowGeometry {
    pub width: i64,
    pub length: i64,
    /// Activ length: the finger and a contacted strip at each end.
    pub activ_length: i64,
    /// Height of the strip lines' centre above the Activ's bottom.
    pub strip_y: i64,
    /// Height of the gate contact's bottom above the Activ's top.
    pub gate_gap: i64,
    /// Height of the gate line's centre above the Activ's bottom.
    pub gate_y: i64,
    /// Least centre-to-centre distance of two stacked rows.
    pub pitch: i64,
    /// Highest point of the tab's poly above the Activ's bottom.
    pub tab_top: i64,
    /// Lowest Metal1 of the row above the Activ's bottom, at a via of its strip lines.
    pub metal_bottom: i64,
    /// Highest Metal1 of the row above the Activ's bottom, at a via of its gate line.
    pub metal_top: i64,
}

impl LongRowGeometry {
    /// The row of one finger W by L, in database units.
    pub fn new(width: i64, length: i64) -> LongRowGeometry {
        let (count, first) = contacts(width, tech::CNT_C.value);
        let step = tech::CNT_A.value + tech::CNT_B.value;
        let strip_y = first + (count * step - tech::CNT_B.value) / 2;
        let strip_y = tech::snap_down(strip_y);
        let half_line = tech::CNT_A.value / 2;
        let half_via = LINE_VIA_PAD.1 / 2;

        // One contact has its strip line flush with it, several a vertical pad with endcaps.
        let pad_top = if count == 1 { first + tech::CNT_A.value } else { first + count * step - tech::CNT_B.value + tech::M1_C1.value };
        let pad_bottom = if count == 1 { first } else { first - tech::M1_C1.value };
        let strip_metal_top = pad_top.max(strip_y + half_via);
        let metal_bottom = pad_bottom.min(strip_y - half_via);

        // GATE CONTACT ON THE TAB
        let gate_gap = tech::CNT_E.value.max(strip_metal_top + tech::M1_B.value - width);
        let gate_y = width + gate_gap + half_line;
        let tab_top = width + gate_gap + tech::CNT_A.value + tech::CNT_D.value;
        let metal_top = gate_y + half_via;

        // PITCH
        // Poly: the tab, Gat.b and the next row's Gat.c. Metal1: the gate via, M1.b and the next row's strip via.
        let poly_pitch = tab_top + tech::GAT_B.value + tech::GAT_C.value;
        let metal_pitch = metal_top + tech::M1_B.value - metal_bottom;
        LongRowGeometry {
            width,
            length,
            activ_length: 2 * END_STRIP + length,
            strip_y,
            gate_gap,
            gate_y,
            pitch: poly_pitch.max(metal_pitch).max(width + tech::ACT_B.value),
            tab_top,
            metal_bottom,
            metal_top,
        }
    }
}

/// A drawn long row: the strips' contacted ends with their Metal1 pads, and the gate contact on
/// a poly tab at the finger's left end with its Metal1 pad.
#[derive(Clone, Debug)]
pub struct LongRow {
    pub drawing: Drawing,
    pub activ: Rect,
    /// Poly over the Activ.
    pub gate: Rect,
    pub left_pad: Rect,
    pub right_pad: Rect,
    pub gate_pad: Rect,
}

/// Draw a row of one long finger with its Activ spanning x from 0 and y from y0.
pub fn long_row(geometry: &LongRowGeometry, y0: i64, left: &str, gate: &str, right: &str) -> LongRow {
    let LongRowGeometry { width, length, activ_length, gate_gap, .. } = *geometry;
    let mut drawing = Drawing::default();

    // ACTIV AND GATE
    let activ = Rect::new(0, y0, activ_length, y0 + width);
    drawing.add(Layer::Activ, activ);
    let channel = Rect::new(END_STRIP, y0, END_STRIP + length, y0 + width);
    drawing.add_net(Layer::GatPoly, Rect::new(channel.x0, y0 - tech::GAT_C.value, channel.x1, y0 + width + tech::GAT_C.value), gate);
    let tab_width = tech::CNT_A.value + 2 * tech::CNT_D.value;
    drawing.add_net(Layer::GatPoly, Rect::new(channel.x0, y0 + width, channel.x0 + tab_width, y0 + geometry.tab_top), gate);

    // GATE CONTACT AND PAD
    let contact = Rect::new(
        channel.x0 + tech::CNT_D.value,
        y0 + width + gate_gap,
        channel.x0 + tech::CNT_D.value + tech::CNT_A.value,
        y0 + width + gate_gap + tech::CNT_A.value,
    );
    drawing.add_net(Layer::Cont, contact, gate);
    let gate_pad = Rect::new(contact.x0 - tech::M1_C1.value, contact.y0, contact.x1 + tech::M1_C1.value, contact.y1);
    drawing.add_net(Layer::Metal1, gate_pad, gate);

    // STRIP CONTACTS AND PADS
    let (count, first) = contacts(width, tech::CNT_C.value);
    let step = tech::CNT_A.value + tech::CNT_B.value;
    let mut pads = Vec::with_capacity(2);
    for (x0, net) in [(tech::CNT_C.value, left), (activ_length - tech::CNT_C.value - tech::CNT_A.value, right)] {
        for index in 0..count {
            let y = y0 + first + index * step;
            drawing.add_net(Layer::Cont, Rect::new(x0, y, x0 + tech::CNT_A.value, y + tech::CNT_A.value), net);
        }
        let top = y0 + first + count * step - tech::CNT_B.value;
        let pad = if count == 1 {
            Rect::new(x0 - tech::M1_C1.value, y0 + first, x0 + tech::CNT_A.value + tech::M1_C1.value, top)
        } else {
            Rect::new(x0, y0 + first - tech::M1_C1.value, x0 + tech::CNT_A.value, top + tech::M1_C1.value)
        };
        drawing.add_net(Layer::Metal1, pad, net);
        pads.push(pad);
    }
    LongRow { drawing, activ, gate: channel, left_pad: pads[0], right_pad: pads[1], gate_pad }
}

// TAPS

/// A tap strip from x0 to x1 with its Activ bottom at y0: a substrate tie (p+ in the
/// substrate) beside nmos, a well tie (n+ in the NWell) beside pmos. Returns the drawing
/// and the Metal1 that carries the bulk net.
pub fn tap(kind: MosType, x0: i64, x1: i64, y0: i64, net: &str) -> (Drawing, Rect) {
    let mut drawing = Drawing::default();
    let activ = Rect::new(x0, y0, x1, y0 + TAP_HEIGHT);
    drawing.add_net(Layer::Activ, activ, net);

    let (count, first) = contacts(x1 - x0, tech::CNT_C.value);
    let step = tech::CNT_A.value + tech::CNT_B.value;
    let y = y0 + (TAP_HEIGHT - tech::CNT_A.value) / 2;
    for contact in 0..count {
        let x = x0 + first + contact * step;
        drawing.add_net(Layer::Cont, Rect::new(x, y, x + tech::CNT_A.value, y + tech::CNT_A.value), net);
    }
    let metal = Rect::new(
        x0 + first - tech::M1_C1.value,
        y0 + (TAP_HEIGHT - TAP_METAL) / 2,
        x0 + first + count * step - tech::CNT_B.value + tech::M1_C1.value,
        y0 + (TAP_HEIGHT + TAP_METAL) / 2,
    );
    drawing.add_net(Layer::Metal1, metal, net);

    match kind {
        MosType::Nmos => drawing.add(Layer::PSd, activ.grow(tech::PSD_C1.value)),
        MosType::Pmos => drawing.add(Layer::NWell, activ.grow(tech::NW_E.value)),
    }
    (drawing, metal)
}

// VIA STACKS

/// Cuts and square pads from one metal up to another, centred on a point.
pub fn via_stack(from: Layer, to: Layer, x: i64, y: i64, net: &str) -> Drawing {
    let mut drawing = Drawing::default();
    let mut climbing = false;
    for layer in tech::ROUTING.iter() {
        if layer.metal == from {
            climbing = true;
        }
        if !climbing {
            continue;
        }
        if layer.metal != from {
            let cut = layer.cut_below.expect("every routing layer above Metal1 has a cut");
            let pad = cut.width + 2 * cut.enclosure_below.max(cut.enclosure_above);
            drawing.add_net(cut.layer, Rect::centred(x, y, cut.width, cut.width), net);
            for metal in [tech::routing(cut.below), layer] {
                let width = pad.max(metal.width);
                let length = metal.min_length(width);
                let rect = if metal.horizontal {
                    Rect::centred(x, y, length, width)
                } else {
                    Rect::centred(x, y, width, length)
                };
                drawing.add_net(metal.metal, rect, net);
            }
        }
        if layer.metal == to {
            break;
        }
    }
    drawing
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Cell, Role};
    use crate::tiler;

    fn row(unit: Mos) -> (TiledRow, Mos) {
        let mut cell = Cell::new("pair", &["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"], "VSS", unit);
        cell.device('A', Role::PairSide, ["OUTP", "INP", "TAIL"]);
        cell.device('B', Role::PairSide, ["OUTN", "INN", "TAIL"]);
        cell.row("DABBAD");
        (tiler::tile(&cell).unwrap().remove(0), unit)
    }

    #[test]
    fn strips_and_gates_alternate_on_the_pitch() {
        let (tiled, unit) = row(Mos::nmos(2.0, 1.0));
        let drawn = mos_row(&tiled, &unit, 0).unwrap();
        assert_eq!(drawn.gates.len(), 6);
        assert_eq!(drawn.strips.len(), 7);
        for pair in drawn.gates.windows(2) {
            assert_eq!(pair[1].x - pair[0].x, 1380);
        }
        for (strip, gate) in drawn.strips.iter().zip(&drawn.gates) {
            assert_eq!(gate.x - strip.x, 690, "strip at {} gate at {}", strip.x, gate.x);
        }
        assert_eq!(drawn.activ.width(), 2 * 340 + 6 * 1000 + 5 * 380);
    }

    #[test]
    fn contacts_keep_their_enclosures() {
        let (tiled, unit) = row(Mos::nmos(2.0, 1.0));
        let drawn = mos_row(&tiled, &unit, 0).unwrap();
        for contact in drawn.drawing.on(Layer::Cont) {
            let inside_activ = contact.rect.intersection(&drawn.activ).is_some();
            if inside_activ {
                assert!(contact.rect.y0 >= drawn.activ.y0 + 70 && contact.rect.y1 <= drawn.activ.y1 - 70);
            } else {
                assert!(contact.rect.y1 <= drawn.activ.y0 - tech::CNT_E.value);
            }
        }
    }

    #[test]
    fn pmos_row_sits_in_a_well_with_implant() {
        let (tiled, unit) = row(Mos::pmos(2.0, 1.0));
        let drawn = mos_row(&tiled, &unit, 0).unwrap();
        let well = drawn.drawing.on(Layer::NWell).next().expect("a well").rect;
        let implant = drawn.drawing.on(Layer::PSd).next().expect("pSD").rect;
        assert!(well.x0 <= drawn.activ.x0 - 310 && well.y1 >= drawn.activ.y1 + 310);
        assert!(implant.x0 <= drawn.activ.x0 - 180 && implant.y0 <= drawn.poly_bottom);
        let (nmos, unit) = row(Mos::nmos(2.0, 1.0));
        let drawn = mos_row(&nmos, &unit, 0).unwrap();
        assert!(drawn.drawing.on(Layer::NWell).next().is_none());
        assert!(drawn.drawing.on(Layer::PSd).next().is_none());
    }

    #[test]
    fn taps_by_device_type() {
        let (substrate, metal) = tap(MosType::Nmos, 0, 5000, 0, "VSS");
        assert!(substrate.on(Layer::PSd).next().is_some());
        assert!(metal.height() >= VIA_PAD);
        let (well, _) = tap(MosType::Pmos, 0, 5000, 0, "VDD");
        assert!(well.on(Layer::NWell).next().is_some());
        assert!(well.on(Layer::PSd).next().is_none());
    }

    #[test]
    fn via_stack_from_metal1_to_metal3() {
        let stack = via_stack(Layer::Metal1, Layer::Metal3, 0, 0, "N");
        let layers: Vec<Layer> = stack.shapes.iter().map(|shape| shape.layer).collect();
        for layer in [Layer::Via1, Layer::Via2, Layer::Metal1, Layer::Metal2, Layer::Metal3] {
            assert!(layers.contains(&layer), "{layer}");
        }
        assert!(!layers.contains(&Layer::Via3));
    }
}
