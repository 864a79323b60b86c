use layout::symbolic::DIFF_END;
use tech::{rule, Device, Nm};

pub const SITE: &str = "envat_dbl";
pub const SITE_WIDTH: Nm = Nm(460);
pub const HEIGHT: Nm = Nm(5440);
pub const MIDDLE: Nm = Nm(2720);

pub const RAIL_MET1_HALF: Nm = Nm(240);
pub const RAIL_LI1_HALF: Nm = Nm(85);

pub const NWELL_BOTTOM: Nm = Nm(1305);
pub const NWELL_PAST_SIDE: Nm = Nm(190);
pub const NSDM_BOTTOM: Nm = Nm(-190);
pub const NSDM_TOP: Nm = Nm(1015);
pub const PSDM_BOTTOM: Nm = Nm(1355);
pub const HVTP_BOTTOM: Nm = Nm(1250);

/// lvtn keeps this far inside the outer VGND edges, so stacked LVt cells clear lvtn.2 at any offset.
pub const LVTN_EDGE_INSET: Nm = Nm(190);
/// lvtn keeps this far inside the cell sides.
pub const LVTN_SIDE_INSET: Nm = Nm(380);

// lower half row; the upper half mirrors these about MIDDLE
pub const PULLDOWN_TOP: Nm = Nm(885);
pub const POLY_BAR_BOTTOM: Nm = Nm(995);
pub const POLY_BAR_TOP: Nm = Nm(1325);
pub const POLY_CONTACT_Y: Nm = Nm(1160);
/// Lowest edge of a pull-up, in the band or in a half-row strip.
pub const PULLUP_BOTTOM: Nm = Nm(1485);

// half-row pull-up strips, drawn by the tie and kept as the repeaters' comparison
pub const PULLUP_TOP_SAME: Nm = Nm(2485);
pub const PULLUP_TOP_FACING_OTHER: Nm = Nm(2350);

/// x of the first contact of every strip, and the least room from the last diffusion to the side.
pub const FIRST_CONTACT_X: Nm = Nm(460);
pub const SIDE_MARGIN: Nm = Nm(315);

/// x of envat_tap's licon column, from its left side.
pub const TAP_CENTRE: Nm = Nm(230);

/// Widest cell, in sites. Cells hold no tap, so every diffusion must lie within LU.2 of a tap's
/// licons beside the cell, and the middle of a cell tapped from both sides is farthest.
pub const MOST_SITES: i64 = (rule::LU_2.0 - TAP_CENTRE.0) * 2 / SITE_WIDTH.0;

/// Most gates at `pitch` that a strip of the widest cell holds: the first contact, the gates, and
/// the last contact's diffusion end and side margin.
pub fn most_gates(pitch: Nm) -> usize {
    ((SITE_WIDTH.0 * MOST_SITES - FIRST_CONTACT_X.0 - DIFF_END.0 - SIDE_MARGIN.0) / pitch.0) as usize
}
/// Least distance from a low-Vt gate to a cell side.
pub const LVT_GATE_TO_SIDE: Nm = Nm(LVTN_SIDE_INSET.0 + rule::LVTN_4B.0);

/// Lowest bottom edge of a pull-down strip of this device.
pub fn pulldown_floor(device: Device) -> Nm {
    if device.is_low_vt() {
        LVTN_EDGE_INSET + rule::LVTN_4B
    } else {
        // poly end cap and half of poly.2 to the mirrored cell across the rail
        rule::POLY_8 + rule::POLY_2 / 2
    }
}

/// Lowest edge of a pull-up over a pull-down of `pulldown`, in the band or in a half-row strip.
pub fn pullup_floor(pulldown: Device, pullup: Device) -> Nm {
    if pulldown.is_low_vt() && pullup == Device::Pfet01v8Hvt {
        PULLDOWN_TOP + rule::LVT_GATE_TO_HVT_GATE
    } else {
        PULLUP_BOTTOM
    }
}

/// The widest band gate over pull-downs of `pulldown`: the band reaches from the lower poly bar's
/// side of the floor to its mirror.
pub fn band_room(pulldown: Device, pullup: Device) -> Nm {
    upper(pullup_floor(pulldown, pullup)) - pullup_floor(pulldown, pullup)
}

/// Height of a half-row pull-up strip over a pull-down of `pulldown`, whose top faces a pull-up of
/// the same flavour across VPWR or, where `facing_other`, one of another flavour.
pub fn strip_room(pulldown: Device, pullup: Device, facing_other: bool) -> Nm {
    let top = if facing_other { PULLUP_TOP_FACING_OTHER } else { PULLUP_TOP_SAME };
    top - pullup_floor(pulldown, pullup)
}

