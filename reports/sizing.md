# Pull-up sizing

Each Envat flavour has its pull-up width per finger (Wp) sized for equal rising and falling delay into the
reference hop, and the width that minimises the mean of the two delays is given beside it. The flavours follow
*A New Threshold Voltage Assignment Scheme for Runtime Leakage Reduction in On-Chip Repeaters* (sections 2.2
and 3). The first figures are from schematic netlists at tt. The section *Sizing on rc extractions* repeats
the sizing on the netlists that `signoff extract` writes with resistance, and sets the library's widths.

| flavour | pull-down | pull-up |
|---|---|---|
| lvt | nfet_01v8_lvt, L 0.15 um | pfet_01v8_lvt, L 0.35 um |
| hvt | nfet_01v8, L 0.15 um | pfet_01v8_hvt, L 0.15 um |
| svtup | nfet_01v8_lvt, L 0.15 um | pfet_01v8_hvt, L 0.15 um |
| svtdn | nfet_01v8, L 0.15 um | pfet_01v8_lvt, L 0.35 um |

## Bench

A cell is ten fingers in parallel. A finger is one pull-down gate of width Wn and a pull-up of total width Wp,
drawn as two equal gates. Diffusion areas and perimeters are those of the kit's xschem symbols for one unshared
gate. The chain is a 50 ps (10-90) ramp into a copy of the cell, a hop, the cell under test, a hop, a second
copy and a last hop, with all three cells sized alike. The hop is 1 mm of minimum-width met3 as ten pi sections
of 156.7 ohm and 0.0857 pF in total. Delay runs from 50 % at the input of the cell under test to 50 % at the
far end of its hop, with tplh for the rising output and tphl for the falling one. The models are the kit's
combined library, section tt, at 1.80 V and 25 C.

Every flavour runs in one ngspice session that loops over Wn (0.50, 0.52 and 0.42 um) and Wp (0.84 um, then
0.9 to 5.0 um in steps of 0.1 um) with alterparam and reset. 0.84 um is the smallest Wp whose two gates meet the
0.42 um minimum width. The equal-edge Wp is interpolated linearly where tplh - tphl changes sign. The
least-mean Wp is the vertex of a parabola through the least sampled mean and its two neighbours.

A cell pools the pull-ups of its ten fingers into the fewest equal gates of the band across VPWR that hold
them, with 10 x Wp taken to the 0.005 um grid, and every gate must stay at least 0.42 um wide. The band of each
flavour comes from the generator's template through `envat template`: 2.47 um, or 2.19 um where nfet_01v8_lvt
pull-downs lie under pfet_01v8_hvt gates. The gate counts below are those of an x8 cell.

rep_mix30_x8 runs in a session of its own, with three lvt fingers and seven hvt fingers at the equal-edge Wp
of each flavour at Wn 0.50 um, to show the skew that its mix of flavours gives.

## Results

Wn 0.50 um is the main case. Its 5.0 um of pull-down per cell is within the 20 % allowed below
sky130_fd_sc_hd__inv_8 (5.2 um).

| flavour | equal-edge Wp (um) | Wp/Wn | tplh (ps) | tphl (ps) | least-mean Wp (um) | mean (ps) | band (um) | band gates, ten fingers |
|---|---|---|---|---|---|---|---|---|
| lvt | 1.44 | 2.88 | 108.0 | 108.0 | 2.40 | 104.5 | 2.470 | 6 |
| hvt | 2.37 | 4.74 | 106.4 | 106.4 | 3.19 | 104.6 | 2.470 | 10 |
| svtup | 3.61 | 7.21 | 93.3 | 93.3 | 3.22 | 93.0 | 2.190 | 17 |
| svtdn | 0.96 | 1.92 | 132.5 | 132.5 | 2.45 | 116.2 | 2.470 | 4 |

Wn 0.52 um (5.2 um per cell, as in sky130_fd_sc_hd__inv_8):

| flavour | equal-edge Wp (um) | Wp/Wn | tplh (ps) | tphl (ps) | least-mean Wp (um) | mean (ps) | band (um) | band gates, ten fingers |
|---|---|---|---|---|---|---|---|---|
| lvt | 1.51 | 2.91 | 105.7 | 105.7 | 2.43 | 102.7 | 2.470 | 7 |
| hvt | 2.47 | 4.76 | 104.3 | 104.3 | 3.23 | 102.9 | 2.470 | 11 |
| svtup | 3.79 | 7.29 | 91.6 | 91.6 | 3.26 | 91.2 | 2.190 | 18 |
| svtdn | 0.99 | 1.91 | 129.6 | 129.6 | 2.46 | 114.6 | 2.470 | 5 |

Wn 0.42 um (4.2 um per cell, the smallest width the models accept):

| flavour | equal-edge Wp (um) | Wp/Wn | tplh (ps) | tphl (ps) | least-mean Wp (um) | mean (ps) | band (um) | band gates, ten fingers |
|---|---|---|---|---|---|---|---|---|
| lvt | 1.16 | 2.77 | 120.1 | 120.1 | 2.31 | 113.1 | 2.470 | 5 |
| hvt | 1.93 | 4.59 | 118.0 | 118.0 | 3.00 | 113.8 | 2.470 | 8 |
| svtup | 2.89 | 6.88 | 102.3 | 102.3 | 3.04 | 102.2 | 2.190 | 14 |
| svtdn | 0.80 (extrapolated) | 1.91 | 148.5 | 148.5 | 2.34 | 124.8 | 2.470 | 4 |

svtdn at Wn 0.42 um already falls faster than it rises at Wp 0.84 um, so its equal-edge point is extrapolated
from the first two points of the sweep. That pull-up is a single gate narrower than 0.84 um, which the
two-gate bench does not model.

Mixed cells at the equal-edge widths of their flavours, Wn 0.50 um:

| cell | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| rep_mix30_x8 | 105.9 | 105.9 | 0.0 |

Each flavour is sized for equal edges, so the mix of three lvt and seven hvt fingers keeps its edges equal to
0.1 ps, between the lvt (108.0 ps) and hvt (106.4 ps) cells.

## Choice for the library

This was the first choice, which the section *Sizing on rc extractions* revises for rep_lvt_x8, the low-Vt
fingers of rep_mix30_x8 and rep_svtdn_x8. The x8 cells use Wn 0.50 um and the equal-edge Wp of that case.
rep_lvt_x8 pools ten fingers of 1.44 um into six pfet_01v8_lvt band gates of 2.40 um, rep_hvt_x8 ten of
2.37 um into ten pfet_01v8_hvt gates of 2.37 um, rep_svtup_x8 ten of 3.61 um into seventeen gates of
2.125 um, and rep_svtdn_x8 ten of 0.96 um into four pfet_01v8_lvt gates of 2.40 um. rep_mix30_x8 takes the lvt and hvt widths for its fingers. Wn 0.42 um would
save two band gates in rep_hvt_x8, but it is 11 % slower. In the
same chain the kit's sky130_fd_sc_hd__inv_8 gives tplh 145.4 ps and tphl 106.2 ps (mean 125.8 ps, from a
deck of this chain with the kit cell's schematic), so both x8 cells at Wn 0.50 um lie near 0.85 of its
mean delay.

