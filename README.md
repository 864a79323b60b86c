# Envat

Envat is a SKY130 library of inverting bus repeaters whose ten parallel fingers may carry different
threshold flavours, and (later) an 8-bit bus-repeater macro tiled from them. The cells follow *A New
Threshold Voltage Assignment Scheme for Runtime Leakage Reduction in On-Chip Repeaters* (sections 2.2 and
3), with the paper's low and high thresholds mapped onto the kit's nfet_01v8_lvt, nfet_01v8, pfet_01v8_lvt
and pfet_01v8_hvt. Every cell is double height (5.44 um) on its own site `envat_dbl` and abuts
sky130_fd_sc_hd cells on either side.

The layout generator is a Rust workspace. `library/cells.toml` holds each cell's finger plan, the `cells`
crate places devices and contacts in a symbolic form, the `route` crate wires every net with a Lee/A* maze
router over li1 and met1, and the `layout` crate renders the result once to rectangles and writes GDS
and LEF from them. gds21 and lef21 are pinned at =3.0.0-pre.2, the nearest versions that crates.io serves
to the 3.0 line: lef21 0.2 fails sooner on the kit's LEF and gds21 0.2 does not keep its dates through a
round trip.

## Cells

| cell | pull-down | pull-up | width (sites) | area (um2) | gate width (um) | area per um of gate (um2) |
|---|---|---|---|---|---|---|
| rep_hvt_x8 | ten nfet_01v8 gates of 0.50 um | ten pfet_01v8_hvt band gates of 2.37 um | 12 | 30.03 | 28.7 | 1.05 |
| rep_lvt_x8 | ten nfet_01v8_lvt gates of 0.50 um | six pfet_01v8_lvt band gates of 2.465 um, L 0.35 um | 11 | 27.53 | 19.8 | 1.39 |
| rep_mix30_x8 | three nfet_01v8_lvt and seven nfet_01v8 gates of 0.50 um | two pfet_01v8_lvt band gates of 2.22 um, L 0.35 um, and seven pfet_01v8_hvt of 2.37 um | 13 | 32.53 | 26.0 | 1.25 |
| rep_svtup_x8 | ten nfet_01v8_lvt gates of 0.50 um | seventeen pfet_01v8_hvt band gates of 2.125 um | 19 | 47.55 | 41.1 | 1.16 |
| rep_svtdn_x8 | ten nfet_01v8 gates of 0.50 um | four pfet_01v8_lvt band gates of 2.375 um, L 0.35 um | 8 | 20.02 | 14.5 | 1.38 |
| sky130_fd_sc_hd__inv_8, for comparison | eight nfet_01v8 gates of 0.65 um | eight pfet_01v8_hvt gates of 1.0 um | 9 of unithd | 11.26 | 13.2 | 0.85 |
| envat_tap | | well and substrate ties | 1 | 2.50 | | |
| envat_tie | nfet_01v8 for LO, a diode nfet_01v8 | pfet_01v8_hvt for HI | 3 | 7.51 | | |
| envat_fill_1, _2, _4 | | rails and wells only | 1, 2, 4 | 2.50, 5.00, 10.01 | | |

Areas are the figures CELL.area_um2 of `signoff run signoff/envat.toml`, and the kit cell's is its LEF
size. The pull-up widths are those of the report *Pull-up sizing*. rep_lvt_x8, rep_svtdn_x8 and the
low-Vt fingers of rep_mix30_x8 have equal edges on their rc extractions at tt, while rep_hvt_x8,
rep_svtup_x8 and the high-Vt fingers keep the first, schematic sizing, because equal edges on rc would
make them wider. The pull-ups of all of a cell's fingers of one flavour are pooled into the fewest gates
of a band across VPWR, as the report *Double-height template* sets out with the width of every cell of
the library. A pfet_01v8_lvt gate is 0.35 um long, which is why rep_lvt_x8 and rep_svtdn_x8 take more
area per um of gate. rep_svtup_x8 is the widest, because its pfet_01v8_hvt band keeps 0.74 um from the
nfet_01v8_lvt pull-downs above and below and holds gates of 2.19 um at most. rep_mix30_x8 mixes whole
fingers, its low-Vt ones at the left end of the strips and of the band.
envat_stack_lvt_x8, two rep_lvt_x8 stacked in neighbouring rows at a one-site overlap, is a DRC case
that signoff judges as a block. A met2 strap for each supply joins its rails, as a block's power grid
would, and its two stages are characterised on its "rc" netlist. The cells still to come, and every
figure not met yet, are listed in `signoff/pending`.

