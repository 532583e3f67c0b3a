//! SG13G2 layers and the design rules that the tiler and router draw to.

use std::fmt;

/// Database unit in nanometres. Every coordinate is an integer count of these.
pub const DBU_PER_UM: i64 = 1000;

/// Manufacturing grid in database units.
pub const GRID: i64 = 5;

// KITS

/// The one kit that lassotile draws for.
pub const KIT: &str = "ihp-sg13g2";

/// The technology of a named kit, or an error naming the kits that exist.
pub fn load(kit: &str) -> Result<Tech, String> {
    if kit == KIT {
        Ok(Tech { kit: KIT })
    } else {
        Err(format!("unknown kit '{kit}': lassotile draws for {KIT} only"))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Tech {
    pub kit: &'static str,
}

// LAYERS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    NBuLay,
    SalBlock,
    PolyRes,
    ExtBlock,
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

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Diffusion,
    Poly,
    Implant,
    Well,
    Marker,
    Metal,
    Cut,
}

/// One row of the layer table: name as in the kit's layer map, GDS numbers and kind.
#[derive(Clone, Copy, Debug)]
pub struct LayerInfo {
    pub layer: Layer,
    pub name: &'static str,
    pub gds: (i16, i16),
    pub pin: Option<(i16, i16)>,
    pub text: Option<(i16, i16)>,
    pub kind: Kind,
}

const fn row(
    layer: Layer,
    name: &'static str,
    number: i16,
    kind: Kind,
    pinned: bool,
) -> LayerInfo {
    LayerInfo {
        layer,
        name,
        gds: (number, 0),
        pin: if pinned { Some((number, 2)) } else { None },
        text: if pinned { Some((number, 25)) } else { None },
        kind,
    }
}

/// The one layer table. The router, the writers and the checker all read it.
pub const LAYERS: [LayerInfo; 22] = [
    row(Layer::Activ, "Activ", 1, Kind::Diffusion, false),
    row(Layer::GatPoly, "GatPoly", 5, Kind::Poly, false),
    row(Layer::Cont, "Cont", 6, Kind::Cut, false),
    row(Layer::PSd, "pSD", 14, Kind::Implant, false),
    row(Layer::NWell, "NWell", 31, Kind::Well, false),
    row(Layer::NBuLay, "nBuLay", 32, Kind::Well, false),
    row(Layer::SalBlock, "SalBlock", 28, Kind::Marker, false),
    row(Layer::PolyRes, "PolyRes", 128, Kind::Marker, false),
    row(Layer::ExtBlock, "EXTBlock", 111, Kind::Marker, false),
    row(Layer::Metal1, "Metal1", 8, Kind::Metal, true),
    row(Layer::Via1, "Via1", 19, Kind::Cut, false),
    row(Layer::Metal2, "Metal2", 10, Kind::Metal, true),
    row(Layer::Via2, "Via2", 29, Kind::Cut, false),
    row(Layer::Metal3, "Metal3", 30, Kind::Metal, true),
    row(Layer::Via3, "Via3", 49, Kind::Cut, false),
    row(Layer::Metal4, "Metal4", 50, Kind::Metal, true),
    row(Layer::Via4, "Via4", 66, Kind::Cut, false),
    row(Layer::Metal5, "Metal5", 67, Kind::Metal, true),
    row(Layer::Mim, "MIM", 36, Kind::Marker, false),
    row(Layer::Vmim, "Vmim", 129, Kind::Cut, false),
    row(Layer::TopVia1, "TopVia1", 125, Kind::Cut, false),
    row(Layer::TopMetal1, "TopMetal1", 126, Kind::Metal, true),
];

pub fn info(layer: Layer) -> &'static LayerInfo {
    LAYERS
        .iter()
        .find(|entry| entry.layer == layer)
        .expect("every layer has a row in LAYERS")
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(info(*self).name)
    }
}

// DESIGN RULES

/// A rule of the kit's layout rules document, by its name there, in database units.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
}

macro_rules! rules {
    ($($id:ident $name:literal $value:literal;)*) => {
        $(pub const $id: Rule = Rule { name: $name, value: $value };)*
        pub const RULES: &[Rule] = &[$($id),*];
    };
}