## Hand check

The hvt falling delay at Wn 0.50 um and the equal-edge Wp of 2.37 um is compared with equation (1) of the
paper's section 3.2, with Rd = 0.8 Vdd / (W Idsat) and the device figures measured earlier at W = 1 um (Idsat
477 uA/um for nfet_01v8 and 134 uA/um for pfet_01v8_hvt, gate capacitance 1.26 and 1.00 fF/um). The pull-down
gives 604 ohm and the receiver's gates 30.0 fF, so the step-input delay is 56.6 ps. The input of the cell under
test is a slow ramp, and equation (1) leaves that out. A ramp of length T adds about T/4 to a step-input delay,
the slope term of the alpha-power model for a threshold near 0.4 Vdd. The ramp's 10-90 time is estimated as
2.2 times the Elmore constant of the driving copy's pull-up (453 ohm) through the hop into the same gates, and
T as that time over 0.8.

| figure (ps) | hand | simulated |
|---|---|---|
| tphl, step input | 56.6 | |
| input 10-90, rising | 140.5 | 103.9 |
| tphl with the input ramp | 100.5 | 106.4 |
| tplh with the input ramp | 100.4 | 106.4 |
| tphl, step figure with the simulated input ramp | 89.0 | 106.4 |

The simulated tphl is 1.06 times the hand figure. The hand ramp is about 35 % longer than the simulated one,
and the hand figure leaves out the drain capacitance, so the two errors partly cancel. With the simulated ramp
in place of the hand one, the ratio is 1.20. A factor of 2 in either direction would fall outside the band of
0.7 to 1.4 that the script enforces. Swapped edges are caught at the ends of the sweep, where the step
figures differ most. At Wp 0.84 um the hand step figures put tplh 46.8 ps above tphl and the simulation puts it
41.4 ps above. At Wp 5.00 um they put it 38.1 ps and 20.5 ps below. The script fails if either sign disagrees.

## Observations

The equal-edge ratios are far from the ratio of the devices' Idsat. hvt needs Wp/Wn 4.74 against an Idsat
ratio of 477/134, and svtup 7.21 against 545/134, while lvt (2.88) and svtdn (1.92) need less than theirs
(545/162 and 477/162). At the hvt equal-edge point the input of the cell under test rises in 103.9 ps and falls
in 127.0 ps (10-90). A high-threshold pull-up turns on later in such a ramp than a low-threshold one, which is
the likely reason.

lvt is no faster than hvt in this bench. Their least means are 104.5 and 104.6 ps, and at equal edges lvt is
the slower (108.0 against 106.4 ps). pfet_01v8_lvt at L 0.35 um gives 162 uA/um for 2.33 fF/um of gate, against
134 uA/um for 1.00 fF/um in pfet_01v8_hvt. That gate load is the likely reason that the gain of nfet_01v8_lvt
is lost. svtup is the fastest flavour at 93.0 ps. This bears on the alpha study, whose target lies midway between LVt and HVt.

The least-mean Wp of svtup lies below its equal-edge Wp, so equal edges cost it width. The equal-edge svtdn is
the slowest cell (132.5 ps), and at its least-mean Wp of 2.45 um it reaches 116.2 ps.

A strip facing another flavour costs a gate only where the equal-edge Wp sits just under a multiple of the
longer strip: svtdn at Wn 0.50 and 0.52 um, svtup at Wn 0.52 um and hvt at Wn 0.42 um.

## Reproduction

The figures come from `python3 benches/sizing/run.py`, with PDK_ROOT set and envat built by `make cells`. The
script runs benches/sizing/lvt.sp, hvt.sp, svtup.sp and svtdn.sp, which include cell.sp, chain.sp and sweep.sp,
and mix30.sp, two at a time, each in its own folder build/sizing/NAME with its log. It prints the tables above
and the hand check. It exits non-zero when a session fails, stops before its closing line or leaves a measure
out, and when the hand check fails. One run of the decks and script of commit b355bb9, on a machine busy with
other runs, took sessions of 373 to 469 s for the 129 points of each flavour and 43 s for rep_mix30_x8.

## Delay on extracted netlists

The delays above come from schematic netlists. Here each repeater runs on the netlists that `signoff extract`
writes from its layout, once with capacitance only ("c") and once with the resistance of contacts, li1 and poly
as well ("rc"). Three more netlists keep the rc resistors of one kind of net and short the others: A alone, Y
alone, and the supplies (VGND, VPWR, VNB and VPB) alone. A shorted net's nodes are merged into its port, and a
capacitor left between two pieces of one shorted net is dropped.

The chain is that of the Bench section above, built from the extracted netlists and driven by a 100 ps (10-90)
ramp. The three copies in a chain are the same netlist. Every variant of a cell has a chain of its own on its
own supplies, and all of them run in one transient of one ngspice session, so the models load once. Magic gives
each repeater a single VGND port, tied to each of its two rail pieces by 0.34 ohm, and the bench ties that port
to the chain's ground as a row's rails would. The extraction of sky130_fd_sc_hd__inv_8 held no resistor in
either form in the runs of this section, so the kit's figure is its c chain alone. From commit 453a8bc the
configuration names the kit inverter, which then has an rc extraction too (section *Sizing on rc
extractions*).

### Cells on two half-row pull-up strips

These are rep_hvt_x8 and rep_lvt_x8 as drawn with their pull-ups in two half-row strips, 17 sites and 42.54 um2
each, built by `make cells` at commit eb20acb.

| cell | extraction | tplh (ps) | tphl (ps) | tpd (ps) | tpd over c |
|---|---|---|---|---|---|
| rep_hvt_x8 | c | 106.4 | 108.0 | 107.2 | 1.000 |
| rep_hvt_x8 | rc | 127.9 | 127.1 | 127.5 | 1.190 |
| rep_hvt_x8 | rc A only | 108.0 | 109.3 | 108.6 | 1.014 |
| rep_hvt_x8 | rc Y only | 113.9 | 112.6 | 113.2 | 1.057 |
| rep_hvt_x8 | rc supplies only | 118.7 | 121.2 | 120.0 | 1.120 |
| rep_lvt_x8 | c | 107.3 | 107.7 | 107.5 | 1.000 |
| rep_lvt_x8 | rc | 132.9 | 132.4 | 132.6 | 1.234 |
| rep_lvt_x8 | rc A only | 109.0 | 110.0 | 109.5 | 1.018 |
| rep_lvt_x8 | rc Y only | 121.4 | 117.2 | 119.3 | 1.110 |
| rep_lvt_x8 | rc supplies only | 117.4 | 120.4 | 118.9 | 1.106 |
| sky130_fd_sc_hd__inv_8 | c | 154.0 | 112.9 | 133.4 | 1.000 |

