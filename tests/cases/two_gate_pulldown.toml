# fingers of two pull-down gates each, as the x16 cells draw them
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[flavour.svtup]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_two_gate_x4"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 3.72 },
  { flavour = "hvt", half = "lower", pulldown = [0.50, 0.50], pullup = 3.72 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 3.72 },
  { flavour = "hvt", half = "upper", pulldown = [0.50, 0.50], pullup = 3.72 },
]