/// Sites of a cell whose widest strip holds `gates` gates at each pitch, with `gaps` more between
/// flavours: a first contact in from each side, and the pitches between.
pub fn sites_for(gates: &[(Nm, usize)], gaps: Nm) -> i64 {
    let inner: Nm = gates.iter().fold(gaps, |sum, &(pitch, count)| sum + pitch * count as i64);
    let width = FIRST_CONTACT_X * 2 + inner;
    (width.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0
}

/// Mirrors a lower-half y into the upper half.
pub fn upper(y: Nm) -> Nm {
    HEIGHT - y
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn floors_of_each_flavour() {
        assert_eq!(pulldown_floor(Device::Nfet01v8Lvt), Nm(370));
        assert_eq!(pulldown_floor(Device::Nfet01v8), Nm(235));
        assert_eq!(pullup_floor(Device::Nfet01v8Lvt, Device::Pfet01v8Hvt), Nm(1625));
        assert_eq!(pullup_floor(Device::Nfet01v8, Device::Pfet01v8Lvt), Nm(1485));
        assert_eq!(strip_room(Device::Nfet01v8Lvt, Device::Pfet01v8Hvt, false), Nm(860));
        assert_eq!(strip_room(Device::Nfet01v8, Device::Pfet01v8Hvt, true), Nm(865));
    }

    // 2.47 um from 1.485 to 3.955 um, and 2.19 um where nfet_01v8_lvt pull-downs face
    // pfet_01v8_hvt gates 0.74 um away
    #[test]
    fn band_heights() {
        assert_eq!(band_room(Device::Nfet01v8, Device::Pfet01v8Hvt), Nm(2470));
        assert_eq!(band_room(Device::Nfet01v8Lvt, Device::Pfet01v8Lvt), Nm(2470));
        assert_eq!(band_room(Device::Nfet01v8Lvt, Device::Pfet01v8Hvt), Nm(2190));
    }

    // 0.46 + 10 x 0.46 + 0.46 = 5.52 um, and 0.46 + 6 x 0.69 + 0.46 = 5.06 um
    #[test]
    fn widths_round_up_to_sites() {
        assert_eq!(sites_for(&[(Nm(460), 10)], Nm::ZERO), 12);
        assert_eq!(sites_for(&[(Nm(690), 6)], Nm::ZERO), 11);
        assert_eq!(sites_for(&[(Nm(690), 6)], Nm(5)), 12);
    }

    #[test]
    fn gap_holds_the_poly_contacts() {
        let licon_lo = POLY_CONTACT_Y - rule::LICON_1 / 2;
        let licon_hi = POLY_CONTACT_Y + rule::LICON_1 / 2;
        assert!(licon_lo - PULLDOWN_TOP >= rule::LICON_14);
        assert!(PULLUP_BOTTOM - licon_hi >= rule::POLY_LICON_TO_PDIFF);
        assert!(POLY_BAR_BOTTOM - PULLDOWN_TOP >= rule::POLY_4);
        assert!(PULLUP_BOTTOM - POLY_BAR_TOP >= rule::POLY_4);
        assert!(licon_lo - POLY_BAR_BOTTOM >= rule::LICON_8A);
        assert!(NWELL_BOTTOM - PULLDOWN_TOP >= rule::DIFFTAP_9);
        assert!(PULLUP_BOTTOM - NWELL_BOTTOM >= rule::DIFFTAP_8);
    }

    #[test]
    fn facing_pullups_keep_their_rules() {
        let same = (MIDDLE - PULLUP_TOP_SAME - rule::POLY_8) * 2;
        assert!(same >= rule::POLY_2);
        assert!((MIDDLE - PULLUP_TOP_FACING_OTHER) * 2 >= rule::LVT_GATE_TO_HVT_GATE);
    }

    // 2 x (15 - 0.23) = 29.54 um holds 64 sites, and 62 gates at 0.46 um between 0.46 um at each end
    #[test]
    fn widest_cell_from_the_tap_reach() {
        assert_eq!(MOST_SITES, 64);
        assert_eq!(most_gates(Nm(460)), 62);
        assert_eq!(most_gates(Nm(690)), 41);
    }

    // the routed flow measures every double row against the same reach
    #[test]
    fn routed_flow_takes_the_same_tap_reach() {
        let flow = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../flow/routed/flow.tcl");
        let text = std::fs::read_to_string(&flow).unwrap();
        let reach: Vec<&str> = text
            .lines()
            .filter_map(|line| line.trim().strip_prefix("set tap_reach "))
            .collect();
        assert_eq!(reach.len(), 1, "{}: tap_reach set {} times", flow.display(), reach.len());
        let um: f64 = reach[0].trim().parse().unwrap_or_else(|_| panic!("tap_reach {:?} is not a number", reach[0]));
        assert_eq!(Nm::from_um(um), rule::LU_2, "flow.tcl sets tap_reach {um}, LU.2 is {} um", rule::LU_2);
    }

    #[test]
    fn stacked_lvtn_clears_lvtn_2() {
        assert!(LVTN_EDGE_INSET * 2 >= rule::LVTN_2);
        assert!(LVTN_SIDE_INSET * 2 >= rule::LVTN_2);
    }
}
