//! The LEF writer: size, pins on their labelled metal, and every other metal as obstruction.

use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::geometry::{Drawing, Rect};
use crate::tech::{self, Kind};

fn micrometres(dbu: i64) -> Decimal {
    Decimal::new(dbu, 3)
}

fn rectangle(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micrometres(rect.x0), micrometres(rect.y0)),
        LefPoint::new(micrometres(rect.x1), micrometres(rect.y1)),
    ))
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

/// The abstract of one cell whose drawing starts at the origin. The bulk port is a ground
/// pin for nmos and a power pin for pmos.
pub fn library(name: &str, drawing: &Drawing, bulk: &str, bulk_use: LefPinUse) -> Result<LefLibrary, String> {
    let bbox = drawing.bbox().ok_or_else(|| format!("{name}: nothing drawn"))?;
    let mut abstract_ = LefMacro::new(name);
    abstract_.class = Some(LefMacroClass::Block { tp: None });
    abstract_.origin = Some(LefPoint::new(micrometres(0), micrometres(0)));
    abstract_.size = Some((micrometres(bbox.width()), micrometres(bbox.height())));

    // PINS
    for label in &drawing.labels {
        let mut pin = LefPin::default();
        pin.name = label.text.clone();
        pin.direction = Some(LefPinDirection::Inout);
        pin.use_ = Some(if label.text == bulk { bulk_use.clone() } else { LefPinUse::Signal });
        let mut layer = LefLayerGeometries::default();
        layer.layer_name = tech::info(label.layer).name.to_string();
        layer.geometries.push(rectangle(&label.pin));
        let mut port = LefPort::default();
        port.layers.push(layer);
        pin.ports.push(port);
        abstract_.pins.push(pin);
    }

    // OBSTRUCTIONS
    for info in tech::LAYERS.iter().filter(|info| info.kind == Kind::Metal) {
        let pins: Vec<&Rect> = drawing.labels.iter().filter(|label| label.layer == info.layer).map(|label| &label.pin).collect();
        let mut layer = LefLayerGeometries::default();
        layer.layer_name = info.name.to_string();
        for shape in drawing.on(info.layer) {
            if !pins.iter().any(|pin| contains(pin, &shape.rect)) {
                layer.geometries.push(rectangle(&shape.rect));
            }
        }
        if !layer.geometries.is_empty() {
            abstract_.obs.push(layer);
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.macros.push(abstract_);
    Ok(library)
}
