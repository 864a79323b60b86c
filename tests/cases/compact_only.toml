# Cells that only the compact contact plan fits, and one that no plan fits. rep_compact_only takes 35
# sites compact and 67 with three-column sources; rep_most_gates holds the 62 pull-down gates that a
# half row of the widest cell holds at 0.46 um; rep_no_plan holds 62 as well, but the gap where its
# flavours meet takes it past the widest cell.
[flavour.lvt]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_compact_only"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 1.20 },
]

[[cell]]
name = "rep_most_gates"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50, 0.50], pullup = 2.40 },
]

[[cell]]
name = "rep_no_plan"
kind = "repeater"
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
]
