# Double-height template

Every Envat cell is two sky130_fd_sc_hd rows tall (5.44 um) on the site `envat_dbl` (0.46 um by 5.44 um,
CLASS CORE, SYMMETRY Y). VGND runs on met1 along both outer edges and VPWR along the middle at y = 2.72 um,
each 0.48 um wide with a 0.17 um li1 rail beneath and an mcon on every site. The upper half row is the lower
half row mirrored about y = 2.72 um, so the figures below are given for the lower half, from the outer VGND
edge (y = 0) to the VPWR centre (y = 2.72 um). The pull-down strip lies next to the outer rail, the pull-up
strip inside the n-well band, and a poly bar between them joins every gate of the half row.

## Fixed lines

| line | y (um) | set by |
|---|---|---|
| outer edge, VGND centre | 0 | |
| top of every pull-down strip | 0.885 | licon.14: 0.19 below the poly contacts |
| poly bar | 0.995 to 1.325 | poly.4 to both strips, licon.8a around the contacts |
| poly contacts (licon) | 1.075 to 1.245 | |
| npc | 0.975 to 1.345 | 0.10 around the contacts, 0.09 from the pull-down gates |
| n-well edge | 1.305 | as in sky130_fd_sc_hd, so kit rows line up |
| bottom of a pull-up strip | 1.485 | licon.9 (0.235 from the poly contacts) and 0.18 inside the n-well |
| top of a pull-up strip facing the same flavour | 2.485 | poly end caps 0.21 apart across VPWR |
| top of a pull-up strip facing another flavour | 2.350 | lvtn.9 and hvtp.4: 0.37 from the VPWR centre on each side |
| VPWR centre | 2.72 | |

The n-well band spans y = 1.305 to 4.135 um and reaches 0.19 um past both cell sides. nsdm spans y = -0.19 to
1.015 um (and 4.425 to 5.63 um) and psdm 1.355 to 4.085 um, over the whole cell width, which are the kit's
lines, so a kit cell beside an Envat cell continues the same implant bands. hvtp spans y = 1.25 to
4.19 um over the whole width, again as in the kit, in a cell whose only threshold implant it is. In a
cell that also has low-Vt devices the band would come within lvtn.9 (0.38 um) of the lvtn, or overlap
it, so there hvtp encloses the pfet_01v8_hvt gates by 0.18 um only and keeps 0.38 um from every lvtn.
In rep_svtup its lower piece starts at y = 1.445 um, and the two pieces merge across VPWR only
where their gap falls under hvtp.2 (0.38 um).

## Half-row budget of each flavour

The pull-down strip ends at 0.885 um in every flavour, so only its bottom edge depends on the flavour. A
low-Vt pull-down starts at least 0.37 um above the outer edge, because lvtn stays 0.19 um inside the top and
bottom cell edges (lvtn.2 against a stacked cell at any x offset, see below) and encloses the gate by 0.18 um
(lvtn.4b). A standard pull-down may start at 0.235 um, where its poly end cap keeps poly.2 to the mirrored
cell across the rail.

| cell | pull-down | pull-up | pull-down strip (um) | largest pull-down gate (um) | gap (um) | pull-up strip (um) | largest pull-up gate (um) |
|---|---|---|---|---|---|---|---|
| rep_lvt | nfet_01v8_lvt | pfet_01v8_lvt, L 0.35 | 0.370 to 0.885 | 0.515 | 0.600 | 1.485 to 2.485 | 1.000 |
| rep_hvt | nfet_01v8 | pfet_01v8_hvt | 0.235 to 0.885 | 0.650 | 0.600 | 1.485 to 2.485 | 1.000 |
| rep_svtup | nfet_01v8_lvt | pfet_01v8_hvt | 0.370 to 0.885 | 0.515 | 0.740 | 1.625 to 2.485 | 0.860 |
| rep_svtdn, rep_spn | nfet_01v8 | pfet_01v8_lvt, L 0.35 | 0.235 to 0.885 | 0.650 | 0.600 | 1.485 to 2.485 | 1.000 |
| rep_mix30, rep_mix50 | both fingers above | both fingers above | as the finger's flavour | 0.515 | 0.600 | 1.485 to 2.350 where flavours face | 0.865 |

rep_svtup has an implant edge inside every finger, so its pull-up strip starts 0.74 um (lvtn.9) above its
nfet_01v8_lvt gates. In rep_svtdn and rep_spn the nfet_01v8 gates lie 0.60 um below the pfet_01v8_lvt gates,
past lvtn.3a (0.36 um). In the mixed cells the LVt fingers are grouped at one end of one half row. Where an
LVt pull-up faces an HVt pull-up across VPWR, both strips end 0.37 um from the rail centre, and the
shortening runs at least 0.65 um in x past the last gate of the other flavour.

Magic measures lvtn.9 from gate to gate, where an LVt pull-down and an HVt pull-up of neighbouring fingers,
0.60 um apart in y, need only 0.435 um in x. The drawn lvtn and hvtp are rectangles enclosing their gates
by 0.18 um, though, and their corners must keep 0.38 um, so two such gates whose gaps dx and dy both
exceed 0.36 um need (dx - 0.36)^2 + (dy - 0.36)^2 >= 0.38^2. At dy = 0.60 um that is dx >= 0.655 um, and
the mixed cells are drawn to it.

The x8 cells draw every pull-down gate 0.50 um wide (0.385 to 0.885 um), which fits every flavour, so all x8
cells share one pull-down strip. The x8 pull-down is then 5.0 um in ten fingers, 4 % under
sky130_fd_sc_hd__inv_8. An x16 finger needs 0.84 to 1.04 um of pull-down, more than any strip holds, so an
x16 finger is drawn as two pull-down gates and as many pull-up gates as its width needs, all switched
together with the finger's flavour.

## Along the strips

Contacts sit on the routing grid (0.23 um in x), and the gates lie between them. Gates of one strip share
their contacted sources and drains at a pitch of 0.46 um, or 0.69 um for pfet_01v8_lvt at L 0.35 um.

| neighbours along x | least gap, gate edge to gate edge (um) | rules |
|---|---|---|
| same flavour across a contacted source or drain | 0.28 | licon.1, licon.11 |
| nfet_01v8_lvt and nfet_01v8 in one strip | 0.415 | lvtn.3b (Magic) |
| any LVt gate and any pfet_01v8_hvt gate, in x, y or diagonally | 0.74 | lvtn.9, lvtn.4b, hvtp |
| pfet_01v8_lvt gates in one strip | pitch 0.69 | poly.1b (L 0.35), licon.11 |

The first contact of each strip lies 0.46 um from the left side, so diffusion ends 0.315 um inside the cell.
lvtn stays 0.38 um inside the cell sides, so an LVt gate lies at least 0.56 um from a side and keeps lvtn.9
to the pfet_01v8_hvt gates of a kit cell beside it. Cell widths are whole sites.

## Cells stacked in neighbouring rows

Double rows alternate upright and flipped, so two cells meet along a shared VGND rail, and the placer may
offset them by any number of sites. If lvtn reached the shared edge, two LVt cells offset by one site
(0.46 um) would leave their lvtn 0.76 - 0.46 = 0.30 um apart corner to corner, under lvtn.2 (0.38 um). With
lvtn 0.19 um inside the top and bottom edges, the two cells keep 0.38 um at any offset.