The split gives the tpd that each variant adds to the c chain, with its share of the whole rc addition.

| cell | rc (ps) | A only (ps) | Y only (ps) | supplies only (ps) | sum of the three (ps) |
|---|---|---|---|---|---|
| rep_hvt_x8 | 20.4 | 1.5 (7 %) | 6.1 (30 %) | 12.8 (63 %) | 20.3 (100 %) |
| rep_lvt_x8 | 25.1 | 2.0 (8 %) | 11.8 (47 %) | 11.4 (45 %) | 25.1 (100 %) |

rep_hvt_x8 is 19 % slower on its rc extraction than on its c one, and rep_lvt_x8 23 %. In rep_hvt_x8 the
supplies' resistors cost the most and Y's about half as much, while in rep_lvt_x8 Y and the supplies cost about
the same. A's resistors add under 2 ps in both cells. The three single-net additions sum to the whole rc
addition within 0.1 ps, so the nets act nearly independently. On their rc extractions the two repeaters take
0.96 and 0.99 of the kit inverter's tpd on its own extraction, whose rising edge is 41 ps slower than its
falling one.

### Cells with the pull-up band

These are the cells as drawn now, with each flavour's pull-ups pooled into one band across VPWR, built by
`make cells` at commit 44de754. rep_hvt_x8 is 12 sites (30.03 um2) and rep_lvt_x8 11 (27.53 um2), 29 % and
35 % less than on two strips.

| cell | extraction | tplh (ps) | tphl (ps) | tpd (ps) | tpd over c |
|---|---|---|---|---|---|
| rep_hvt_x8 | c | 102.0 | 101.5 | 101.8 | 1.000 |
| rep_hvt_x8 | rc | 128.7 | 124.7 | 126.7 | 1.245 |
| rep_hvt_x8 | rc A only | 106.7 | 105.3 | 106.0 | 1.042 |
| rep_hvt_x8 | rc Y only | 112.6 | 108.8 | 110.7 | 1.088 |
| rep_hvt_x8 | rc supplies only | 113.4 | 113.6 | 113.5 | 1.116 |
| rep_lvt_x8 | c | 103.1 | 102.6 | 102.9 | 1.000 |
| rep_lvt_x8 | rc | 128.9 | 129.2 | 129.1 | 1.255 |
| rep_lvt_x8 | rc A only | 108.0 | 108.7 | 108.3 | 1.053 |
| rep_lvt_x8 | rc Y only | 115.0 | 110.9 | 112.9 | 1.098 |
| rep_lvt_x8 | rc supplies only | 112.5 | 114.5 | 113.5 | 1.104 |
| rep_mix30_x8 | c | 102.4 | 102.0 | 102.2 | 1.000 |
| rep_mix30_x8 | rc | 129.7 | 128.7 | 129.2 | 1.264 |
| rep_svtup_x8 | c | 91.0 | 91.3 | 91.2 | 1.000 |
| rep_svtup_x8 | rc | 119.5 | 114.6 | 117.1 | 1.284 |
| rep_svtdn_x8 | c | 124.6 | 123.8 | 124.2 | 1.000 |
| rep_svtdn_x8 | rc | 152.6 | 153.4 | 153.0 | 1.232 |
| sky130_fd_sc_hd__inv_8 | c | 154.0 | 112.9 | 133.4 | 1.000 |

| cell | rc (ps) | A only (ps) | Y only (ps) | supplies only (ps) | sum of the three (ps) |
|---|---|---|---|---|---|
| rep_hvt_x8 | 24.9 | 4.2 (17 %) | 8.9 (36 %) | 11.8 (47 %) | 24.9 (100 %) |
| rep_lvt_x8 | 26.2 | 5.5 (21 %) | 10.1 (38 %) | 10.7 (41 %) | 26.2 (100 %) |
| rep_mix30_x8 | 26.9 | 4.8 (18 %) | 11.0 (41 %) | 11.3 (42 %) | 27.0 (100 %) |
| rep_svtup_x8 | 25.9 | 5.7 (22 %) | 10.0 (39 %) | 9.8 (38 %) | 25.5 (98 %) |
| rep_svtdn_x8 | 28.8 | 6.7 (23 %) | 9.7 (34 %) | 12.4 (43 %) | 28.9 (100 %) |

The band saves a third of the area at no cost in speed. On the c extraction the new rep_hvt_x8 and rep_lvt_x8
are 5 and 4 % faster than on two strips, because their wiring is shorter, and on the rc extraction they take
126.7 and 129.1 ps against 127.5 and 132.6 ps before. Both still lie under the kit inverter's 133.4 ps.
rep_svtdn_x8 does not. Its equal-edge pull-up of 0.96 um a finger makes it the slowest cell, 124.2 ps on c
and 153.0 ps on rc, 1.15 of the kit inverter, so the speed rows of rep_svtdn_x8 and rep_spn_x8, which allow
1.05 of the kit, would fail as it is drawn. Its least-mean Wp of 2.45 um gives 116.2 ps on the schematic, and
the sizing on extracted netlists has to choose its pull-up for both speed and skew.

The rc chain is not within 5 % of the c chain, which the band was meant to reach: rep_hvt_x8 is 24 % slower on
rc and rep_lvt_x8 25 %, against 19 and 23 % on two strips. Much of the difference is in the diffusion contacts,
which no routing can shorten. Magic's extraction takes 185 ohm for a licon on n-diffusion and 585 ohm on
p-diffusion, and a 0.50 um pull-down strip holds one licon a contact. The contact deck of commit 2a12621, with
the contacts of these cells (six licons on VGND and six on Y in the pull-down strips of rep_hvt_x8, 42 on VPWR
and 35 on Y in its band) put into each finger of the schematic chain, made it 8.3 % slower (tpd 109.8 to 118.9
ps). That deck ran its pull-ups at Wp 1.8 um rather than 2.37 um (see Contacts in the schematic chain below),
so the figure is of that width. A router cost that made li1 six times as dear as met1 took the added tpd of rep_hvt_x8 from 24.9 to 22.7
ps, but its met1 left holes under m1.7 in two cells, so the cells keep the router's costs as they were.

