# an x16 finger drawn as one pull-down gate of 0.84 um, which no half-row strip holds
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_hvt_x16_one_gate"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.84], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.84], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.84], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.84], pullup = 4.74 },
]
