//! Layout shapes

/// Drawn layer of a shape
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Psd,
    Nwell,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
}

/// Routing metals from the bottom up
pub const METALS: [Layer; 6] =
    [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1];

impl Layer {
    /// Tell whether the layer is a routing metal
    pub fn is_metal(self) -> bool {
        METALS.contains(&self)
    }
}

/// Rectangle in integer nm, x0 <= x1 and y0 <= y1
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Make a rectangle from two corners in any order
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// Make a rectangle of a size around a centre
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Move by an offset
    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// Grow on every side
    pub fn grown(&self, by: i64) -> Rect {
        Rect { x0: self.x0 - by, y0: self.y0 - by, x1: self.x1 + by, y1: self.y1 + by }
    }

    /// Smallest rectangle holding both
    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    /// Lengthen along the longer side until the area reaches a minimum
    pub fn with_area(&self, area: i64, grid: i64) -> Rect {
        if self.area() >= area {
            return *self;
        }
        if self.width() >= self.height() {
            let length = snap_up(ceil_div(area, self.height()), 2 * grid);
            let grow = (length - self.width()) / 2;
            Rect { x0: self.x0 - grow, x1: self.x1 + grow, ..*self }
        } else {
            let length = snap_up(ceil_div(area, self.width()), 2 * grid);
            let grow = (length - self.height()) / 2;
            Rect { y0: self.y0 - grow, y1: self.y1 + grow, ..*self }
        }
    }
}

/// Round up to a multiple of step
pub fn snap_up(value: i64, step: i64) -> i64 {
    ceil_div(value, step) * step
}

/// Round down to a multiple of step
pub fn snap_down(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step
}

/// Divide and round up
pub fn ceil_div(value: i64, step: i64) -> i64 {
    -((-value).div_euclid(step))
}

/// Shape on one layer
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Port label on a metal: pin shape and text
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// Placement of a structure, without rotation
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub structure: String,
    pub x: i64,
    pub y: i64,
}

/// One GDS structure
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Structure {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub instances: Vec<Instance>,
    pub pins: Vec<Pin>,
}

impl Structure {
    pub fn new(name: &str) -> Structure {
        Structure { name: name.to_string(), ..Default::default() }
    }

    /// Add a rectangle on a layer
    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }
}

/// Structures of a cell, the top one last
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub structures: Vec<Structure>,
}

impl Library {
    /// The top structure
    pub fn top(&self) -> &Structure {
        self.structures.last().expect("library has a top structure")
    }

    /// Find a structure by name
    pub fn structure(&self, name: &str) -> Option<&Structure> {
        self.structures.iter().find(|structure| structure.name == name)
    }

    /// Shapes of the top structure with every instance flattened
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        self.flatten(self.top(), 0, 0, &mut shapes);
        shapes
    }

    fn flatten(&self, structure: &Structure, dx: i64, dy: i64, shapes: &mut Vec<Shape>) {
        for shape in &structure.shapes {
            shapes.push(Shape { layer: shape.layer, rect: shape.rect.shifted(dx, dy) });
        }
        for instance in &structure.instances {
            if let Some(child) = self.structure(&instance.structure) {
                self.flatten(child, dx + instance.x, dy + instance.y, shapes);
            }
        }
    }

    /// Bounding box of every flattened shape
    pub fn bounding_box(&self) -> Option<Rect> {
        self.flat_shapes().iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }
}