### Wide pull-down sources, and Y tied in each half row

Two changes to the cells followed, with their areas and the band as they were. Y is routed as two nets, one in
each half row, with each band drain column a pin of both, so that every column meets Y at both its ends.
Before, the upper pull-down strip reached Y down the li1 of one band drain column, 2.4 um of it, and most
columns met Y at their lower end alone. And a source contact between two pull-down gates, which carries the
current of both through one licon, holds three licon columns side by side where the cell's width leaves room,
and its drain contacts one (report *Template*, Along x). The cells were built by `make cells` at commit
9b866f1.

| cell | pull-down contacts, sources and drains | pull-down licons, VGND and Y | band licons, VPWR and Y |
|---|---|---|---|
| rep_hvt_x8 | 3 and 1 columns | 14 and 6 | 42 and 35 |
| rep_lvt_x8 | 3 and 1 columns | 14 and 6 | 28 and 21 |
| rep_mix30_x8 | 3 and 1 columns | 14 and 6 | 40 and 34 |
| rep_svtup_x8 | 3 and 1 columns | 14 and 6 | 54 and 54 |
| rep_svtdn_x8 | 1 and 1 columns | 6 and 6 | 21 and 14 |

rep_svtdn_x8 keeps one column in every contact, because three and one would take it from 8 sites to 11, and
two and one to 9. The cells test `licons_by_net_of_every_repeater` holds these counts, and `envat cells`
prints the plan that each cell takes.

| cell | extraction | tplh (ps) | tphl (ps) | tpd (ps) | tpd over c |
|---|---|---|---|---|---|
| rep_hvt_x8 | c | 103.0 | 102.5 | 102.8 | 1.000 |
| rep_hvt_x8 | rc | 124.4 | 119.2 | 121.8 | 1.185 |
| rep_hvt_x8 | rc A only | 107.8 | 106.5 | 107.1 | 1.043 |
| rep_hvt_x8 | rc Y only | 110.9 | 107.3 | 109.1 | 1.062 |
| rep_hvt_x8 | rc supplies only | 111.5 | 110.4 | 111.0 | 1.080 |
| rep_lvt_x8 | c | 104.0 | 103.5 | 103.8 | 1.000 |
| rep_lvt_x8 | rc | 123.7 | 122.4 | 123.1 | 1.186 |
| rep_lvt_x8 | rc A only | 109.0 | 109.7 | 109.3 | 1.054 |
| rep_lvt_x8 | rc Y only | 111.3 | 108.2 | 109.7 | 1.058 |
| rep_lvt_x8 | rc supplies only | 111.6 | 111.3 | 111.5 | 1.074 |
| rep_mix30_x8 | c | 103.5 | 103.1 | 103.3 | 1.000 |
| rep_mix30_x8 | rc | 124.7 | 120.7 | 122.7 | 1.187 |
| rep_svtup_x8 | c | 92.2 | 92.6 | 92.4 | 1.000 |
| rep_svtup_x8 | rc | 115.1 | 109.7 | 112.4 | 1.216 |
| rep_svtdn_x8 | c | 124.8 | 124.0 | 124.4 | 1.000 |
| rep_svtdn_x8 | rc | 151.0 | 151.8 | 151.4 | 1.217 |
| sky130_fd_sc_hd__inv_8 | c | 154.0 | 112.9 | 133.4 | 1.000 |

| cell | rc (ps) | A only (ps) | Y only (ps) | supplies only (ps) | sum of the three (ps) |
|---|---|---|---|---|---|
| rep_hvt_x8 | 19.0 | 4.4 (23 %) | 6.3 (33 %) | 8.2 (43 %) | 18.9 (99 %) |
| rep_lvt_x8 | 19.3 | 5.6 (29 %) | 6.0 (31 %) | 7.7 (40 %) | 19.3 (100 %) |
| rep_mix30_x8 | 19.3 | 4.8 (25 %) | 6.2 (32 %) | 8.1 (42 %) | 19.2 (99 %) |
| rep_svtup_x8 | 20.0 | 6.0 (30 %) | 7.2 (36 %) | 6.4 (32 %) | 19.6 (98 %) |
| rep_svtdn_x8 | 27.0 | 6.7 (25 %) | 7.9 (29 %) | 12.5 (46 %) | 27.1 (100 %) |

Every repeater is faster on rc than before: rep_hvt_x8 takes 121.8 ps against 126.7, rep_lvt_x8 123.1 against
129.1, rep_mix30_x8 122.7 against 129.2, rep_svtup_x8 112.4 against 117.1, and rep_svtdn_x8 151.4 against
153.0, which gains from the split of Y alone. rep_hvt_x8 is 18.5 % slower on rc than on c, and rep_lvt_x8 18.6
%. The c figures moved by under 1 ps. An intermediate step at commit ff3f6e3, with two columns in sources and
drains alike, gave 123.3, 124.6, 126.6, 113.7 and 151.4 ps on rc, with c figures 0.5 to 1.6 ps slower than
before, since wide drains load Y.

The 5 % of the plan cannot be reached on this template in Magic's extraction, whatever the wiring, because
the contacts alone cost more than that (see Contacts in the schematic chain).

### Contacts in the schematic chain

The case `contacts` of the chain bench runs the schematic rep_hvt_x8 in the chain of this section, with the
contacts of the cell as drawn at commit f077ba3 put into each finger as lumped resistors. A finger is one
nfet_01v8 gate of 0.50 um and one pfet_01v8_hvt gate of 2.37 um, as the band draws it, with the diffusion of
one unshared gate from the kit's xschem symbols. Each finger takes a tenth of the cell's licons in parallel,
at Magic's 185 ohm a licon on n-diffusion and 585 ohm on p-diffusion. The licons were counted by net in
build/gds/rep_hvt_x8.gds, built by `make cells` at f077ba3, with a klayout.db script that gave each licon the
net of the li1 it lands on, joined through mcon and met1 to the labels.

| diffusion | net | licons | columns |
|---|---|---|---|
| each 0.50 um pull-down strip | VGND | 7 | 1 + 3 + 3, one licon each |
| each 0.50 um pull-down strip | Y | 3 | 1 + 1 + 1, one licon each |
| band | VPWR | 42 | six of seven |
| band | Y | 35 | five of seven |

The gate poly is that of the rc extraction of rep_hvt_x8 at f077ba3: 115.68 ohm from a pull-down gate to its
bar, and 448.26 ohm from a band gate to each of its two bars, 224.13 ohm with the two in parallel. The point of
three-column drains is not drawn. It gives the two drain contacts between gates in each strip three columns, 14
licons on Y in all, and changes only the resistance, with the drain diffusion as before. All five points are
chains of their own in one transient of one ngspice session. The figures are from `python3
benches/chain/run.py contacts` at commit 0496664.

