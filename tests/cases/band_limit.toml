# one band gate at the band's 2.47 um, and one a grid step past it
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_band_full_x1"
kind = "repeater"
band = { hvt = 1 }
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.47 },
]

[[cell]]
name = "rep_band_past_x1"
kind = "repeater"
band = { hvt = 1 }
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.475 },
]
