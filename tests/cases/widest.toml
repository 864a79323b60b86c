# 62 pfet_01v8_hvt band gates of 2.47 um fill a cell of 64 sites, the widest the template draws, and
# one pfet_01v8_lvt band gate more takes a cell past it
[flavour.lvt]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_widest"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 76.57 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 76.57 },
]

[[cell]]
name = "rep_past_widest"
kind = "repeater"
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 2.40 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 76.57 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 76.57 },
]