## Timing models

lib/envat__tt_025C_1v80.lib and lib/envat__ss_100C_1v60.lib hold every cell at the two corners of the
specification, and verilog/ holds a model of each cell whose `specify` delays are the typical Liberty's
at one point. `make lib` extracts each cell with a transistor by `signoff extract` and characterises it
with `envat lib` (the `char` crate) on that netlist, one ngspice session for each cell and corner. The
grid, the measurements and the checks of the figures that sign-off does not simulate again are in the
section *Timing models* of the manual *Envat library*, and each repeater's figures beside
sky130_fd_sc_hd__inv_8's are in the report *Characterisation*.

## Hop benches

Each drawn repeater has a deck benches/hop_CELL.sp that the sign-off runs at tt and ss. The cell
drives 1 mm of minimum-width met3 into a copy of itself, beside the same chains of rep_lvt_x8,
rep_hvt_x8 and sky130_fd_sc_hd__inv_8, and its delay, leakage in both input states and energy per
transition are judged by the specification's rows. `make wire` writes the ladder
benches/wire_met3_1mm.sp from the kit's technology LEF. The section *Hop benches* of the manual *Envat
library* gives the measurements. The report *Kit comparison* sets each repeater's area, delay, energy and
leakage in the same hop beside sky130_fd_sc_hd__inv_8 and __inv_16, from `make studies`.

## Routed block

flow/routed is a small block in which every row cell works beside sky130_fd_sc_hd cells. Six bus bits
each have a kit buffer driving two repeaters (rep_hvt_x8 and rep_lvt_x8 in either order, rep_svtdn_x8
then rep_svtup_x8, or two rep_mix30_x8), and envat_tie holds the inputs of a spare rep_hvt_x8 and
rep_lvt_x8. OpenROAD places and routes it from build/lef, build/gds and the kit, and
KLayout merges its GDS, into build/flow/routed/. Signoff judges it as `[routed]`, and its figures are in
the report *Routed block*.

## Commands

    make          # builds the layout, Liberty and Verilog of every cell, and the routed block, into build/
    make test     # unit and integration tests, the build, a whole sign-off run and second computations

`make views` copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/ after a change
that moves a cell; CI never runs it, so a stale committed view fails the sign-off's rebuilt check.

## Magic view

`make cells` writes a .mag of every cell into build/mag beside the GDS, from the same rectangles and
in Magic's own sky130A types, so that a Magic user opens the cell that the GDS holds. A cell opens with
the kit's startup file:

    cd build/mag
    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc rep_lvt_x8

`make test` compares the GDS that Magic writes from every .mag with gds21's by an XOR on every layer
that either holds, cuts, implants and areaid.sc included, and by their labels (tests/mag_views.sh). It
judges the view in a second sign-off run,
`signoff run signoff/envat.toml -D view=mag --only drc,lvs,abutment`, whose logs are in
build/signoff/envat-mag. That run must end SIGNOFF PARTIAL with every check in it passed. The
section *Magic view* of the manual *Envat library* says how each Magic type is chosen.

## Tools

The build needs Rust (cargo), and the tests need ngspice, Magic, Netgen, KLayout's Python module, OpenROAD
with its static timer `sta`, and the sky130A PDK under `$PDK_ROOT`. Sign-off is the machine's `signoff` command, run as
`signoff run signoff/envat.toml`; the project needs it and does not replace it. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
