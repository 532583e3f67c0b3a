//! The GDS writer.

use chrono::DateTime;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geometry::{Drawing, Rect};
use crate::tech;

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

/// A library of one cell, in nanometre database units. The dates are the Unix epoch so
/// that the same description always gives the same bytes.
pub fn library(name: &str, drawing: &Drawing) -> GdsLibrary {
    let epoch = DateTime::from_timestamp(0, 0).expect("the epoch").naive_utc();
    let dates = GdsDateTimes { modified: epoch, accessed: epoch };
    let mut cell = GdsStruct::new(name);
    cell.dates = dates.clone();

    // SHAPES
    for shape in &drawing.shapes {
        cell.elems.push(boundary(tech::info(shape.layer).gds, &shape.rect));
    }

    // PINS AND LABELS
    for label in &drawing.labels {
        let info = tech::info(label.layer);
        let (pin, text) = (info.pin, info.text);
        let (pin, text) = (pin.expect("labels sit on metal"), text.expect("labels sit on metal"));
        cell.elems.push(boundary(pin, &label.pin));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text.0,
            texttype: text.1,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }

    let mut library = GdsLibrary::new("lassotile");
    library.dates = dates;
    library.units = GdsUnits::new(1.0 / tech::DBU_PER_UM as f64, 1e-9);
    library.structs.push(cell);
    library
}
