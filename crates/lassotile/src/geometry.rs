//! Rectangles, labels and per-layer shape sets in database units.

use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let rect = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (rect.x0 < rect.x1 && rect.y0 < rect.y1).then_some(rect)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// The net the shape belongs to, where the drawer knows it.
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
    /// The metal shape that carries the port, for the pin layer and the LEF.
    pub pin: Rect,
}

/// Everything drawn in one cell.
#[derive(Clone, Debug, Default)]
pub struct Drawing {
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Drawing {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn extend(&mut self, other: Drawing) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |shape| shape.layer == layer)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
            label.pin = label.pin.translate(dx, dy);
        }
    }

    /// Move the drawing so that its bounding box starts at the origin.
    pub fn to_origin(&mut self) {
        if let Some(bbox) = self.bbox() {
            self.translate(-bbox.x0, -bbox.y0);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangles() {
        let a = Rect::new(10, 20, 0, 0);
        assert_eq!((a.x0, a.y0, a.x1, a.y1), (0, 0, 10, 20));
        assert_eq!(Rect::centred(100, 100, 60, 30), Rect::new(70, 85, 130, 115));
        assert_eq!(a.intersection(&Rect::new(5, 5, 30, 30)), Some(Rect::new(5, 5, 10, 20)));
        assert_eq!(a.intersection(&Rect::new(10, 0, 30, 30)), None);
    }

    #[test]
    fn drawing_moves_to_origin() {
        let mut drawing = Drawing::default();
        drawing.add(Layer::Metal1, Rect::new(-100, -50, 0, 0));
        drawing.add(Layer::Metal2, Rect::new(0, 0, 200, 300));
        drawing.to_origin();
        assert_eq!(drawing.bbox(), Some(Rect::new(0, 0, 300, 350)));
    }
}