rules! {
    ACT_A "Act.a" 150;      // min Activ width
    ACT_B "Act.b" 210;      // min Activ space
    GAT_A "Gat.a" 130;      // min GatPoly width
    GAT_B "Gat.b" 180;      // min GatPoly space
    GAT_C "Gat.c" 180;      // min GatPoly extension over Activ
    GAT_D "Gat.d" 70;       // min GatPoly space to Activ
    PSD_A "pSD.a" 310;      // min pSD width
    PSD_C "pSD.c" 180;      // min pSD enclosure of P+Activ in NWell
    PSD_C1 "pSD.c1" 30;     // min pSD enclosure of P+Activ in PWell
    PSD_D "pSD.d" 180;      // min pSD space to unrelated N+Activ in PWell
    PSD_D1 "pSD.d1" 30;     // min pSD space to N+Activ in NWell
    PSD_I "pSD.i" 300;      // min pSD enclosure of PFET gate
    PSD_J "pSD.j" 300;      // min pSD space to NFET gate
    NW_C "NW.c" 310;        // min NWell enclosure of P+Activ
    NW_E "NW.e" 240;        // min NWell enclosure of N+Activ
    CNT_A "Cnt.a" 160;      // Cont width
    CNT_B "Cnt.b" 180;      // min Cont space
    CNT_C "Cnt.c" 70;       // min Activ enclosure of Cont
    CNT_D "Cnt.d" 70;       // min GatPoly enclosure of Cont
    CNT_E "Cnt.e" 140;      // min Cont on GatPoly space to Activ
    CNT_F "Cnt.f" 110;      // min Cont on Activ space to GatPoly
    M1_A "M1.a" 160;        // min Metal1 width
    M1_B "M1.b" 180;        // min Metal1 space
    M1_C1 "M1.c1" 50;       // min Metal1 endcap enclosure of Cont
    M1_D "M1.d" 90_000;     // min Metal1 area, in square database units
    V1_A "V1.a" 190;        // Via1 width
    V1_B "V1.b" 220;        // min Via1 space
    V1_C "V1.c" 10;         // min Metal1 enclosure of Via1
    V1_C1 "V1.c1" 50;       // min Metal1 endcap enclosure of Via1
    M2_A "M2.a" 200;        // min Metal2 width
    M2_B "M2.b" 210;        // min Metal2 space
    M2_C1 "M2.c1" 50;       // min Metal2 endcap enclosure of Via1
    M2_D "M2.d" 144_000;    // min Metal2 area, in square database units
    V2_A "V2.a" 190;        // Via2 width
    V2_C1 "V2.c1" 50;       // min Metal2 endcap enclosure of Via2
    M3_A "M3.a" 200;        // min Metal3 width
    M3_B "M3.b" 210;        // min Metal3 space
    M3_C1 "M3.c1" 50;       // min Metal3 endcap enclosure of Via2
    M3_D "M3.d" 144_000;    // min Metal3 area, in square database units
    TV1_A "TV1.a" 420;      // TopVia1 width
    TV1_C "TV1.c" 100;      // min Metal5 enclosure of TopVia1
    TV1_D "TV1.d" 420;      // min TopMetal1 enclosure of TopVia1
    TM1_A "TM1.a" 1640;     // min TopMetal1 width
    TM1_B "TM1.b" 1640;     // min TopMetal1 space
    LU_A "LU.a" 20000;      // max space from P+Activ in NWell to a well tie
    LU_B "LU.b" 20000;      // max space from N+Activ in PWell to a substrate tie
}

// ROUTING LAYERS

/// A metal that the router may use, with the cut that lands on it from below.
#[derive(Clone, Copy, Debug)]
pub struct RoutingLayer {
    pub metal: Layer,
    pub width: i64,
    pub space: i64,
    /// Smallest area of one shape, in square database units.
    pub area: i64,
    /// The direction the router runs this metal in, and so stretches its via pads.
    pub horizontal: bool,
    /// The cut from the metal below, its width and the enclosure both metals give it.
    pub cut_below: Option<Cut>,
}

#[derive(Clone, Copy, Debug)]
pub struct Cut {
    pub layer: Layer,
    pub below: Layer,
    pub width: i64,
    pub space: i64,
    pub enclosure_below: i64,
    pub enclosure_above: i64,
}

