# The compact plan keeps the HVt band gate 0.655 um from the LVt pull-downs in x, 0.60 um above
# them. Three-column sources fit the same width and move a pull-down to 0.58 um from it, so the
# cell fails rather than being drawn compact.
[flavour.lvt]
pulldown = "nfet_01v8_lvt"
pullup = "pfet_01v8_lvt"

[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "rep_wide_fails"
kind = "repeater"
band_gap = 1.59
fingers = [
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "lvt", half = "lower", pulldown = [0.50], pullup = 0.50 },
  { flavour = "hvt", half = "upper", pulldown = [0.50], pullup = 2.47 },
]
