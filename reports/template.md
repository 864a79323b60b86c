# Double-height template

Every Envat cell is two sky130_fd_sc_hd rows tall (5.44 um) on the site `envat_dbl` (0.46 um by 5.44 um,
CLASS CORE, SYMMETRY Y). VGND runs on met1 along both outer edges and VPWR along the middle at y = 2.72 um,
each 0.48 um wide. The VGND rails have a 0.17 um li1 rail beneath with an mcon on every site. VPWR has none
in a repeater, because the contact columns of the pull-up band cross under it there. The pull-down strips
lie next to the outer rails, each under a poly bar that joins its gates, and the pull-ups of the whole cell
share one band across VPWR. Every band gate runs from the lower poly bar to the upper one.

## Lines in y

The cell is symmetric about y = 2.72 um, so the lines of the upper half row are the mirrors of these.

| line | y (um) | set by |
|---|---|---|
| outer edge, VGND centre | 0 | |
| bottom of an nfet_01v8 pull-down strip, at the lowest | 0.235 | poly.8 end cap and half of poly.2 to the mirrored cell across the rail |
| bottom of an nfet_01v8_lvt pull-down strip, at the lowest | 0.370 | lvtn 0.19 inside the edge, and lvtn.4b |
| top of every pull-down strip | 0.885 | licon.14: 0.19 below the poly contacts |
| poly bar | 0.995 to 1.325 | poly.4 to the strip and the band, licon.8a around the contacts |
| poly contacts (licon) | 1.075 to 1.245 | |
| npc | 0.975 to 1.345 | licon.15 around the contacts, npc.4 from the pull-down gates |
| n-well edge | 1.305 | as in sky130_fd_sc_hd, so kit rows line up |
| bottom of the band, at the lowest | 1.485 | licon.9 and psdm.5a (0.235) from the poly contacts, difftap.8 inside the n-well |
| bottom of a pfet_01v8_hvt band over nfet_01v8_lvt pull-downs | 1.625 | 0.74 from the pull-downs (lvtn.4b, lvtn.9 and hvtp.3) |
| VPWR centre | 2.72 | |

A band narrower than its room is centred on y = 2.72 um, where its source columns meet the VPWR rail
through an mcon each. The pull-down strip holds a gate of at most 0.65 um of nfet_01v8 or 0.515 um of
nfet_01v8_lvt. The x8 cells draw every pull-down gate 0.50 um wide (0.385 to 0.885 um), which fits
both, and an x16 finger's pull-down is two such gates.

## Band height of each flavour pair

| pull-down | pull-up | band (um) | widest gate (um) |
|---|---|---|---|
| nfet_01v8 | pfet_01v8_hvt | 1.485 to 3.955 | 2.47 |
| nfet_01v8 | pfet_01v8_lvt, L 0.35 | 1.485 to 3.955 | 2.47 |
| nfet_01v8_lvt | pfet_01v8_lvt, L 0.35 | 1.485 to 3.955 | 2.47 |
| nfet_01v8_lvt | pfet_01v8_hvt | 1.625 to 3.815 | 2.19 |

The pull-up width of a cell's fingers of one flavour is pooled and drawn as the fewest equal band gates
that hold it. A plan may state a flavour's band gates, and the generator refuses a count that is not
the fewest, a gate wider than its band and a gate under 0.42 um.

## Implants

The n-well band spans y = 1.305 to 4.135 um and reaches 0.19 um past both cell sides. nsdm spans y = -0.19
to 1.015 um (and 4.425 to 5.63 um) and psdm 1.355 to 4.085 um, over the whole cell width, on the kit's
lines, so a kit cell beside an Envat cell continues the same bands. hvtp spans y = 1.25 to 4.19 um over
the whole width, again as in the kit, in a cell whose only threshold implant it is. In a cell that also
has low-Vt devices the kit's band would come within lvtn.9 (0.38 um) of the lvtn or overlap it, so there
hvtp encloses the pfet_01v8_hvt gates by hvtp.3 (0.18 um) and keeps lvtn.9 from every lvtn. Over nfet_01v8_lvt
pull-downs whose lvtn ends at 1.065 um, a full band's hvtp starts at 1.445 um, exactly lvtn.9 away.

lvtn stays 0.38 um inside the cell sides and 0.19 um inside the top and bottom edges. Double rows
alternate upright and flipped, so two cells meet along a shared VGND rail, and the placer may offset them
by any number of sites. If lvtn reached the shared edge, two low-Vt cells offset by one site would leave
their lvtn 0.76 - 0.46 = 0.30 um apart corner to corner, under lvtn.2 (0.38 um). With lvtn 0.19 um inside
the top and bottom edges, the two cells keep 0.38 um at any offset.

## Along x

Contacts sit on the routing grid (0.23 um in x), with the gates between them. Gates of one strip share
their contacted sources and drains. The first contact of every strip lies 0.46 um from the left side, so
diffusion ends 0.315 um inside the cell, and an LVt gate lies at least 0.56 um from a side, which keeps
lvtn.9 to the pfet_01v8_hvt gates of a kit cell beside it.

