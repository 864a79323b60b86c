use crate::geom::Nm;

// diffusion and tap
/// nwell enclosure of p-diffusion
pub const DIFFTAP_8: Nm = Nm(180);
/// n-diffusion spacing to nwell
pub const DIFFTAP_9: Nm = Nm(340);

// latch-up
/// most distance from diffusion to the centre of a tap contact of its well or substrate (LU.2, LU.3)
pub const LU_2: Nm = Nm(15_000);

// poly
pub const POLY_1A: Nm = Nm(150);
/// Least gate length of pfet_01v8_lvt.
pub const POLY_1B: Nm = Nm(350);
pub const POLY_2: Nm = Nm(210);
/// poly spacing to diffusion
pub const POLY_4: Nm = Nm(75);
/// poly end cap past diffusion
pub const POLY_8: Nm = Nm(130);

// licon
pub const LICON_1: Nm = Nm(170);
pub const LICON_2: Nm = Nm(170);
/// diffusion enclosure of licon
pub const LICON_5A: Nm = Nm(40);
/// diffusion enclosure of licon in one direction
pub const LICON_5C: Nm = Nm(60);
/// tap enclosure of licon in one direction
pub const LICON_7: Nm = Nm(120);
/// poly enclosure of licon
pub const LICON_8: Nm = Nm(50);
/// poly enclosure of licon in one direction
pub const LICON_8A: Nm = Nm(80);
/// poly licon spacing to psdm
pub const LICON_9: Nm = Nm(110);
/// diffusion licon spacing to gate
pub const LICON_11: Nm = Nm(55);
/// poly licon spacing to diffusion
pub const LICON_14: Nm = Nm(190);
/// npc enclosure of poly licon
pub const LICON_15: Nm = Nm(100);

// npc
pub const NPC_2: Nm = Nm(270);

// select implants
/// psdm enclosure of diffusion
pub const PSDM_5A: Nm = Nm(125);

// threshold implants
pub const LVTN_2: Nm = Nm(380);
/// lvtn spacing to a gate
pub const LVTN_3A: Nm = Nm(180);
/// lvtn spacing to source and drain, across a diffusion
pub const LVTN_3B: Nm = Nm(235);
/// lvtn enclosure of a gate
pub const LVTN_4B: Nm = Nm(180);
/// lvtn spacing to hvtp
pub const LVTN_9: Nm = Nm(380);
pub const HVTP_2: Nm = Nm(380);
/// hvtp enclosure of a pfet gate
pub const HVTP_3: Nm = Nm(180);

// local interconnect
pub const LI_1: Nm = Nm(170);
pub const LI_3: Nm = Nm(170);
/// li1 enclosure of licon on two opposite sides
pub const LI_5: Nm = Nm(80);
/// least area, nm squared
pub const LI_6: i64 = 56_100;

// mcon and met1
pub const CT_1: Nm = Nm(170);
pub const CT_2: Nm = Nm(190);
pub const MET1_1: Nm = Nm(140);
pub const MET1_2: Nm = Nm(140);
/// met1 enclosure of mcon on two opposite sides
pub const MET1_5: Nm = Nm(60);
pub const MET1_6: i64 = 83_000;

// via and met2
pub const VIA_1A: Nm = Nm(150);
pub const VIA_2: Nm = Nm(170);
/// met1 enclosure of via on two opposite sides
pub const VIA_5A: Nm = Nm(85);
pub const MET2_1: Nm = Nm(140);
pub const MET2_2: Nm = Nm(140);
pub const MET2_5: Nm = Nm(85);
pub const MET2_6: i64 = 67_600;

/// Least width accepted by the models of nfet_01v8, nfet_01v8_lvt, pfet_01v8_hvt and pfet_01v8_lvt.
pub const MODEL_MIN_W: Nm = Nm(420);

// gaps composed from the rules
/// A low-Vt gate to a pfet_01v8_hvt gate in any direction: both implants enclose their gates and
/// keep lvtn.9 between them. Magic checks it gate to gate as lvtn.9.
pub const LVT_GATE_TO_HVT_GATE: Nm = Nm(LVTN_4B.0 + LVTN_9.0 + HVTP_3.0);
/// A low-Vt gate to a gate of another threshold across a shared diffusion: lvtn encloses the one and
/// keeps lvtn.3b from the other's source or drain. Magic checks it gate to gate as lvtn.3b.
pub const LVT_GATE_TO_GATE_IN_STRIP: Nm = Nm(LVTN_4B.0 + LVTN_3B.0);
/// A poly licon to p-diffusion: licon.9 to the psdm that encloses the diffusion by psdm.5a.
pub const POLY_LICON_TO_PDIFF: Nm = Nm(LICON_9.0 + PSDM_5A.0);

#[cfg(test)]
mod tests {
    use super::*;

    // the composite values of Magic's full deck
    #[test]
    fn composed_gaps_equal_magic_s() {
        assert_eq!(LVT_GATE_TO_HVT_GATE, Nm(740));
        assert_eq!(LVT_GATE_TO_GATE_IN_STRIP, Nm(415));
        assert_eq!(POLY_LICON_TO_PDIFF, Nm(235));
    }
}
