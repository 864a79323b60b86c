[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_small_x2"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.86 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.86 },
]

[[cell]]
name = "rep_wide_x2"
kind = "repeater"
band = { hvt = 1 }
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.4 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.4 },
]

[[cell]]
name = "envat_tap"
kind = "tap"
