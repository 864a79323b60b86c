use std::fmt;

/// The kit's drawing layers that Envat cells use, by the kit's names.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Pwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Lvtn,
    Hvtp,
    AreaidSc,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 18] = [
        Layer::Nwell,
        Layer::Pwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Hvtp,
        Layer::AreaidSc,
        Layer::PrBoundary,
    ];

    /// The kit's name, as in its technology LEF where the layer has one.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon1",
            Layer::Npc => "npc",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Lvtn => "lvtn",
            Layer::Hvtp => "hvtp",
            Layer::AreaidSc => "areaid.sc",
            Layer::PrBoundary => "prBoundary",
        }
    }

    /// GDS layer and datatype of the drawing purpose.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Pwell => (64, 44),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Hvtp => (78, 44),
            Layer::AreaidSc => (81, 4),
            Layer::PrBoundary => (235, 4),
        }
    }

    /// GDS pair of the pin purpose, for the layers that carry ports.
    pub fn gds_pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell => Some((64, 16)),
            Layer::Pwell => Some((122, 16)),
            Layer::Li1 => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            _ => None,
        }
    }

    /// GDS pair of the label purpose. The pwell label shares layer 64 with nwell, as in the kit.
    pub fn gds_label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell => Some((64, 5)),
            Layer::Pwell => Some((64, 59)),
            Layer::Li1 => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            _ => None,
        }
    }

    /// True for the routing metals li1, met1 and met2.
    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Li1 | Layer::Met1 | Layer::Met2)
    }

    /// True for the cuts between the routing metals, which the kit's technology LEF also names.
    pub fn is_cut(self) -> bool {
        matches!(self, Layer::Mcon | Layer::Via)
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashSet;

    #[test]
    fn gds_pairs_are_distinct() {
        let mut seen = HashSet::new();
        for layer in Layer::ALL {
            assert!(seen.insert(layer.gds()), "{layer} repeats a GDS pair");
        }
        for layer in Layer::ALL {
            if let Some(pin) = layer.gds_pin() {
                assert!(seen.insert(pin), "{layer} pin repeats a GDS pair");
            }
            if let Some(label) = layer.gds_label() {
                assert!(seen.insert(label), "{layer} label repeats a GDS pair");
            }
        }
    }

    #[test]
    fn kit_pairs_of_the_routing_layers() {
        assert_eq!(Layer::Li1.gds(), (67, 20));
        assert_eq!(Layer::Mcon.gds(), (67, 44));
        assert_eq!(Layer::Met1.gds(), (68, 20));
        assert_eq!(Layer::Via.gds(), (68, 44));
        assert_eq!(Layer::Met2.gds(), (69, 20));
    }
}
