use crate::geom::Nm;
use crate::layer::Layer;
use crate::rule;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

/// Drawn width, spacing to other nets, least area and preferred direction of a routing layer.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct MetalRule {
    pub layer: Layer,
    pub width: Nm,
    pub space: Nm,
    /// nm squared
    pub min_area: i64,
    pub preferred: Direction,
}

/// A cut between two routing layers, with the square landing pads drawn on each.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct CutRule {
    pub cut: Layer,
    pub below: Layer,
    pub above: Layer,
    pub size: Nm,
    pub space: Nm,
    pub pad_below: Nm,
    pub pad_above: Nm,
}

pub const METALS: [MetalRule; 3] = [
    MetalRule {
        layer: Layer::Li1,
        width: rule::LI_1,
        space: rule::LI_3,
        min_area: rule::LI_6,
        preferred: Direction::Vertical,
    },
    MetalRule {
        layer: Layer::Met1,
        width: rule::MET1_1,
        space: rule::MET1_2,
        min_area: rule::MET1_6,
        preferred: Direction::Horizontal,
    },
    MetalRule {
        layer: Layer::Met2,
        width: rule::MET2_1,
        space: rule::MET2_2,
        min_area: rule::MET2_6,
        preferred: Direction::Vertical,
    },
];

// Pads are square, with the larger of the two enclosures on every side, so a pad is legal
// whichever way its wire leaves it. Every pad but the li1 under an mcon meets its layer's least
// area alone, and the router grows that one to li.6.
pub const CUTS: [CutRule; 2] = [
    CutRule {
        cut: Layer::Mcon,
        below: Layer::Li1,
        above: Layer::Met1,
        size: rule::CT_1,
        space: rule::CT_2,
        pad_below: rule::CT_1,
        pad_above: Nm(rule::CT_1.0 + 2 * rule::MET1_5.0),
    },
    CutRule {
        cut: Layer::Via,
        below: Layer::Met1,
        above: Layer::Met2,
        size: rule::VIA_1A,
        space: rule::VIA_2,
        pad_below: Nm(rule::VIA_1A.0 + 2 * rule::VIA_5A.0),
        pad_above: Nm(rule::VIA_1A.0 + 2 * rule::MET2_5.0),
    },
];

pub fn metal(layer: Layer) -> Option<&'static MetalRule> {
    METALS.iter().find(|m| m.layer == layer)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pads_meet_least_area_but_li1_under_mcon() {
        let mut short = Vec::new();
        for cut in CUTS {
            for (layer, pad) in [(cut.below, cut.pad_below), (cut.above, cut.pad_above)] {
                let rule = metal(layer).unwrap();
                assert!(pad >= rule.width, "{layer} pad of {}", cut.cut);
                if pad.0 * pad.0 < rule.min_area {
                    short.push((cut.cut, layer));
                }
            }
        }
        assert_eq!(short, [(Layer::Mcon, Layer::Li1)]);
    }

    #[test]
    fn stack_is_ordered() {
        assert_eq!(CUTS[0].above, CUTS[1].below);
        assert_eq!(METALS.map(|m| m.layer), [Layer::Li1, Layer::Met1, Layer::Met2]);
    }
}