| point | resistors in each finger | tplh (ps) | tphl (ps) | tpd (ps) | over none |
|---|---|---|---|---|---|
| none | none | 105.8 | 104.8 | 105.3 | 1.000 |
| diffusion | diffusion contacts | 113.5 | 110.8 | 112.1 | 1.065 |
| gates | diffusion contacts and gate poly | 114.1 | 110.9 | 112.5 | 1.068 |
| band_sources | band p-diffusion sources alone | 109.2 | 106.8 | 108.0 | 1.026 |
| wide_drains | diffusion contacts, three-column pull-down drains | 112.3 | 110.4 | 111.4 | 1.058 |

With no resistance in li1, mcon or the poly bars, the contacts of rep_hvt_x8 as drawn at f077ba3 make the
schematic chain 6.5 % slower (6.8 ps), and 6.8 % with the gate poly (7.2 ps). The band's sources on
p-diffusion (585 ohm a licon, seven to a column, each column shared by two gates) add 2.7 ps (2.6 %) when they
are the only resistors. Their columns are as tall as the band, so more licons would take wider columns and a
wider band. Three columns in the pull-down drains would take 0.8 ps off the 6.8 ps of the diffusion contacts,
before the load that their wider diffusion puts on Y, which the point leaves out. rep_hvt_x8 loses 19.0 ps on
rc, 12.0 ps more than 6.8 % of its 102.8 ps on c. In its rc netlist the A port reaches each band gate through
one of three or four poly licons of 152 ohm, li1 and the poly bar, and then the two 448.3 ohm halves of the
gate itself, since the upper poly bar is fed through the band gates alone.

The deck that held these points before, at commit f077ba3, gave 114.0 and 105.7 ps at its point with no
resistance, against 106.4 and 106.4 ps for the same cell in the sizing bench and 103.0 and 102.5 ps on the c
extraction. It set Wp to 2.37 um and then included the sizing chain, whose own parameter line sets Wp to 1.8
um, and ngspice kept the later value, so every point of that deck ran at Wp 1.8 um. That deck run with `ngspice
-b` and the line `.param wn=0.50 wp=2.37` added after the include gave 105.8 and 105.0 ps at that point. A copy
of run.py at 0496664 with WP set to 1.8 gave 113.9 and 105.6 ps at point none, a tpd of 116.4 ps (6.1 %) at
point gates and 2.4 ps for the band's sources alone, which are the figures of the old deck within 0.1 ps. Its
6.1 % and 2.4 ps were therefore of a pull-up 24 % narrower than drawn. The runs below separate what is left.
The two copies of run.py fail the check of point none (see Second computation), after printing their tables.

| run | tplh (ps) | tphl (ps) |
|---|---|---|
| benches/sizing/hvt.sp of f077ba3, at Wn 0.50 and Wp 2.37 um alone | 106.4 | 106.3 |
| the same, with each finger's pull-up one gate of Wp with the diffusion of one unshared gate | 105.8 | 105.0 |
| the contact deck of f077ba3 with Wp 2.37 um after the include, its point with no resistance | 105.8 | 105.0 |
| `run.py contacts` at 0496664, point none | 105.8 | 104.8 |
| the same, with nrd and nrs left out of the finger's devices | 99.2 | 98.9 |
| the c chain deck that `run.py rep_hvt_x8` wrote at f077ba3, with the 20 capacitors of the c netlist deleted | 96.8 | 96.0 |
| `run.py rep_hvt_x8` at f077ba3, c chain | 103.0 | 102.5 |

Against the sizing bench, one pull-up gate of 2.37 um in place of two of 1.185 um, with the smaller perimeter
of one unshared gate, takes 0.6 and 1.4 ps off (first two rows). The 1 mohm resistors of the old deck's first
point changed nothing (second and third rows agree to 0.01 ps), and the 100 ps ramp of this section in place of
the sizing chain's 50 ps moved the figures by 0.2 ps at most (third and fourth rows). Against the c extraction,
point none is 2.8 and 2.3 ps slower, the sum of three larger parts. The nrd and nrs of the kit's xschem symbols,
which Magic's netlist does not carry, cost 6.5 and 5.9 ps. The devices as drawn save 2.4 and 2.9 ps more,
since each band column is shared by two gates, which halves the band's diffusion area and perimeter. The
wiring capacitance of the c netlist, 2.4 fF of it from Y to VPWR, adds 6.2 and 6.5 ps back.

### Second computation

The c chain's tphl of rep_hvt_x8 (102.5 ps, in the run at 9b866f1) is compared with the sizing bench's
schematic figure for the same cell at Wn 0.50 um and Wp 2.37 um (106.4 ps, in the Results section above). The
ratio is 0.96. The script fails when the ratio lies outside 0.7 to 1.4, so a factor of 2 either way is caught.
The sizing chain's first ramp is 50 ps rather than 100 ps, which matters little here because a copy of the cell
drives the cell under test through a hop. A ramp of 80 ps in this bench moved the figures of rep_hvt_x8 by 0.1
ps at most.

Swapped edges are caught by the timing of the input ramp rather than by the sizing sweep's skew, because the
schematic skew is zero at the equal-edge Wp. The driving copy and the cell under test both invert, so the far
end of the hop rises after the ramp rises (100 ps) and before it falls (1.1 ns), and falls after 1.1 ns. The
script fails if any tplh ends outside the first of these windows or any tphl outside the second. In the run at
9b866f1 the c chain of rep_hvt_x8 crosses 50 % rising at 362.5 ps and falling at 1354.1 ps.

The case `contacts` uses the same ramp, windows and parser, and fails when a measure of any of its points is
missing or failed. It has a check of its own as well, which the deck of f077ba3 would have failed: the tplh and
tphl of point none must each lie within 3 % of the sizing bench's 106.4 ps. One pull-up gate a finger in place
of two puts them up to 1.5 % under, and the Wp of 1.8 um that the old deck ran at puts tplh 7 % over. In the
run at 0496664 the ratios are 0.994 and 0.985, and the far end of point none crosses 50 % rising at 366.6 ps
and falling at 1357.4 ps.

### Earlier figures

An earlier measurement, whose bench is not in the repository, gave for rep_hvt_x8 107.6 ps on c and 128.0 ps on
rc, and 120.4, 113.7 and 109.1 ps with the resistors of the supplies, Y and A alone. It gave 133.8 ps for the
kit inverter. This bench gives 0.4 to 0.5 ps less in every case, with the same order and split. A run of the
same decks with each of the hop's ten sections holding its whole capacitance at its far node (8.57 fF, none at
the near end) in place of the pi sections gave 107.6, 128.0, 120.4, 113.7, 109.0 and 133.8 ps. That ladder
form is the likely difference. This bench keeps the pi sections of the sizing chain, so that its figures
compare with the sizing bench.

