# ten band gates of 2.475 um, one grid step more than the band holds
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_wide_x8"
kind = "repeater"
band = { hvt = 10 }
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.475 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.475 },
]
