# Characterisation

The Liberty files lib/envat__tt_025C_1v80.lib and lib/envat__ss_100C_1v60.lib are written by `make lib`
from the netlists that `signoff extract signoff/envat.toml` gives each cell, with resistance ("rc") for the
repeaters, the tie and envat_stack_lvt_x8. `envat lib` runs one ngspice session for each cell and corner in
build/char/CELL/CORNER, one thread each and two sessions at a time, and each session loads the kit's models
once and steps through its points with alterparam and reset. The section *Timing models* of the manual
*Envat library* gives the measurements and the checks of every figure that the sign-off does not simulate
again.

## Grid and thresholds

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 25 |
| ss | ss | 1.60 | 100 |

| axis | index values |
|---|---|
| input transition, 20 to 80 % (ns) | 0.01, 0.05, 0.12, 0.25, 0.5 |
| output load (pF) | 0.001, 0.015, 0.05, 0.13, 0.25 |

Delay runs from 50 % of vdd at the input to 50 % at the output, and transition from 20 % to 80 % of vdd on
either edge, as in the kit's Liberty. The input ramps rail to rail in the indexed transition over 0.6, the
kit's ramp. 0.25 pF is 2 mm of minimum-width met3 (0.1714 pF) and the heaviest receiver of the library
(rep_svtup_x8, 0.0527 pF at tt) with 12 % to spare, and 0.5 ns is 1.2 times the slowest far end of such a
hop at ss (rep_svtdn_x8 rising into rep_svtup_x8, 0.41 ns). These are every input's max_transition and
every output's max_capacitance. Delay bends most at light loads and long transitions, so the loads crowd
under 0.05 pF. Between points the timer's bilinear interpolation gives a few percent less than ngspice,
5.2 % on rep_svtdn_x8's rising edge at ss at 0.35 ns and 0.03 pF, the point that `make lib-figures` checks.

## Repeaters at the middle point

Each figure is at an input transition of 0.12 ns and a load of 0.05 pF, the middle of the grid, a little
more than half a millimetre of met3. The kit's sky130_fd_sc_hd__inv_8 is interpolated in its own Liberty of
the same corner at the same point. Capacitance is that of A, and energies are the internal energies of the
Liberty tables, from which half the load's C vdd^2 has been taken for each output edge (81.0 fJ at tt,
64.0 fJ at ss).

tt, 1.80 V, 25 C:

| cell | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | A rise / fall capacitance (fF) | leakage, A low (pW) | leakage, A high (pW) | rise_power (fJ) | fall_power (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| rep_lvt_x8 | 73.8 | 76.3 | 68.5 | 47.0 | 45.6 / 45.5 | 20.0 | 103 500 | 225.9 | -143.6 |
| rep_hvt_x8 | 86.2 | 86.0 | 48.9 | 55.9 | 37.3 / 37.2 | 1.1 | 20.8 | 187.2 | -116.9 |
| rep_mix30_x8 | 83.5 | 83.3 | 54.7 | 53.6 | 40.3 / 40.3 | 6.8 | 30 540 | 200.3 | -124.0 |
| rep_svtup_x8 | 77.8 | 78.3 | 43.5 | 55.4 | 52.7 / 52.6 | 20.0 | 37.3 | 232.6 | -134.9 |
| rep_svtdn_x8 | 92.6 | 88.8 | 82.7 | 51.3 | 32.4 / 32.3 | 1.1 | 66 100 | 178.9 | -122.7 |
| sky130_fd_sc_hd__inv_8 | 120.9 | 67.5 | 88.6 | 49.7 | 18.5 / 16.8 | 3.8 | 8.3 | 130.2 | -96.0 |

ss, 1.60 V, 100 C:

| cell | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | A rise / fall capacitance (fF) | leakage, A low (pW) | leakage, A high (pW) | rise_power (fJ) | fall_power (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| rep_lvt_x8 | 91.9 | 103.5 | 81.0 | 57.9 | 44.6 / 44.5 | 136.5 | 317 600 | 173.1 | -114.3 |
| rep_hvt_x8 | 101.5 | 115.7 | 54.6 | 71.4 | 36.6 / 36.5 | 25.2 | 22.5 | 148.9 | -88.7 |
| rep_mix30_x8 | 99.9 | 112.5 | 61.6 | 67.8 | 39.5 / 39.5 | 58.6 | 93 420 | 157.7 | -95.3 |
| rep_svtup_x8 | 92.1 | 109.1 | 47.2 | 69.0 | 51.8 / 51.7 | 136.5 | 40.4 | 184.3 | -102.3 |
| rep_svtdn_x8 | 114.0 | 115.8 | 101.5 | 65.5 | 31.6 / 31.6 | 20.4 | 202 600 | 139.2 | -96.0 |
| sky130_fd_sc_hd__inv_8 | 164.9 | 107.2 | 133.3 | 69.9 | 18.3 / 16.9 | 6 983 | 12 110 | 105.6 | -75.2 |

At tt every repeater rises faster than the kit's inverter, by 23 % (rep_svtdn_x8) to 39 % (rep_lvt_x8), and
falls 9 to 21 ps slower, for 1.8 to 3 times its input capacitance. The Envat cells pool ten fingers of 5.0 um
of pull-down against the kit's 5.2 um, and their pull-ups are sized for near-equal edges, while the kit's
inv_8 falls in about 0.56 of the time it takes to rise. Leakage follows the off devices of each state. A high
turns the pull-up off, so the cells with pfet_01v8_lvt pull-ups (rep_lvt_x8, rep_svtdn_x8 and the three
low-Vt fingers of rep_mix30_x8) leak 30 to 100 nW at tt, and those with pfet_01v8_hvt pull-ups leak tens of
pW. A low turns the pull-down off, and the nfet_01v8_lvt pull-downs leak about 20 pW against about 1 pW for
nfet_01v8. The kit's Liberty gives inv_8 several hundred times the leakage of rep_hvt_x8 at ss, where the
models give the HVt devices 2.0 pA/um (nfet_01v8) and 0.43 pA/um (pfet_01v8_hvt). The kit's file does not say
how its figures were made, so that comparison is of magnitude only.

## Time

One run of `taskset -c 0,1 .ci/run` on a clean clone of commit b29730a, with the machine otherwise idle,
took 51 s for the `make lib` stage, with `signoff extract` of the seven cells with a transistor. The
sessions below ran two at a time.

| cell | tt (s) | ss (s) |
|---|---|---|
| rep_lvt_x8 | 3.5 | 3.4 |
| rep_hvt_x8 | 4.4 | 4.3 |
| rep_mix30_x8 | 4.3 | 4.4 |
| rep_svtup_x8 | 6.1 | 5.8 |
| rep_svtdn_x8 | 3.1 | 3.3 |
| envat_tie | 0.3 | 0.3 |
| envat_stack_lvt_x8 | 23.8 | 23.1 |

envat_stack_lvt_x8 holds two stages, and each is timed with the other input low and high, so it runs four
times the transients of a repeater. The second computations of `make lib-figures` took 19 s, and the
sign-off's logic, liberty and arcs checks 30, 3 and 38 s of the whole run's 60 s, with checks running side
by side. The whole of `.ci/run` took 309 s.

## Reproduction

`make cells lib` writes build/lib and build/verilog, and `make views` copies them into lib/ and verilog/.
The tables above are printed by `python3 tests/lib/kit_point.py` from the committed Liberty and the kit's,
interpolating each table bilinearly between the four entries around the point and refusing a point outside
a table. The committed files are those that `make lib` wrote at commit 43df93c, and the sign-off's rebuilt
check of the run at b29730a found the rebuilt ones equal.
