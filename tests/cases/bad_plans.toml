# a name that is a path, a pull-up a billion microns wide, and three pull-ups whose sum in nm wraps an
# i64, beside a good cell
[flavour.hvt]
pulldown = "nfet_01v8"
pullup = "pfet_01v8_hvt"

[[cell]]
name = "../escaped"
kind = "tap"

[[cell]]
name = "rep_huge"
kind = "repeater"
fingers = [{ flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 1e9 }]

[[cell]]
name = "rep_wrapping"
kind = "repeater"
fingers = [
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 6148914691236526.0 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 6148914691236526.0 },
  { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 6148914691236526.0 },
]

[[cell]]
name = "envat_tap"
kind = "tap"
