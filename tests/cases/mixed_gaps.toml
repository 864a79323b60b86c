# Five LVt pull-downs with three-column sources reach 4.31 um in the lower strip, past the two LVt
# band gates, which end at 1.67 um. The HVt band gate, 0.60 um above the pull-downs, needs 0.655 um
# from them in x for the corners of lvtn and hvtp to keep lvtn.9, so a band gap of 3.295 um is the
# least that passes.
[flavour.lvt]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_diagonal_655"
kind = "repeater"
band_gap = 3.295
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.47 },
]

[[cell]]
name = "rep_diagonal_650"
kind = "repeater"
band_gap = 3.29
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.47 },
]

# LVt and HVt band gates of one width, sharing a contact: 0.74 um between them passes, 0.735 um does not
[[cell]]
name = "rep_band_740"
kind = "repeater"
band_gap = 0.74
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
]

[[cell]]
name = "rep_band_735"
kind = "repeater"
band_gap = 0.735
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.37 },
]