### Reproduction

The figures of the cells on two strips come from `python3 benches/chain/run.py rep_hvt_x8 rep_lvt_x8
sky130_fd_sc_hd__inv_8` at commit a7a423e, and those of the band from the same command with rep_mix30_x8,
rep_svtup_x8 and rep_svtdn_x8 added, at commit 44de754 and again at ff3f6e3 and 9b866f1, with PDK_ROOT set and the cells
built by `make cells`.
The script takes any cells by name, and adds rep_hvt_x8 for the second computation when it is not named and
another cell is. It extracts each cell twice through signoff/extract.toml, which lists the repeaters with the paths of
signoff/envat.toml and gives c, or rc with `-D parasitics=rc`, so the c figures stay the same when the library
moves to rc. Sessions run two at a time, each in build/chain/CELL with its netlists, deck and log. The script
exits non-zero when an extraction or a session fails, when the closing line or a measure is missing, and when
either check fails. The first run took 1 min 28 s of wall time on a machine busy with other runs, and the second
2 min 24 s, with sessions of 33 to 69 s. The runs at ff3f6e3 and 9b866f1 had sessions of 12 to 96 s, the first beside
a run of `make test`. The contact figures come from `python3 benches/chain/run.py contacts` at commit
0496664, with PDK_ROOT set. The case needs neither signoff nor `make cells`, writes its deck and log to
build/chain/contacts, and prints the table of its points and its check. It exits non-zero when the session
fails, when the closing line or a measure of any point is missing or failed, when an edge ends outside its
window, and when the check fails. It took 14 s alone and a session of 11 s beside rep_hvt_x8. The 8.3 % of the
first band cells came from the deck of commit 2a12621, with six licons on VGND and six on Y in the pull-down
strips and the points none and contacts, run by `ngspice -b` at Wp 1.8 um.

## Sizing on rc extractions

The chain of the section *Delay on extracted netlists* gave unequal edges on the rc extractions, which the
schematic sizing does not see: rep_hvt_x8 rises in 124.4 ps and falls in 119.2 ps (4.2 %), against 103.0
and 102.5 ps on its c extraction, so the resistance of contacts, li1 and poly costs the rising edge more.
Each flavour's pull-up is therefore sized again on its own rc extraction, at tt, and the skew left is given
at tt and ss.

### Bench

For each flavour, the cell of that flavour is drawn again at every Wp of a sweep around its present width.
The study writes a library file with one variant cell for each width, whose fingers are those of
library/cells.toml with the pull-up set to that width, and a schematic of each made from the cell's
committed one with the same widths, so that the LVS match of `signoff extract` passes. `envat cells`
builds the variants, which pool their pull-ups as the library does, and each is extracted with
parasitics "rc" through a configuration written beside them. A width past what the present band gates
hold takes more gates and more sites. The cells as drawn and sky130_fd_sc_hd__inv_8 are extracted through
signoff/extract.toml with `-D parasitics=rc`. That configuration names the kit inverter in a `[[cell]]`
entry of its own, because signoff gives a kit cell "c" otherwise, so the kit's figure is like the
repeaters' with resistance.

The chain is that of the section *Delay on extracted netlists*, on the rc netlist alone. All widths of a
flavour run as chains of their own in one transient of one ngspice session at each corner, with a chain of
the kit inverter in the same session, and the cells as drawn run likewise with the kit inverter. tt is the
section tt of the kit's combined library at 1.80 V and 25 C, and ss the section ss at 1.60 V and 100 C.
The hop and the extracted netlists are the same at both corners.

The equal-edge Wp is interpolated linearly where tplh - tphl changes sign at tt, and the least-mean Wp is
the vertex of the parabola through the least mean delay and its two neighbours. The sites of each width are
those that `envat template` gives, and an area is its sites times 2.5024 um2.

A cell is drawn at its equal-edge Wp, to 0.01 um, where it keeps its sites at that width. Otherwise it keeps
the first sizing, and the cost of equal edges is given. rep_svtdn_x8 is sized for speed and skew together,
because its speed row allows 1.05 of sky130_fd_sc_hd__inv_8's hop delay in the same bench. It takes its
equal-edge Wp where that row holds there, and otherwise the narrowest width that meets the row, provided
its skew row (10 % at tt) holds there too.

### Widths and their area

| flavour | equal-edge Wp, schematic (um) | equal-edge Wp, rc (um) | least-mean Wp, schematic (um) | least-mean Wp, rc (um) | sites at rc equal edges | sites at rc least mean | drawn Wp (um) | sites drawn |
|---|---|---|---|---|---|---|---|---|
| lvt | 1.44 | 1.481 | 2.40 | 1.818 | 11 (27.53 um2) | 14 (35.03 um2) | 1.48 | 11 (27.53 um2) |
| hvt | 2.37 | 2.796 | 3.19 | 2.774 | 14 (35.03 um2) | 14 (35.03 um2) | 2.37 | 12 (30.03 um2) |
| svtup | 3.61 | 4.290 | 3.22 | 2.938 | 22 (55.05 um2) | 16 (40.04 um2) | 3.61 | 19 (47.55 um2) |
| svtdn | 0.96 | 0.948 | 2.45 | 2.047 | 8 (20.02 um2) | 16 (40.04 um2) | 0.95 | 8 (20.02 um2) |

On rc, equal edges need 18 % more pull-up than on the schematic in hvt and 19 % more in svtup, 3 % more in
lvt and 1 % less in svtdn. The mean delay of lvt, hvt and svtup hardly depends on Wp: it stays within 122.1
to 124.8 ps, 121.6 to 123.9 ps and 110.4 to 116.9 ps over their sweeps, so their least-mean widths are
loosely defined. Their least means lie about 1 ps below the mean at equal edges in lvt, 0.2 ps in hvt and
4 ps in svtup. svtdn is the exception, with 134.4 ps at 1.80 um against 151.4 ps at 0.96 um.

The library is drawn as follows.

| cell | pull-up | sites | change |
|---|---|---|---|
| rep_lvt_x8 | 1.48 um a finger, six pfet_01v8_lvt band gates of 2.465 um | 11 | from 1.44 um, equal edges in the same six gates |
| rep_mix30_x8 | 1.48 um in its three low-Vt fingers (two gates of 2.22 um) and 2.37 um in its seven high-Vt fingers | 13 | low-Vt fingers from 1.44 um |
| rep_svtdn_x8 | 0.95 um a finger, four pfet_01v8_lvt band gates of 2.375 um | 8 | from 0.96 um, equal edges, speed row held |
| rep_hvt_x8 | 2.37 um a finger, ten band gates of 2.37 um | 12 | none |
| rep_svtup_x8 | 3.61 um a finger, seventeen band gates of 2.125 um | 19 | none |

