# Kit comparison

The five drawn repeaters are set beside the kit's sky130_fd_sc_hd__inv_8 and sky130_fd_sc_hd__inv_16 in
the reference hop, 1 mm of minimum-width met3 driven by the cell into a copy of itself, at tt (1.80 V,
25 C) and ss (1.60 V, 100 C). Each kit inverter is given twice: extracted with resistance the same way as
the repeaters ("rc", kit_inv_8_rc and kit_inv_16_rc from `make lib`), which is the like-for-like figure,
and as signoff supplies it ("c"). Every figure in this report comes from one run,
`python3 studies/kit_compare/run.py` at commit 108c542 after `make cells lib wire`, described in the
section *Run*.

## Bench

The repeaters and sky130_fd_sc_hd__inv_8 are simulated in the hop decks benches/hop_CELL.sp, whose chains
and measurements are those of the section *Hop benches* of the manual *Envat library*. A repeater's
figures are those of the cell under test in its own deck, and the kit inverter's are those of its two
chains in hop_lvt_x8.sp. sky130_fd_sc_hd__inv_16 has a deck of its own,
studies/kit_compare/hop_inv_16.sp, with the same ramp, the same chain of a driving copy, the cell on its
own supply, a receiving copy and a hop after each, and the same measures, for both of its netlists.

The decks run through `signoff sim` on signoff/study.toml, a configuration of the study alone. It names
the five repeaters with parasitics "rc", includes the kit inverters' rc netlists and holds no
specification rows, so the study's decks stay out of the sign-off. Its corners are copied from the
specification, and the study stops if they differ. A repeater's area is its CELL.area_um2 from
`signoff run signoff/study.toml --only lvs`, and a kit cell's is the SIZE of its macro in the kit's LEF.

| figure | definition |
|---|---|
| tplh, tphl | 50 % at the cell's input to 50 % at the far end of its hop, for a rising and a falling output |
| tpd | mean of tplh and tphl |
| energy, rise and fall | charge from the cell's own supply times vdd, over the 1.5 ns after each input edge |
| energy per transition | mean of the two edges |
| leakage | the cell's supply current times vdd at the operating point of each input state, gmin 1e-15 S |
| area x delay | area times tpd |
| energy x delay | energy per transition times tpd |

The falling edge's energy is negative in every cell, as the manual explains.

## Area

| cell | area (um2) | from | over inv_8 | over inv_16 |
|---|---|---|---|---|
| rep_lvt_x8 | 27.53 | CELL.area_um2 | 2.44 | 1.37 |
| rep_hvt_x8 | 30.03 | CELL.area_um2 | 2.67 | 1.50 |
| rep_mix30_x8 | 32.53 | CELL.area_um2 | 2.89 | 1.62 |
| rep_svtup_x8 | 47.55 | CELL.area_um2 | 4.22 | 2.38 |
| rep_svtdn_x8 | 20.02 | CELL.area_um2 | 1.78 | 1.00 |
| sky130_fd_sc_hd__inv_8 | 11.26 | kit LEF, 4.14 by 2.72 um | 1.00 | 0.56 |
| sky130_fd_sc_hd__inv_16 | 20.02 | kit LEF, 7.36 by 2.72 um | 1.78 | 1.00 |

## Results at tt