A 0.50 um pull-down strip holds one licon in y, so a contact shared by two gates carries both gates'
current through one licon of 185 ohm in Magic's extraction. Where the cell's width, which the band sets,
leaves room, each source contact between two pull-down gates holds three licon columns side by side (0.85 um
of licon, its gates 0.055 um from it by licon.11), and each drain contact one; failing that, two and one. The
contacts at the ends of a strip hold one. A source's resistance lowers its gate's drive, while a drain's
diffusion loads Y, so the sources are widened and the drains are not: in the chain of the report *Pull-up
sizing*, two columns in sources and drains alike gave rep_hvt_x8 123.3 ps on its rc extraction (commit
ff3f6e3), two in sources alone 122.8 ps (a working-tree variant of ff3f6e3, run once and not kept), and three
in sources 121.8 ps (commit 9b866f1). Four columns in sources would need 13 sites in rep_hvt_x8. Five gates
with three-column sources take 0.46 to 4.60 um for their contacts against 0.46 to 2.76 um, which fits
rep_hvt_x8 (12 sites), rep_lvt_x8 (11), rep_mix30_x8 and rep_svtup_x8. rep_svtdn_x8, 8 sites wide, keeps one
column in each contact. The generator
draws the wide contacts only where they leave the cell's width as it is, and otherwise the compact strip. A
wide plan that keeps the width and then breaks a rule or fails to route fails the cell. The widths below are
the same either way.

| neighbours along x | least gap, gate edge to gate edge (um) | rules |
|---|---|---|
| same flavour across a contacted source or drain | 0.28 | licon.1, licon.11 |
| nfet_01v8_lvt and nfet_01v8 in one strip | 0.415 | lvtn.3b and lvtn.4b (Magic) |
| any LVt gate and any pfet_01v8_hvt gate, in x, y or diagonally | 0.74 | lvtn.4b, lvtn.9, hvtp.3 |
| pfet_01v8_lvt gates in one strip | pitch 0.69 | poly.1b (L 0.35), licon.11 |

Magic measures its composite lvtn.9 from gate to gate, where an LVt pull-down and an HVt band gate, 0.60 um
apart in y, would need only 0.435 um in x. The drawn lvtn and hvtp are rectangles enclosing their gates by
0.18 um, though, and their corners must keep 0.38 um, so two such gates whose gaps dx and dy both exceed
0.36 um need (dx - 0.36)^2 + (dy - 0.36)^2 >= 0.38^2. At dy = 0.60 um that is dx >= 0.655 um. In a mixed
cell the flavours meet in x only, with their band gates 0.74 um apart, so the LVt band strip and the HVt band
strip have contacts of their own, one site apart.

## Width of each cell

A cell is 0.46 um, plus n gates at the pitch p of its widest strip, plus 0.46 um wide, rounded up to whole
sites, with one site more where two flavours meet in the band and half a site where they meet in a pull-down
strip. The band's pooled gates set n in every repeater. The comparison column applies the same rule to the
template before the band, in which each half row had a pull-up strip 1.0 um high (0.86 um over nfet_01v8_lvt
pull-downs under pfet_01v8_hvt), and each finger's pull-up was its width over that height, rounded up, in
gates of its own. In a mixed cell every strip is taken as facing another flavour across VPWR, 0.865 um high.
The widths are those of the first sizing (report *Pull-up sizing*, Wn 0.50 um).

| cell | pull-up a finger (um) | band gates | sites, band | sites, two strips |
|---|---|---|---|---|
| rep_hvt_x8 | 2.37 | 10 of 2.37 at 0.46 | 12 | 17 |
| rep_lvt_x8 | 1.44 | 6 of 2.40 at 0.69 | 11 | 17 |
| rep_mix30_x8 | 1.44 LVt, 2.37 HVt | 2 of 2.16 at 0.69 and 7 of 2.37 at 0.46 | 13 | 18 |
| rep_svtup_x8 | 3.61 | 17 of 2.125 at 0.46 | 19 | 27 |
| rep_svtdn_x8 | 0.96 | 4 of 2.40 at 0.69 | 8 | 10 |
| rep_spn_x8 | 0.96 | 4 of 2.40 at 0.69 | 8 | 10 |
| rep_mix50_x8 | 1.44 LVt, 2.37 HVt | 3 of 2.40 at 0.69 and 5 of 2.37 at 0.46 | 13 | 18 |
| rep_lvt_x16 | 2.88 | 12 of 2.40 at 0.69 | 20 | 25 |
| rep_hvt_x16 | 4.74 | 20 of 2.37 at 0.46 | 22 | 27 |
| rep_mix30_x16 | 2.88 LVt, 4.74 HVt | 4 of 2.16 at 0.69 and 14 of 2.37 at 0.46 | 23 | 33 |
| envat_tap | | | 1 | |
| envat_tie | | | 3 | |
| envat_fill_1, _2, _4 | | | 1, 2, 4 | |

`envat template --library library/cells.toml` prints both columns for the cells of the library, and
`envat template --library tests/cases/planned_cells.toml` for the plans of the cells still to come, whose
mixed cells split their low-Vt fingers between the half rows as rep_mix30_x8 does. The cells test
`band_is_never_wider_than_two_strips` draws all of them and checks each against the rule worked out apart
from the generator. No repeater is wider in the band than in two strips.

The library has since taken the pull-ups of the sizing on rc extractions (report *Pull-up sizing*) at the
same sites: rep_lvt_x8 draws six gates of 2.465 um, rep_mix30_x8 two low-Vt gates of 2.22 um and
rep_svtdn_x8 four of 2.375 um. The planned cells keep the first sizing.

rep_hvt_x8 is 12 sites (30.03 um2) against 17 (42.54 um2) in two strips, and rep_lvt_x8 11 sites
(27.53 um2) against 17, the figures CELL.area_um2 of `signoff run signoff/envat.toml`.