/// Metal1 to TopMetal1, bottom up. Metal4 and above are listed for the MIM plates and
/// are not used by the router yet.
pub const ROUTING: [RoutingLayer; 6] = [
    RoutingLayer { metal: Layer::Metal1, width: M1_A.value, space: M1_B.value, area: M1_D.value, horizontal: true, cut_below: None },
    RoutingLayer {
        metal: Layer::Metal2,
        width: M2_A.value,
        space: M2_B.value,
        area: M2_D.value,
        horizontal: true,
        cut_below: Some(Cut {
            layer: Layer::Via1,
            below: Layer::Metal1,
            width: V1_A.value,
            space: V1_B.value,
            enclosure_below: V1_C1.value,
            enclosure_above: M2_C1.value,
        }),
    },
    RoutingLayer {
        metal: Layer::Metal3,
        width: M3_A.value,
        space: M3_B.value,
        area: M3_D.value,
        horizontal: false,
        cut_below: Some(Cut {
            layer: Layer::Via2,
            below: Layer::Metal2,
            width: V2_A.value,
            space: 220,
            enclosure_below: V2_C1.value,
            enclosure_above: M3_C1.value,
        }),
    },
    RoutingLayer {
        metal: Layer::Metal4,
        width: 200,
        space: 210,
        area: 144_000,
        horizontal: true,
        cut_below: Some(Cut {
            layer: Layer::Via3,
            below: Layer::Metal3,
            width: 190,
            space: 220,
            enclosure_below: 50,
            enclosure_above: 50,
        }),
    },
    RoutingLayer {
        metal: Layer::Metal5,
        width: 200,
        space: 210,
        area: 144_000,
        horizontal: false,
        cut_below: Some(Cut {
            layer: Layer::Via4,
            below: Layer::Metal4,
            width: 190,
            space: 220,
            enclosure_below: 50,
            enclosure_above: 50,
        }),
    },
    RoutingLayer {
        metal: Layer::TopMetal1,
        width: TM1_A.value,
        space: TM1_B.value,
        area: 0,
        horizontal: true,
        cut_below: Some(Cut {
            layer: Layer::TopVia1,
            below: Layer::Metal5,
            width: TV1_A.value,
            space: 420,
            enclosure_below: TV1_C.value,
            enclosure_above: TV1_D.value,
        }),
    },
];

pub fn routing(metal: Layer) -> &'static RoutingLayer {
    ROUTING
        .iter()
        .find(|entry| entry.metal == metal)
        .expect("a routing layer")
}

impl RoutingLayer {
    /// Length of a shape of the given width that meets the minimum area, in whole steps of
    /// two grid units so that a shape centred on the grid keeps its edges on it.
    pub fn min_length(&self, width: i64) -> i64 {
        let length = ((self.area + width - 1) / width).max(width);
        (length + 2 * GRID - 1) / (2 * GRID) * 2 * GRID
    }
}

/// Snap up to the manufacturing grid.
pub fn snap_up(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Snap down to the manufacturing grid.
pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// Micrometres to database units, refusing a value off the grid.
pub fn from_um(value: f64) -> Result<i64, String> {
    let dbu = (value * DBU_PER_UM as f64).round() as i64;
    if ((dbu as f64) - value * DBU_PER_UM as f64).abs() > 1e-6 || dbu % GRID != 0 {
        return Err(format!("{value} um is not on the {GRID} nm grid"));
    }
    Ok(dbu)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_by_name() {
        assert!(load("ihp-sg13g2").is_ok());
        let error = load("nokit").unwrap_err();
        assert!(error.contains("nokit") && error.contains("ihp-sg13g2"), "{error}");
    }

    #[test]
    fn every_layer_has_one_row() {
        for (index, entry) in LAYERS.iter().enumerate() {
            assert_eq!(LAYERS.iter().filter(|other| other.layer == entry.layer).count(), 1);
            assert_eq!(LAYERS.iter().filter(|other| other.gds == entry.gds).count(), 1, "row {index}");
        }
    }

    #[test]
    fn rules_sit_on_the_grid() {
        for rule in RULES {
            assert_eq!(rule.value % GRID, 0, "{}", rule.name);
        }
    }

    #[test]
    fn micrometres_on_and_off_grid() {
        assert_eq!(from_um(1.0).unwrap(), 1000);
        assert_eq!(from_um(0.155).unwrap(), 155);
        assert!(from_um(0.1551).is_err());
        assert!(from_um(0.152).is_err());
    }
}