Equal edges would cost rep_hvt_x8 two sites (14 sites, 35.03 um2, 17 % more), with 2.80 um a finger in
twelve band gates, and rep_svtup_x8 three (22 sites, 55.05 um2, 16 % more), with 4.29 um in twenty gates.
rep_mix30_x8 at the rc equal edges of both its flavours (1.48 and 2.80 um) takes 14 sites (35.03 um2), one
more than drawn. Filling the present band gates instead, rep_hvt_x8 at 2.47 um and rep_svtup_x8 at 3.72 um,
keeps their sites and takes their skew at tt from 4.2 to 3.3 % and from 4.8 to 4.0 %. That is left open.

rep_svtdn_x8 at its equal-edge Wp takes 0.958 of the kit inverter's hop delay on rc at tt (158.7 ps), so
its speed row holds there and the equal-edge width is drawn. Against the kit inverter's c extraction
(133.4 ps) it would take 1.139, which is the comparison that gave the 1.13 to 1.15 of design-review finding
20. In that comparison the row is met from 1.262 um, with a skew of 8.5 % at tt, and 1.27 um takes 11 sites
(27.53 um2, 38 % more than drawn).

### Skew left in the cells as drawn

| cell | sites | area (um2) | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | tpd over the kit's | ss tplh (ps) | ss tphl (ps) | ss skew (%) | ss tpd (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rep_lvt_x8 | 11 | 27.53 | 122.8 | 122.7 | 0.0 | 122.7 | 0.774 | 166.4 | 184.6 | 10.3 | 175.5 |
| rep_hvt_x8 | 12 | 30.03 | 124.4 | 119.2 | 4.2 | 121.8 | 0.768 | 173.7 | 177.1 | 1.9 | 175.4 |
| rep_svtup_x8 | 19 | 47.55 | 115.1 | 109.7 | 4.8 | 112.4 | 0.708 | 159.8 | 161.3 | 0.9 | 160.5 |
| rep_svtdn_x8 | 8 | 20.02 | 151.4 | 151.6 | 0.2 | 151.5 | 0.955 | 205.6 | 228.1 | 10.3 | 216.8 |
| rep_mix30_x8 | 13 | 32.53 | 124.4 | 120.8 | 2.9 | 122.6 | 0.773 | 172.5 | 179.7 | 4.1 | 176.1 |
| sky130_fd_sc_hd__inv_8 | 9 of unithd | 11.26 | 184.7 | 132.7 | 32.8 | 158.7 | 1.000 | 257.6 | 200.5 | 25.0 | 229.1 |

Every repeater is within the 10 % of its skew row at tt, which is judged at tt only. At ss each cell's
falling edge loses more than its rising edge, so rep_hvt_x8 and rep_svtup_x8, whose rising edge is the
slower at tt, are nearer equal at ss, while rep_lvt_x8 and rep_svtdn_x8, equal at tt, fall 10.3 % slower
than they rise. rep_mix30_x8 moved from 3.3 to 2.9 % at tt, since its seven high-Vt fingers keep their
width. The kit inverter on its rc extraction is 19 % slower than on its c one (133.4 ps), as the repeaters
are, and its rising edge is 52 ps slower than its falling one at tt. The chain bench,
`python3 benches/chain/run.py sky130_fd_sc_hd__inv_8` at commit 7ca0071, gives it the same tplh and tphl on
rc and splits its 25.2 ps of resistance into 1.1 ps for A, 5.6 ps for Y and 18.6 ps for the supplies.

### Sweeps

The kit inverter's chain in each of these sessions gives 184.7 and 132.7 ps at tt, as in the cells' own.

lvt, nfet_01v8_lvt under pfet_01v8_lvt, band 2.47 um:

| Wp (um) | sites | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | tpd over the kit's | ss tplh (ps) | ss tphl (ps) | ss skew (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1.32 | 11 | 127.7 | 121.9 | 4.7 | 124.8 | 0.787 | 173.5 | 184.8 | 6.3 |
| 1.44 | 11 | 123.7 | 122.4 | 1.1 | 123.1 | 0.776 | 167.9 | 184.5 | 9.4 |
| 1.48 | 11 | 122.8 | 122.7 | 0.0 | 122.7 | 0.774 | 166.4 | 184.6 | 10.3 |
| 1.56 | 13 | 121.9 | 124.3 | 1.9 | 123.1 | 0.776 | 165.3 | 186.8 | 12.2 |
| 1.68 | 13 | 119.1 | 125.2 | 5.0 | 122.1 | 0.770 | 161.3 | 187.1 | 14.8 |
| 2.00 | 16 | 115.1 | 129.7 | 11.9 | 122.4 | 0.772 | 155.2 | 191.9 | 21.2 |
| 2.40 | 17 | 110.3 | 134.4 | 19.7 | 122.3 | 0.771 | 147.8 | 196.6 | 28.3 |
| 2.80 | 20 | 107.9 | 140.2 | 26.1 | 124.1 | 0.782 | 143.9 | 203.6 | 34.3 |

hvt, nfet_01v8 under pfet_01v8_hvt, band 2.47 um:

| Wp (um) | sites | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | tpd over the kit's | ss tplh (ps) | ss tphl (ps) | ss skew (%) |
|---|---|---|---|---|---|---|---|---|---|
| 2.25 | 12 | 126.6 | 119.7 | 5.7 | 123.1 | 0.776 | 176.7 | 177.9 | 0.7 |
| 2.37 | 12 | 124.4 | 119.2 | 4.2 | 121.8 | 0.768 | 173.7 | 177.1 | 1.9 |
| 2.47 | 12 | 123.8 | 119.7 | 3.3 | 121.7 | 0.767 | 172.6 | 177.6 | 2.8 |
| 2.61 | 13 | 123.1 | 121.1 | 1.6 | 122.1 | 0.770 | 172.3 | 179.7 | 4.2 |
| 2.75 | 14 | 121.8 | 121.3 | 0.4 | 121.6 | 0.766 | 170.5 | 179.8 | 5.3 |
| 3.00 | 15 | 121.7 | 123.6 | 1.6 | 122.7 | 0.773 | 170.3 | 182.8 | 7.0 |
| 3.25 | 16 | 120.3 | 124.7 | 3.6 | 122.5 | 0.772 | 168.3 | 183.9 | 8.9 |
| 3.50 | 17 | 120.5 | 127.3 | 5.5 | 123.9 | 0.781 | 168.6 | 187.5 | 10.6 |

