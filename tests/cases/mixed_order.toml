# A mixed cell whose upper half row leads with its low-Vt finger after a lower half of high-Vt ones,
# which the band puts at its left end all the same, and one whose low-Vt finger follows a high-Vt one
# in its half row, which is refused.
[flavour.lvt]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_upper_first"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "lvt", half = "upper", pulldown = [0.50], pullup = 1.44 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
]

[[cell]]
name = "rep_low_vt_last"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 1.44 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
]
