# nfet_01v8_lvt under pfet_01v8_hvt gates that fill the band: hvtp must hug them and keep lvtn.9 from the lvtn
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[flavour.svtup]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_svtup_x4"
kind = "repeater"
fingers = [
  { flavour = "svtup", half = "lower", pulldown = [0.50], pullup = 2.19 },
  { flavour = "svtup", half = "lower", pulldown = [0.50], pullup = 2.19 },
  { flavour = "svtup", half = "upper", pulldown = [0.50], pullup = 2.19 },
  { flavour = "svtup", half = "upper", pulldown = [0.50], pullup = 2.19 },
]
