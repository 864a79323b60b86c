[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_svt_x8"
kind = "repeater"
fingers = [
  { flavour = "svt", half = "lower", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "lower", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "lower", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "lower", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "lower", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "upper", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "upper", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "upper", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "upper", pulldown = [0.50], pullup = 1.86 },
  { flavour = "svt", half = "upper", pulldown = [0.50], pullup = 1.86 },
]
