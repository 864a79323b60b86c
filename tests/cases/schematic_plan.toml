# plan of the schematic cases: fingers of one and of two pull-down gates, in two flavours
[flavour.svtdn]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_case"
kind = "repeater"
fingers = [
  { flavour = "svtdn", half = "lower", pulldown = [0.50], pullup = 0.96 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 2.37 },
  { flavour = "svtdn", half = "upper", pulldown = [0.50], pullup = 0.96 },
]
