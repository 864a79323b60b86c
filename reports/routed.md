# Routed block

envat_routed puts every row cell of the library to work beside sky130_fd_sc_hd cells. Each of its six bus
bits is buffered by a sky130_fd_sc_hd__buf_4 and then inverted twice: by rep_hvt_x8 and then rep_lvt_x8 in
bits 0 and 1, in the opposite order in bits 2 and 3, by rep_svtdn_x8 and then rep_svtup_x8 in bit 4, and by
two rep_mix30_x8 in bit 5, so y[5:0] follows a[5:0]. envat_tie holds the input
of a spare rep_hvt_x8 low and that of a spare rep_lvt_x8 high. The netlist instances one of each fill, and
the flow adds the others.

## Floorplan

The die is 60.26 um by 59.84 um and its core 49.22 um by 48.96 um. `initialize_floorplan -site unithd
-additional_sites envat_dbl` covers the core with both kinds of row, and every double row starts on an
upright unithd row.

| site | rows | segments |
|---|---|---|
| unithd | 18 | 18 |
| envat_dbl | 9 | 9 |

The grid has met1 rails on every unithd row and met4 straps 1.6 um wide at a pitch of 27.14 um, which also
carry the block pins VPWR and VGND. pdngen runs with the double rows removed, because it would otherwise
put VPWR on the outer rails of the double cells. The via stack from a VPWR strap down to the middle rail of
a double row has met2 and met3 pads. The Envat cells are wired on li1 and met1 only, so a cell may sit under
a strap. A cell's met2 across that rail would touch the stack's met2 pad, which the detailed router does not
report as a violation.

tapcell runs before placement with the unithd rows removed, so only envat_tap is placed, and in double rows
only. The reach is 15 um from the centre of a tap's licons, by LU.2 and LU.3 of the kit's Magic rules, and
envat_tap holds its licons in one column on its centre line. A double row shares its wells with no other
row, so each is measured on its own. tapcell's checkerboard puts a tap every two distances in most rows and
starts every other row two distances in, so a row end can lie two distances and half a tap from a tap's
centre, and the flow gives tapcell (15 - 0.23) / 2 = 7.385 um. It then measures each double row and stops
if any point lies more than 15 um from a tap's centre. The farthest point is 14.95 um from one. The flow
also stops, naming the rows, where a double row does not start on an upright unithd row that covers it,
because pdngen's rails and the cells' flips rely on it.

filler_placement cannot put a double-height fill beside single-height cells. The flow fills every gap of a
double row that no cell covers with envat_fill_4, envat_fill_2 and envat_fill_1, and filler_placement then
fills what is left of the unithd rows with the kit's fills.

## Figures

| cell | instances |
|---|---|
| rep_hvt_x8 | 5 |
| rep_lvt_x8 | 5 |
| rep_mix30_x8 | 2 |
| rep_svtup_x8 | 1 |
| rep_svtdn_x8 | 1 |
| envat_tap | 33 |
| envat_tie | 1 |
| envat_fill_1 | 23 |
| envat_fill_2 | 36 |
| envat_fill_4 | 157 |
| sky130_fd_sc_hd__buf_4 | 6 |
| sky130_fd_sc_hd__fill_2 | 6 |
| sky130_fd_sc_hd__fill_4 | 6 |

| figure | value |
|---|---|
| utilisation, fills left out | 23.1 % |
| detailed-route violations | 0 |
| flow run time, two cores | 6 s |

The figures were made by `taskset -c 0,1 make blocks` at commit 121d0f6, twice, with the same figures and
times of 15 s and then 6 s, of which the detailed route took 4.3 s. At commit 9b866f1, with a tap distance of
6 um and a reach of 14 um measured from the taps' edges, the block held 44 envat_tap at a utilisation of
24.2 %, its farthest point 11.96 um from a tap, and the run took 11 s. Before the pull-up band, whose
repeaters need no met2, pin access took most of a run of 32 s.

## Static timing

After the merge, the flow reads the routed block into OpenROAD with the kit's tt Liberty and the committed
lib/envat__tt_025C_1v80.lib, extracts the routes with OpenRCX on the kit's nominal rules
(rules.openrcx.sky130A.nom.calibre), and reads the parasitics back as SPEF for the timer. The block has no
clock, so the path from a[0] to y[0] is reported unconstrained, with 0.1 ns at the input and 0.01 pF on the
output. The flow stops if no such path is found or if it does not pass both repeaters of bit 0.

| pin | cell | edge | arrival (ps) |
|---|---|---|---|
| a[0] | | rise | 0.0 |
| drive_0/X | sky130_fd_sc_hd__buf_4 | rise | 182.3 |
| first_0/A | | rise | 183.6 |
| first_0/Y | rep_hvt_x8 | fall | 263.9 |
| second_0/A | | fall | 265.9 |
| second_0/Y | rep_lvt_x8 | rise | 304.1 |
| y[0] | | rise | 304.4 |

rep_hvt_x8 falls in 80.3 ps from a 0.112 ns input transition into 0.048 pF, where the bilinear value of
its cell_fall table at that point is 81.9 ps, and rep_lvt_x8 rises in 38.2 ps from 0.053 ns into 0.014 pF,
against 38.3 ps in its table. The timer works with the slew at the pin and the effective capacitance of the
RC load, which the tables' lumped load does not see, so a difference of a few percent is expected. These
figures come from a run of `taskset -c 0,1 .ci/run` on a clean clone of commit b29730a.

## Sign-off

`signoff run signoff/envat.toml` at commit 121d0f6 finds all ten row cells in the block as now drawn, LVS
matches 343 devices, and both DRC decks find nothing. The cells' LEF carries their mcon and via cuts as obstructions.
Without them the detailed router put a via from met1 to met2 on the A pin of a rep_hvt_x8 0.08 um from the
cell's own via, which KLayout's deck reported as via.2, and in another placement an mcon too close to a
rep_lvt_x8's own, reported as mcon.2.
