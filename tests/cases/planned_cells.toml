# Plans of the repeaters still to come, at the widths of the first sizing, for the template's width
# rule: the low-Vt fingers of a mixed cell split between the half rows as in rep_mix30_x8.
[flavour.lvt]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[flavour.svtdn]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_lvt"

[[cell]]
name = "rep_spn_x8"
kind = "repeater"
fingers = [
  { flavour = "svtdn", half = "lower", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "lower", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "lower", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "lower", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "lower", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "upper", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "upper", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "upper", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "upper", pulldown = [0.50], pullup = 0.96 },
  { flavour = "svtdn", half = "upper", pulldown = [0.50], pullup = 0.96 },
]

[[cell]]
name = "rep_mix50_x8"
kind = "repeater"
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 1.44 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 1.44 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 1.44 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "lvt", half = "upper", pulldown = [0.50], pullup = 1.44 },
  { flavour = "lvt", half = "upper", pulldown = [0.50], pullup = 1.44 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
]

[[cell]]
name = "rep_lvt_x16"
kind = "repeater"
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "upper", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "upper", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "upper", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "upper", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "upper", pulldown = [0.50, 0.50], pullup = 2.88 },
]

[[cell]]
name = "rep_hvt_x16"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
]

[[cell]]
name = "rep_mix30_x16"
kind = "repeater"
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "lvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "lvt", half = "upper", pulldown = [0.50, 0.50], pullup = 2.88 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 4.74 },
]