| cell | netlist | tplh (ps) | tphl (ps) | tpd (ps) | energy, rise (fJ) | energy, fall (fJ) | energy per transition (fJ) | leakage, input 0 (nW) | leakage, input 1 (nW) | area x delay (um2 ns) | energy x delay (fJ ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rep_lvt_x8 | rc | 122.8 | 122.7 | 122.7 | 566.0 | -56.1 | 255.0 | 0.0200 | 103.5 | 3.38 | 31.3 |
| rep_hvt_x8 | rc | 124.4 | 119.2 | 121.8 | 507.2 | -29.8 | 238.7 | 0.00110 | 0.0208 | 3.66 | 29.1 |
| rep_mix30_x8 | rc | 124.4 | 120.8 | 122.6 | 528.7 | -37.3 | 245.7 | 0.00674 | 30.5 | 3.99 | 30.1 |
| rep_svtup_x8 | rc | 115.1 | 109.7 | 112.4 | 603.3 | -45.8 | 278.7 | 0.0200 | 0.0373 | 5.34 | 31.3 |
| rep_svtdn_x8 | rc | 151.4 | 151.6 | 151.5 | 479.8 | -36.4 | 221.7 | 0.00109 | 66.1 | 3.03 | 33.6 |
| sky130_fd_sc_hd__inv_8 | rc | 184.6 | 132.7 | 158.7 | 390.7 | -10.1 | 190.3 | 0.00166 | 0.0217 | 1.79 | 30.2 |
| sky130_fd_sc_hd__inv_8 | c | 154.0 | 112.8 | 133.4 | 390.6 | -10.1 | 190.3 | 0.00166 | 0.0217 | 1.50 | 25.4 |
| sky130_fd_sc_hd__inv_16 | rc | 137.4 | 94.0 | 115.7 | 498.3 | -22.5 | 237.9 | 0.00331 | 0.0434 | 2.32 | 27.5 |
| sky130_fd_sc_hd__inv_16 | c | 103.9 | 74.3 | 89.1 | 498.9 | -21.6 | 238.6 | 0.00332 | 0.0434 | 1.78 | 21.3 |

Over sky130_fd_sc_hd__inv_8 at tt:

| cell | tpd over rc | tpd over c | energy over rc | area x delay over rc | energy x delay over rc |
|---|---|---|---|---|---|
| rep_lvt_x8 | 0.774 | 0.920 | 1.340 | 1.89 | 1.04 |
| rep_hvt_x8 | 0.768 | 0.913 | 1.254 | 2.05 | 0.96 |
| rep_mix30_x8 | 0.773 | 0.919 | 1.291 | 2.23 | 1.00 |
| rep_svtup_x8 | 0.708 | 0.842 | 1.465 | 2.99 | 1.04 |
| rep_svtdn_x8 | 0.955 | 1.135 | 1.165 | 1.70 | 1.11 |

Over sky130_fd_sc_hd__inv_16 at tt:

| cell | tpd over rc | tpd over c | energy over rc | area x delay over rc | energy x delay over rc |
|---|---|---|---|---|---|
| rep_lvt_x8 | 1.061 | 1.377 | 1.072 | 1.46 | 1.14 |
| rep_hvt_x8 | 1.053 | 1.367 | 1.004 | 1.58 | 1.06 |
| rep_mix30_x8 | 1.060 | 1.376 | 1.033 | 1.72 | 1.09 |
| rep_svtup_x8 | 0.971 | 1.261 | 1.172 | 2.31 | 1.14 |
| rep_svtdn_x8 | 1.309 | 1.700 | 0.932 | 1.31 | 1.22 |

## Results at ss

| cell | netlist | tplh (ps) | tphl (ps) | tpd (ps) | energy, rise (fJ) | energy, fall (fJ) | energy per transition (fJ) | leakage, input 0 (nW) | leakage, input 1 (nW) | area x delay (um2 ns) | energy x delay (fJ ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rep_lvt_x8 | rc | 166.4 | 184.4 | 175.4 | 443.4 | -44.4 | 199.5 | 0.137 | 317.6 | 4.83 | 35.0 |
| rep_hvt_x8 | rc | 173.7 | 177.1 | 175.4 | 399.6 | -20.4 | 189.6 | 0.0252 | 0.0225 | 5.27 | 33.3 |
| rep_mix30_x8 | rc | 172.5 | 179.7 | 176.1 | 415.9 | -26.7 | 194.6 | 0.0586 | 93.4 | 5.73 | 34.3 |
| rep_svtup_x8 | rc | 159.8 | 161.2 | 160.5 | 474.7 | -31.4 | 221.7 | 0.136 | 0.0404 | 7.63 | 35.6 |
| rep_svtdn_x8 | rc | 205.6 | 228.1 | 216.9 | 376.6 | -28.6 | 174.0 | 0.0204 | 202.6 | 4.34 | 37.7 |
| sky130_fd_sc_hd__inv_8 | rc | 257.6 | 200.6 | 229.1 | 308.4 | -7.2 | 150.6 | 0.0417 | 0.0126 | 2.58 | 34.5 |
| sky130_fd_sc_hd__inv_8 | c | 222.6 | 176.2 | 199.4 | 308.4 | -7.1 | 150.7 | 0.0417 | 0.0126 | 2.25 | 30.0 |
| sky130_fd_sc_hd__inv_16 | rc | 184.0 | 137.8 | 160.9 | 393.5 | -15.9 | 188.8 | 0.0835 | 0.0252 | 3.22 | 30.4 |
| sky130_fd_sc_hd__inv_16 | c | 146.8 | 114.2 | 130.5 | 394.2 | -15.1 | 189.5 | 0.0835 | 0.0252 | 2.61 | 24.7 |

Over sky130_fd_sc_hd__inv_8 at ss:

| cell | tpd over rc | tpd over c | energy over rc | area x delay over rc | energy x delay over rc |
|---|---|---|---|---|---|
| rep_lvt_x8 | 0.766 | 0.880 | 1.325 | 1.87 | 1.01 |
| rep_hvt_x8 | 0.766 | 0.880 | 1.259 | 2.04 | 0.96 |
| rep_mix30_x8 | 0.769 | 0.883 | 1.292 | 2.22 | 0.99 |
| rep_svtup_x8 | 0.701 | 0.805 | 1.472 | 2.96 | 1.03 |
| rep_svtdn_x8 | 0.947 | 1.088 | 1.155 | 1.68 | 1.09 |

Over sky130_fd_sc_hd__inv_16 at ss:

| cell | tpd over rc | tpd over c | energy over rc | area x delay over rc | energy x delay over rc |
|---|---|---|---|---|---|
| rep_lvt_x8 | 1.090 | 1.344 | 1.057 | 1.50 | 1.15 |
| rep_hvt_x8 | 1.090 | 1.344 | 1.004 | 1.64 | 1.09 |
| rep_mix30_x8 | 1.095 | 1.349 | 1.031 | 1.78 | 1.13 |
| rep_svtup_x8 | 0.998 | 1.230 | 1.174 | 2.37 | 1.17 |
| rep_svtdn_x8 | 1.348 | 1.661 | 0.922 | 1.35 | 1.24 |

## What the comparison shows

Like for like, every repeater is faster than sky130_fd_sc_hd__inv_8. rep_lvt_x8, rep_hvt_x8 and
rep_mix30_x8 take 0.77 of its hop delay at both corners, rep_svtup_x8 0.71 and 0.70, and rep_svtdn_x8
0.955 and 0.947. They pay for it in energy (1.16 to 1.47 times inv_8's per transition) and in area (1.8
to 4.2 times), so their area x delay is 1.7 to 3.0 times inv_8's, while their energy x delay stays within
0.96 to 1.11 of it. rep_hvt_x8 has the least energy x delay of the repeaters, 0.96 of inv_8's at both
corners, and rep_mix30_x8 is level with inv_8.

sky130_fd_sc_hd__inv_16 is the closer match in speed. rep_svtup_x8 is the only repeater as fast (0.97 of
its tpd at tt and 1.00 at ss), and rep_lvt_x8, rep_hvt_x8 and rep_mix30_x8 are 5 to 6 % slower at tt and
9 to 10 % slower at ss, at 1.00 to 1.07 of its energy. inv_16 is as large as rep_svtdn_x8 (20.02 um2) and
smaller than every other repeater. On rc, inv_16 has the least energy x delay of every cell and inv_8 the
least area x delay, at both corners. The repeaters earn their place by their threshold flavours, not by
speed for the area.

Against the kit inverters as signoff supplies them, every repeater's tpd ratio is 19 % higher over inv_8
at tt and 15 % at ss, and 30 % and 23 % higher over inv_16, because the "c" netlist leaves out the kit
cell's contact, li1 and poly resistance. That resistance costs inv_8 158.7 against 133.4 ps at tt and
inv_16 115.7 against 89.1 ps, 1.19 and 1.30 times, about as much as the repeaters lose on their own rc
netlists (1.23 to 1.28 times in the report *Pull-up sizing*, section *Cells with the pull-up band*). The
c figures show the size of that error, and only the rc columns compare like with like.

rep_hvt_x8 leaks as little as the kit inverters, which use the same nfet_01v8 and pfet_01v8_hvt, 1.10 and
20.8 pW in its two states at tt against 1.66 and 21.7 pW for inv_8. A low-Vt pull-up leaks far more with
the input at 1. rep_lvt_x8 leaks 103.5 nW there at tt, about five thousand times rep_hvt_x8, rep_svtdn_x8
66.1 nW and rep_mix30_x8 30.5 nW. rep_svtup_x8, with its low-Vt pull-down, leaks 20.0 pW with the input
at 0.

## Stretch rows

These rows of the specification are printed and gate nothing. The figures are those of the hop decks'
post script in the same run, and the paper's are those that the rows quote from *A New Threshold Voltage
Assignment Scheme for Runtime Leakage Reduction in On-Chip Repeaters*.

| row | paper or target | bound | tt | ss |
|---|---|---|---|---|
| hvt_x8_slower (rep_hvt_x8 tpd over rep_lvt_x8) | HVt 12 to 15 % slower | at least 1.12 | 0.992 | 1.000 |
| mix30_x8_midway (rep_mix30_x8 tpd over the mean of rep_lvt_x8 and rep_hvt_x8) | alpha = 0.3 meets it | at most 1.0 | 1.003 | 1.004 |
| lvt_x8_energy (energy over inv_8, rc) | | at most 1.2 | 1.340 | 1.325 |
| hvt_x8_energy | | at most 1.2 | 1.254 | 1.259 |
| mix30_x8_energy | | at most 1.2 | 1.291 | 1.292 |
| svtup_x8_energy | | at most 1.2 | 1.465 | 1.472 |
| svtdn_x8_energy | | at most 1.2 | 1.165 | 1.155 |
| spn_x8_leak (rep_spn_x8 leakage over rep_lvt_x8) | SPNVt 0.763 | at most 0.763 | no cell | no cell |

In SKY130 rep_hvt_x8 is not slower than rep_lvt_x8. It is 0.8 % faster at tt and equal at ss, while the
paper has HVt 12 to 15 % slower. The next section gives the reason in device terms.

With its two ends that close, the midway target is their common delay, and rep_mix30_x8 lies 0.3 % over
it at tt (122.6 against 122.3 ps) and 0.4 % at ss. Its three low-Vt fingers therefore buy no speed, and
the midway rule is left to choose alpha on differences of a fraction of a percent. The alpha study, still
pending, is where mixes other than 0.3 are measured.

Every repeater but rep_svtdn_x8 spends more than 1.2 times inv_8's energy per transition. The rising
edge's energy is the capacitance that the cell switches times vdd^2, and the repeaters switch 148 to 186
fF at tt (their rising energy over vdd^2) against 121 fF for inv_8. Each drives a copy of itself, and
their pull-ups, sized for equal edges into the hop, are 1.2 to 4.5 times inv_8's 8 um (table below).
rep_hvt_x8's input is 37.2 fF and rep_lvt_x8's 45.6 fF, against 19.1 fF for inv_8. rep_svtdn_x8, with
the narrowest pull-up (9.5 um), is the one under the bound. The energy buys delay, since the four cells
over the bound take 0.71 to 0.77 of inv_8's tpd.

rep_spn_x8 is not drawn, so spn_x8_leak has no figure and its rows stay pending. rep_svtdn_x8 has the same
devices, nfet_01v8 under pfet_01v8_lvt, and gives 0.638 of rep_lvt_x8's leakage at both corners
(leak_over_lvt of hop_svtdn_x8), which is under the paper's 0.763, but rep_spn_x8 may be sized
differently.

## Why rep_hvt_x8 and rep_lvt_x8 are equal

The deck studies/kit_compare/devices.sp, run in the same `signoff sim`, repeats the hop chains of
rep_lvt_x8, rep_hvt_x8 and inv_8 (rc) with a 0 V probe at the middle cell's input and at the receiver's,
and holds a copy of each cell with its output at the other rail for its on-currents. Its delays equal the
hop decks' within 0.0003 %. The widths and lengths below are summed from the netlists that signoff
simulated, each repeater's from its hop run and the kit inverters' from their rc netlists.

| cell | model | total width (um) | length (um) |
|---|---|---|---|
| rep_lvt_x8 | nfet_01v8_lvt | 5.00 | 0.15 |
| rep_lvt_x8 | pfet_01v8_lvt | 14.79 | 0.35 |
| rep_hvt_x8 | nfet_01v8 | 5.00 | 0.15 |
| rep_hvt_x8 | pfet_01v8_hvt | 23.70 | 0.15 |
| rep_mix30_x8 | nfet_01v8 | 3.50 | 0.15 |
| rep_mix30_x8 | nfet_01v8_lvt | 1.50 | 0.15 |
| rep_mix30_x8 | pfet_01v8_hvt | 16.59 | 0.15 |
| rep_mix30_x8 | pfet_01v8_lvt | 4.44 | 0.35 |
| rep_svtup_x8 | nfet_01v8_lvt | 5.00 | 0.15 |
| rep_svtup_x8 | pfet_01v8_hvt | 36.12 | 0.15 |
| rep_svtdn_x8 | nfet_01v8 | 5.00 | 0.15 |
| rep_svtdn_x8 | pfet_01v8_lvt | 9.50 | 0.35 |
| sky130_fd_sc_hd__inv_8 | nfet_01v8 | 5.20 | 0.15 |
| sky130_fd_sc_hd__inv_8 | pfet_01v8_hvt | 8.00 | 0.15 |
| sky130_fd_sc_hd__inv_16 | nfet_01v8 | 10.40 | 0.15 |
| sky130_fd_sc_hd__inv_16 | pfet_01v8_hvt | 16.00 | 0.15 |

| corner | cell | pull-down, input at vdd (uA) | pull-down, input at vdd/2 (uA) | pull-up, input at 0 (uA) | pull-up, input at vdd/2 (uA) | input (fF) | switched on the rising edge (fF) | input falling, 10-90 (ps) | input rising, 10-90 (ps) | tplh (ps) | tphl (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | rep_lvt_x8 | 2393 | 402 | 2216 | 444 | 45.6 | 174.7 | 136.8 | 185.8 | 122.8 | 122.7 |
| tt | rep_hvt_x8 | 2022 | 208 | 2828 | 67 | 37.2 | 156.5 | 152.3 | 125.2 | 124.4 | 119.2 |
| tt | sky130_fd_sc_hd__inv_8 | 2006 | 213 | 928 | 28 | 19.1 | 120.6 | 122.1 | 273.3 | 184.6 | 132.7 |
| ss | rep_lvt_x8 | 1394 | 119 | 1449 | 285 | 44.6 | 173.2 | 191.2 | 235.4 | 166.4 | 184.4 |
| ss | rep_hvt_x8 | 1166 | 58 | 1897 | 39 | 36.5 | 156.1 | 215.8 | 152.0 | 173.7 | 177.1 |
| ss | sky130_fd_sc_hd__inv_8 | 1216 | 70 | 601 | 14 | 18.7 | 120.5 | 166.6 | 353.9 | 257.6 | 200.6 |

The input capacitance is the charge into the cell's input over each edge, over vdd, as the mean of the two
edges. The receiver's input in the hop gives the same figure within 0.01 fF. The switched capacitance is
the charge from the cell's supply over its rising edge, over vdd. The input edges are those at the middle
cell's input, driven by the driving copy through its hop.

The low threshold gains rep_lvt_x8 little in SKY130, for three reasons.

- The kit's pfet_01v8_lvt is 0.35 um long, against 0.15 um for pfet_01v8_hvt. In these cells a um of its
  width carries 150 uA at full gate drive against 119 uA, a quarter more, for 2.3 times the gate length.
  Sized for equal edges, rep_lvt_x8 has 14.79 um of pull-up against 23.70 um, which gives 22 % less
  current with the input at 0 (2216 against 2828 uA at tt). With the input at vdd/2, where the low
  threshold counts, it gives 6.6 times more (444 against 67 uA).
- The long gates make rep_lvt_x8's input 22 % larger (45.6 against 37.2 fF at tt). Each cell drives a copy
  of itself, so rep_lvt_x8 switches 174.7 fF on its rising edge against 156.5 fF, 12 % more, although the
  1 mm of met3 is the same 85.7 fF in both (manual *Envat library*, section *Hop benches*).
- The larger input also slows the edge that drives the cell. The driving copy's weaker pull-up charges
  it, so rep_lvt_x8's input rises in 185.8 ps against 125.2 ps at tt.

The two edges then go opposite ways. The rising output gains from the pull-up that turns on early and
from a faster falling input (136.8 against 152.3 ps), and is 1.3 % faster than rep_hvt_x8's (122.8
against 124.4 ps). The falling output has 18 % more pull-down current (2393 against 2022 uA) and nearly
twice as much at mid input, but 12 % more capacitance and the slow rising input, and is 2.9 % slower
(122.7 against 119.2 ps). Their means lie 0.8 % apart at tt. At ss the same split is larger on each edge
(4.2 % faster rising, 4.1 % slower falling) and the means are equal, 175.4 ps. What the low threshold
gains is spent on the longer gate that the kit's low-Vt pfet needs, in the cell's own pull-up and in the
input of the copy that it drives.

## Run

`python3 studies/kit_compare/run.py`, which `make studies` calls after `make cells lib`, was run at commit
108c542 on a build of `make cells lib wire`. It runs `signoff run signoff/study.toml --only lvs --out
build/kit_compare/lvs`, which ended SIGNOFF PARTIAL with lvs passed, and `signoff sim signoff/study.toml`
on the five hop decks, hop_inv_16 and devices at tt and ss, three runs at a time, each ngspice on one
thread, in build/kit_compare/sim. It then reads every run's log and prints the tables above. The whole
study took 64 s of wall time. A run at d4f9716, which lacked the widths of rep_mix30_x8, rep_svtup_x8,
rep_svtdn_x8 and inv_16, gave the same figures in 65 s.

The study fails when a signoff command exits non-zero, when a run stopped before its closing line, when a
measure is missing, unreadable or failed, when a delay, a leakage or a rising edge's energy is not
positive, when an area is missing from signoff's report or the kit's LEF, when a stretch row is not in the
specification, and when the corners of signoff/study.toml differ from the specification's. A chain that
appears in more than one run must agree with its own: the kit inverter in the five hop decks, rep_lvt_x8
and rep_hvt_x8 in every deck against their own decks, and the probed chains of devices.sp against the hop
decks. Delays and energies must agree within 0.1 % and leakage within 2 %, because a state of 1 pW is
close to ngspice's current tolerance at the operating point. In this run they agree within 0.0003 % and
0.87 % (rep_hvt_x8 with its input at 0 at tt, in hop_mix30_x8 against hop_hvt_x8). The tests are in
studies/kit_compare/test_run.py.