svtup, nfet_01v8_lvt under pfet_01v8_hvt, band 2.19 um:

| Wp (um) | sites | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | tpd over the kit's | ss tplh (ps) | ss tphl (ps) | ss skew (%) |
|---|---|---|---|---|---|---|---|---|---|
| 2.10 | 12 | 122.4 | 100.1 | 20.0 | 111.3 | 0.701 | 169.7 | 150.4 | 12.1 |
| 2.40 | 13 | 119.6 | 101.8 | 16.0 | 110.7 | 0.698 | 166.0 | 152.1 | 8.7 |
| 2.70 | 15 | 117.9 | 103.6 | 12.9 | 110.7 | 0.698 | 163.8 | 154.0 | 6.2 |
| 3.00 | 16 | 115.9 | 104.9 | 10.0 | 110.4 | 0.696 | 160.9 | 155.2 | 3.6 |
| 3.30 | 18 | 115.2 | 107.2 | 7.2 | 111.2 | 0.701 | 159.9 | 158.0 | 1.2 |
| 3.61 | 19 | 115.1 | 109.7 | 4.8 | 112.4 | 0.708 | 159.8 | 161.2 | 0.9 |
| 3.72 | 19 | 114.9 | 110.4 | 4.0 | 112.7 | 0.710 | 159.4 | 162.0 | 1.7 |
| 3.90 | 20 | 114.2 | 111.4 | 2.5 | 112.8 | 0.711 | 158.3 | 163.2 | 3.0 |
| 4.20 | 22 | 114.5 | 113.9 | 0.5 | 114.2 | 0.720 | 158.6 | 166.4 | 4.8 |
| 4.50 | 23 | 115.2 | 116.6 | 1.2 | 115.9 | 0.730 | 159.3 | 170.0 | 6.5 |
| 4.80 | 24 | 115.2 | 118.6 | 2.9 | 116.9 | 0.737 | 159.1 | 172.5 | 8.1 |

svtdn, nfet_01v8 under pfet_01v8_lvt, band 2.47 um:

| Wp (um) | sites | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | tpd over the kit's | ss tplh (ps) | ss tphl (ps) | ss skew (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.84 | 8 | 160.4 | 153.3 | 4.5 | 156.9 | 0.989 | 218.1 | 232.3 | 6.3 |
| 0.90 | 8 | 155.7 | 152.7 | 1.9 | 154.2 | 0.972 | 211.5 | 230.3 | 8.5 |
| 0.96 | 8 | 151.0 | 151.8 | 0.5 | 151.4 | 0.954 | 205.0 | 228.0 | 10.6 |
| 0.98 | 8 | 149.8 | 151.7 | 1.2 | 150.8 | 0.950 | 203.3 | 227.6 | 11.3 |
| 1.10 | 10 | 141.5 | 147.1 | 3.9 | 144.3 | 0.909 | 193.4 | 222.6 | 14.0 |
| 1.40 | 11 | 127.9 | 145.2 | 12.7 | 136.5 | 0.860 | 174.9 | 217.6 | 21.8 |
| 1.80 | 14 | 119.8 | 149.0 | 21.8 | 134.4 | 0.847 | 163.2 | 221.1 | 30.1 |
| 2.40 | 17 | 112.7 | 156.9 | 32.8 | 134.8 | 0.849 | 152.3 | 229.8 | 40.6 |
| 3.00 | 22 | 109.8 | 167.5 | 41.6 | 138.6 | 0.874 | 147.4 | 243.2 | 49.1 |

In rep_svtup_x8 the rising edge gains little from more pull-up (115.9 to 114.5 ps from 3.00 to 4.20 um),
while the falling edge carries the growing gate load, which is why its equal edges lie so far out. The
variants at 0.96 um (svtdn) and 2.37 um (hvt) give exactly the figures of the cells drawn at those widths
in the section *Delay on extracted netlists*, and the variant at 1.48 um those of rep_lvt_x8 as drawn now.

### Second computation

Each kind of figure above that signoff does not simulate again is compared once with a second
computation, and the study fails when a ratio lies outside 0.7 to 1.4, so a factor of 2 either way is
caught.

| figure | second computation | in the run at 7ca0071 |
|---|---|---|
| delay on rc at tt | the schematic sizing bench: rep_hvt_x8 as drawn, tphl against 106.4 ps (section *Results*) | 119.2 ps, ratio 1.12 |
| delay at ss | the hand check (section *Hand check*), with the device figures measured earlier at W = 1 um at ss (Idsat 281 uA/um for nfet_01v8 and 85 uA/um for pfet_01v8_hvt, gate capacitance 1.21 and 0.99 fF/um, 1.60 V): rep_hvt_x8's tphl at ss over its tphl at tt | 1.49 simulated, 1.38 by hand (138.8 over 100.5 ps), ratio 1.07 |
| equal-edge and least-mean Wp | the schematic sizing bench's widths of each flavour (section *Results*) | ratios 0.76 (lvt least mean) to 1.19 (svtup equal edges) |
| sites of a width | the template's rule worked out apart from the generator: the pooled pull-up in the fewest band gates at its pitch, or five pull-down gates at 0.46 um, with 0.46 um at either side | rep_hvt_x8 at 2.80 um, 14 sites by both |

The ss check takes the ratio of the two corners, because the resistance of the rc extraction puts the
simulated tphl over the hand figure at either corner (1.19 times at tt and 1.28 at ss). Swapped edges are caught by the ramp
windows of the chain bench at both corners (section *Second computation* above). The areas of the cells as
drawn agree with signoff's CELL.area_um2.

### Reproduction

The figures come from `python3 benches/sizing/extracted.py` at commit 7ca0071, with PDK_ROOT set and the
cells built by `make cells`, and `make studies` runs it after the implant-edge study. The script first
builds the five repeaters of library/cells.toml afresh and fails unless build/gds holds the same GDS. It
writes its library file, schematics, views, extraction configuration, netlists and decks under
build/sizing_rc, with each cell's extraction and each session in a folder of its own. Extractions run three
at a time, and then sessions three at a time, each on one thread. It exits non-zero when an extraction fails
or holds no resistor, when a session fails, stops before its closing line or leaves a measure missing or
failed, when an edge ends outside its window, when a flavour's skew does not change sign within its sweep
or changes sign more than once, and when a check fails. The run took 646 s of wall time, with sessions of 64
to 382 s, on a machine shared with other runs. At the same commit, `signoff run signoff/envat.toml --only
drc,lvs,pex,lef,abutment,original,rebuilt` ended SIGNOFF PARTIAL with all seven checks passed.
