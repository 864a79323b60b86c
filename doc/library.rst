Envat library
=============

Envat cells are inverting bus repeaters built from ten parallel fingers. Each finger carries one
threshold flavour, so a cell may mix low-Vt and high-Vt fingers in any proportion. The paper's low-Vt
corner is pfet_01v8_lvt with nfet_01v8_lvt, and its high-Vt corner is pfet_01v8_hvt with nfet_01v8,
because the kit has no high-threshold nfet.

Fingers
-------

A finger is the unit of threshold assignment. It is one or more parallel pull-down gates and one or
more parallel pull-up gates, all switched by the cell's input and all of the finger's flavour. A
mixed cell therefore mixes whole fingers, and two cells are of equal size when they have the same
finger count and the same per-flavour finger widths (the total pull-down and pull-up width of a
finger, however many gates carry it).

A finger's pull-down gates lie in the strip of its half row, and a pull-down gate never exceeds that
strip (0.65 um of nfet_01v8, 0.515 um of nfet_01v8_lvt). The x8 cells draw each finger as one
pull-down gate of 0.50 um, and an x16 finger, which needs 0.84 to 1.04 um, as two.

The pull-ups of all of a cell's fingers of one flavour are pooled and drawn as the fewest equal gates of
the band across VPWR that hold them, so a finger's pull-up is a share of its flavour's band gates. A band
gate is at most 2.47 um wide, or 2.19 um where nfet_01v8_lvt pull-downs lie under pfet_01v8_hvt gates.
With the pull-ups of the report *Pull-up sizing*, rep_hvt_x8 pools ten fingers of 2.37 um into ten band
gates of 2.37 um, and rep_lvt_x8 ten of 1.48 um into six of 2.465 um. The schematic keeps one pull-up
device for each finger, and LVS merges the parallel devices of both.

``library/cells.toml`` lists every finger with its flavour, its half row, the width of each of its
pull-down gates and its pull-up width:

.. code-block:: toml

   [flavour.hvt]
   pulldown = "nfet_01v8"
   pullup = "pfet_01v8_hvt"

   [[cell]]
   name = "rep_hvt_x8"
   kind = "repeater"
   fingers = [
     { flavour = "hvt", half = "lower", pulldown = [0.50], pullup = 2.37 },
   ]

A cell may state a flavour's band gates, as ``band = { hvt = 10 }``, and the generator refuses a count
that is not the fewest. Fingers are placed left to right in their half row in the order listed. A file
that cannot be read stops the build. A cell name must be an identifier (letters, digits and
underscores, not starting with a digit), because it names the cell's files and its GDS and LEF cells.
A cell with such a name, an unknown flavour, a finger whose pull-down gate or pull-up is under 0.42 um
(the least width of every model), a pull-down gate wider than its strip or a band gate wider than its
band fails alone, with a message naming the file, the cell and the cause, and leaves no view.

A cell is at most 64 sites (29.44 um) wide. Cells hold no tap, and LU.2 and LU.3 keep every diffusion
within 15 um of the centre of a tap's licons. envat_tap centres its licons 0.23 um from its side, so a
cell tapped from both sides may be 2 x (15 - 0.23) = 29.54 um wide, and 64 whole sites fit. The plan is
held to that width before anything is drawn: a half row holds at most 62 pull-down gates at 0.46 um,
each finger's pull-up and each flavour's pooled pull-up at most as many band gates as 64 sites hold at
its pitch (62 of 2.47 um of pfet_01v8_hvt, 153.14 um), a stated band count and a band gap likewise,
and a fill at most 64 sites. A pull-down gate wider than its strip is refused as the file is read.
Widths are summed with checked arithmetic, so no sum can wrap. With one licon column in every contact
the generator draws those 62 gates in a half row of 64 sites (the case rep_most_gates of
tests/cases/compact_only.toml). A cell whose compact plan is wider than 64 sites fails, while a wider
contact plan past that width is passed over like any other that is wider than the compact one.

Mixed cells
-----------

In a mixed cell the flavours meet in x only. The low-Vt fingers of each half row are listed first, so
their pull-downs lie at the left end of each strip, and the band puts the low-Vt pull-ups at its left
end whichever half row the file lists first. A plan with a low-Vt finger after a finger of another
threshold in its half row is refused. Where
nfet_01v8_lvt and nfet_01v8 gates meet in a strip they share a contact and keep 0.415 um between them
(lvtn.4b and lvtn.3b). Where pfet_01v8_lvt and pfet_01v8_hvt band gates meet they keep 0.74 um (lvtn.4b,
lvtn.9 and hvtp.3). Band gates of the two flavours are seldom of one width, and then each run ends in a
contact of its own, the two a site apart on the same net with diffusion between them. A pfet_01v8_hvt
band run also keeps the corners of its hvtp lvtn.9 from the lvtn of every low-Vt pull-down, which at
0.60 um in y takes 0.655 um in x. lvtn covers each run of low-Vt gates and hvtp each run of
pfet_01v8_hvt gates, each enclosing its gates by 0.18 um.

After placing every gate the generator checks each low-Vt gate against each pfet_01v8_hvt gate, and
refuses a plan whose implants would come closer than lvtn.9, naming the cell and both gates. A plan may
state ``band_gap``, the gap in um between the gates of two flavours in the band, in place of the least
that the rules allow, and the same check judges it.

rep_mix30_x8 holds three low-Vt fingers, two in the lower half row and one in the upper, and seven
high-Vt ones. rep_svtup_x8 has an implant edge inside every finger, so its band keeps 0.74 um from the
nfet_01v8_lvt strips above and below and its gates are 2.19 um at most. rep_svtdn_x8 puts nfet_01v8
under pfet_01v8_lvt, whose lvtn keeps lvtn.3a from the pull-downs 0.42 um below it.

Template
--------

Every cell is 5.44 um tall (two sky130_fd_sc_hd rows) on the site ``envat_dbl`` (0.46 um by 5.44 um,
CLASS CORE, SYMMETRY Y), and cells declare SYMMETRY X Y. VGND runs on met1 along both outer edges over a
0.17 um li1 rail, and VPWR along the middle, each 0.48 um wide. The two VGND rails are not joined inside
a cell. The row joins them. Pull-down strips lie next to the outer rails, each under a poly bar that
joins its gates, and the pull-ups share one band across VPWR, inside the n-well. Every band gate runs
from the lower poly bar to the upper one. A repeater has no li1 under VPWR. Its band's source columns
reach the met1 rail through an mcon each, and its drain columns cross under the rail on li1. Every y
line and the width of every cell are in the report *Double-height template*.

lvtn keeps 0.38 um inside the cell sides and 0.19 um inside the top and bottom edges. Double rows
alternate upright and flipped, so two cells in neighbouring rows share a VGND rail at any x offset
the placer chooses, and the 0.19 um keeps lvtn.2 (0.38 um) between two low-Vt cells stacked that way.
Low-Vt pull-down gates therefore start at least 0.37 um from the outer rail's centre. nsdm and psdm
follow the kit's lines and reach the cell sides, so a kit cell beside an Envat cell continues the
same bands. So does hvtp in a cell with no low-Vt device. In a cell with both, hvtp encloses only its
pfet_01v8_hvt gates and keeps 0.38 um from every lvtn, because lvtn and hvtp must neither overlap
(Magic would read a pfet under both as pfet_01v8_hvt) nor come closer than lvtn.9.

Ports follow the kit: A, Y, VGND, VNB, VPB, VPWR, in this order in the schematic and the LEF. A and Y
are li1 pins with room for an mcon. envat_tap has the ports VGND and VPWR, as the kit's tap.

Row cells
---------

envat_tap ties the substrate under each outer rail and the n-well band to VGND and VPWR. The cells
are tapless, so a double row needs a tap within the kit's tap distance of every point.

envat_tie (3 sites) drives HI and LO, in the port order HI, LO, VGND, VNB, VPB, VPWR. No gate sits on a
rail. HI crosses under VPWR on li1, so the tie has no li1 rail there. A diode-connected nfet_01v8 in the upper half row holds the gate of a pfet_01v8_hvt that drives
HI, and an nfet_01v8 in the lower half row, whose gate is HI, drives LO. The diode gives the cell one
stable state. Two devices whose gates took each other's output would have a second one, with both
devices off and both outputs wrong, which a leaky load can hold. Every device is 0.42 um wide.

envat_fill_1, envat_fill_2 and envat_fill_4 fill gaps of 1, 2 and 4 sites. They carry the rails, the
n-well band and the nsdm and psdm bands of the template, and no device. Their ports are VGND, VNB, VPB
and VPWR.

``library/cells.toml`` gives the tie its flavour and its two widths, and each fill its sites:

.. code-block:: toml

   [[cell]]
   name = "envat_tie"
   kind = "tie"
   flavour = "hvt"
   pulldown = 0.42
   pullup = 0.42

   [[cell]]
   name = "envat_fill_2"
   kind = "fill"
   sites = 2

Generator
---------

The ``cells`` crate places devices, contacts, rails and pins in a symbolic form. Contacts lie on the
routing grid (0.23 um in x, 0.17 um in y) and gates lie between them. A pull-down source contact
between two gates holds three licon columns side by side and a drain contact one, or else two and
one, where the cell keeps the width it has with one column in every contact. Otherwise every contact
holds one column. A wide plan that keeps the width and breaks a rule or fails to route fails the cell
rather than falling back. ``envat cells`` prints the contact plan of each repeater, and names every
pooled pull-up whose share of a band gate was taken to the 5 nm grid (rep_svtup_x8 draws 17 gates of
2.125 um for its 36.1 um). The ``layout`` crate renders
the devices to rectangles once, the ``route`` crate wires every net of the cell on li1 and met1,
and GDS, .mag and LEF are written from the same rectangles. met2 is left to the block, because a
cell's met2 over its VPWR rail would meet the via stack of a power strap above that rail. The router
is a Lee/A* maze search over a three-dimensional grid with costs for wrong-way steps, bends and cuts,
and takes any stack of metals it is given. A net grows as a tree from its
first pin. A and Y are each routed as two nets, one in each half row, and a shape that crosses the
middle, such as a band drain column, is a pin of both, so that it is tied to its net at both ends. Each
routed net is then mended: same-net gaps are filled, necks widened and every piece
grown to the least area of its layer. Nets that cannot all be completed, or cannot be mended clear
of other shapes, are ripped up and routed again with negotiated costs, up to eight passes, in a fixed
order. A net still open names the cell, the net and its unreached pins, and a net still not mended
names the cell, the net, the layer, the place and the defect.

Magic view
----------

Every cell, envat_stack_lvt_x8 included, also has a .mag for Magic's sky130A technology, written
from the rectangles of its GDS. Each diffusion or tap takes the polarity of the select implant that
wholly covers it (ndiff, pdiff, nsubdiff or psubdiff). A gate is the poly over a diffusion, and its
type follows the polarity and the threshold implant over the whole gate:

========  =========  ======================  ====================
polarity  implant    Magic type              extracted model
========  =========  ======================  ====================
n         none       nmos                    nfet_01v8
n         lvtn       nmoslvt                 nfet_01v8_lvt
p         none       pmos                    pfet_01v8
p         hvtp       pmoshvt                 pfet_01v8_hvt
p         lvtn       pmoslvt                 pfet_01v8_lvt
========  =========  ======================  ====================

A licon becomes ndiffc, pdiffc, nsubdiffcont or psubdiffcont after the diffusion or tap under it,
and polycont on poly alone. An mcon becomes viali, and a via becomes via1 grown by 0.055 um on every
side, the area from which Magic cuts one via again. Every cut must be the kit's square (0.17 um, or
0.15 um for a via) and lie wholly on both layers that it joins. Labels carry their ports, numbered in
the LEF's pin order, and FIXED_BBOX gives the outline from which Magic writes prBoundary.

Magic grows nsdm, psdm, lvtn, hvtp and npc again when it writes GDS, and writes areaid.sc only for
its own standard-cell device types. The drawn rectangles of those layers go into the .mag as mask
hints (MASKHINTS_NSDM, MASKHINTS_STDCELL and the like), which Magic adds to what it grows, so the
implants keep the kit's lines and stop where the GDS stops them. On reading any .mag
with mask hints, the kit's own tap cell among them, Magic prints "Mask-hint property number of values
is not divisible by four", and the hints are still read whole.

The writer refuses a gate partly under lvtn or hvtp, a diffusion under neither or both select
implants, a cut of another size, a pin with no label and a coordinate off the 5 nm grid of the
file, and names the file and the cell. The GDS that Magic writes from a .mag equals gds21's on every
layer and label. tests/mag_views.sh compares them, and refuses copies of a .mag with a met1
rectangle more, an mcon dropped, the lvtn hints dropped and a label renamed.

Timing models
-------------

Each cell with a transistor is characterised at every corner of ``signoff/envat.limits.toml`` on the
netlist that ``signoff extract`` writes for it, "rc" for the repeaters and the tie, which is the netlist
that the sign-off's arcs check simulates. ``envat lib`` runs one ngspice session for each cell and
corner in build/char/CELL/CORNER, two sessions at a time and one thread each. A session loads the
models and the netlist once and steps through its runs with alterparam and reset. The models are the
section of the kit's combined library for the corner's process, written out as its own includes,
because a deck that names the section with ``.lib`` makes ngspice read every section of the file, ten
times slower.

Every table has the same axes, indexed by input transition first:

=====================================  ===================================
axis                                   index values
=====================================  ===================================
input transition (ns, 20 to 80 %)      0.01, 0.05, 0.12, 0.25, 0.5
output load (pF)                       0.001, 0.015, 0.05, 0.13, 0.25
=====================================  ===================================

The last load is 2 mm of minimum-width met3 (0.0857 pF a mm) and the heaviest receiver of the library,
and the last transition is the far end of such a hop at ss, driven by the slowest repeater. Delay bends
most at light loads and long transitions, so the loads crowd under 0.05 pF. Between points the timer's
bilinear interpolation gives a few percent less than ngspice, 5.2 % on rep_svtdn_x8's rising edge at
ss, 0.35 ns and 0.03 pF (``make lib-figures``). These are
each input's max_transition and each output's max_capacitance. An input ramps rail to rail in its
transition over 0.6, the kit's ramp, which the header states as its normalized_driver_waveform. Delay
runs from 50 % to 50 %, and transition from 20 % to 80 % of vdd on either edge.

========================  ==========================================================================
figure                    measurement
========================  ==========================================================================
delay, transition         one transient a point, run 1 ns past the ramp and 10 ns more a pF of load;
                          the output must reach 1 % or 99 % of vdd before the end
pin capacitance           the input's charge from the start of a 0.05 ns ramp into 0.001 pF to the
                          end of the run, over vdd; ``capacitance`` is the mean of the two edges
leakage                   an operating point for every state of the inputs at gmin 1e-15 S (ngspice's
                          default adds tens of pW), from every source; ``cell_leakage_power`` is the
                          mean, and a figure within 1 fW of zero is written as 0
internal energy           the energy from VPWR and VPB over the run, less the leakage of the state
                          after the edge over the run and half the load's C vdd\ :sup:`2`
========================  ==========================================================================

A delay, transition or capacitance is the largest over the states of the other inputs, and an energy
their mean. envat_stack_lvt_x8 is characterised as its two stages on its "rc" netlist, as the
repeaters are. ``envat array`` draws a vertical met2 strap for VGND and one for VPWR where the rows
overlap in x, each joined by a via to every rail of its net, as a block's power grid joins them. The
netlist therefore reaches the middle and top VGND rails from the port on metal, and not only through
the taps' substrate contacts. ``envat array`` refuses an array whose rows share too little x for the
two straps 0.14 um apart. envat_tie holds HI and
LO with ``function`` "1" and "0", and envat_tap and the fills hold their area and supply pins only. For
those four the bench ``no_logic`` stands in for the logic and arcs checks: each cell draws at most 1 pA
from vdd on rails of its own.

Every result line of a session starts with ``char:`` and the last is ``char: end CELL CORNER``. A
measure that ngspice did not print or printed empty, an unreadable line, a point off the grid, a
session without its closing line, ngspice exiting with an error and a missing netlist each fail the
cell at that corner, with a message naming the cell, the corner and the point. The other cells are
still written, a corner with a failed cell keeps no Liberty file, and ``make lib`` fails at the end
naming every failed cell and corner.

Each Verilog model says in its first line that it is generated, and from which file and at which
point. Its ``specify`` delays are the typical Liberty's cell_rise and cell_fall at 0.12 ns and 0.13 pF, a
repeater driving 1 mm of met3 into another.

``make lib-figures`` (tests/lib/figures.py) compares each figure that the sign-off does not simulate
again with a second computation of its own, with the kit's models named by ``.lib``:

===============================  ==================================================  ================
figure                           second computation                                  bound
===============================  ==================================================  ================
max_capacitance                  2 mm of met3 and the largest input capacitance      1 to 1.3 times
max_transition                   the far-end transition of 2 mm of met3 at ss, the   1 to 1.5 times
                                 worst repeater and edge into the heaviest receiver
rise_power, fall_power           rep_hvt_x8 at 0.5 ns and 0.25 pF at tt              3 % of C vdd\ :sup:`2`/2
Verilog delays                   the table entry at the point stated, and a second   equal, and 1 %
                                 transient of every repeater there
``rise_transition``,             the same transients                                 2 %
``fall_transition``
``rise_capacitance``,            rep_hvt_x8's charge over swing at 0.05 ns           2 %
``fall_capacitance``
envat_tie leakage                an operating point at tt and at ss                  1 fW
cell_rise, cell_fall between     rep_svtdn_x8 at ss, 0.35 ns and 0.03 pF, against    6 %
grid points                      a transient there
envat_stack_lvt_x8 leakage       rep_lvt_x8's two states, for each state with one    1 %
                                 input high
===============================  ==================================================  ================

Hop benches
-----------

The reference hop is 1 mm of minimum-width met3 (0.3 um), drawn as ten pi sections in
benches/wire_met3_1mm.sp. ``make wire`` writes it into build/benches with flow/wire_rc.tcl, which reads
met3's WIDTH, RPERSQ, CPERSQDIST and EDGECAPACITANCE from the kit's technology LEF
sky130_fd_sc_hd__nom.tlef through OpenROAD's odb, and ``make views`` copies it into benches/. The
sign-off's rebuilt check compares the two. The ladder holds 156.7 ohm and 0.0857 pF, and the tests in
tests/wire compare its totals with those figures and refuse a LEF whose met3 lacks any of the three
lines.

Each drawn repeater has a deck benches/hop_CELL.sp, the ``[[bench]]`` of the same name in
``signoff/envat.toml``. A deck holds five chains, each on supplies of its own and driven by one ramp
(100 ps from 10 to 90 %). In each chain a driving copy feeds the middle cell through a hop, the middle
cell feeds a receiving copy through a second hop, and a third hop loads the receiving copy. The middle
cell of each chain has a supply that feeds it alone, its VPWR and VPB.

=========  ===========================================================  ===============
prefix     middle cell                                                  netlist
=========  ===========================================================  ===============
(none)     the cell under test                                          "rc"
lvt\_      rep_lvt_x8                                                   "rc"
hvt\_      rep_hvt_x8                                                   "rc"
kit\_      sky130_fd_sc_hd__inv_8 as kit_inv_8_rc                       "rc"
kit_c\_    sky130_fd_sc_hd__inv_8 as signoff supplies it                "c"
=========  ===========================================================  ===============

``make lib`` extracts sky130_fd_sc_hd__inv_8 and __inv_16 through signoff/extract.toml with
``-D parasitics=rc`` and writes them to build/kit as kit_inv_8_rc and kit_inv_16_rc, which the
``[spice]`` include of ``signoff/envat.toml`` gives every simulation. A kit cell named in a ``[[cell]]``
entry of that file would become a library cell, which fails liberty and logic for lack of views of its
own.

=======================  ==================================================================================
figure                   measurement
=======================  ==================================================================================
tplh_ps, tphl_ps         50 % at the middle cell's input to 50 % at the far end of its hop, for a rising
                         and a falling output
energy_rise_fj,          the charge from the middle cell's supply times vdd, from the ramp's edge to the
energy_fall_fj           next edge (1.5 ns), for the rising and the falling output
leak_in0_nw,             the middle cell's supply current times vdd at the DC operating point of each
leak_in1_nw              input state, with gmin at 1e-15 S
=======================  ==================================================================================

The falling edge's energy is negative in every cell, the kit inverter's too, because the rising input
pushes the charge of the pull-up gates' channels and overlaps back into VPWR. A window includes the
cell's leakage over it, 0.5 fJ at most (rep_lvt_x8 at ss).

The operating points give the current that the cell settles to. A copy of hop_lvt_x8.sp of commit
5a0ea61 with its edges 20 ns apart and gmin at 1e-15 S in the transient too, run once at ss, gave the
currents of the operating points within 0.1 % as the mean over the last 5 ns before each edge. Read
1.5 ns after an edge, the same transient was up to three thousand times the settled current of the kit
inverter, and of the wrong sign for rep_hvt_x8, because the capacitor currents of the integration
outlast an HVt cell's leakage. Each state's leakage agrees with the Liberty's leakage_power of that
state within 0.2 %, although the Liberty adds the current of the input.

benches/hop/figures.py runs after each deck, reads its run.log and prints, for every chain, tpd_ps (the
mean of the two delays), skew_pct (100 x the difference of tplh and tphl over tpd), leak_nw and energy_fj (the means of the two
states and of the two edges), and then the ratios of the cell under test.

=================  =============================================================================
ratio              over
=================  =============================================================================
tpd_over_kit       kit_tpd_ps, the kit inverter extracted with resistance, which the spec judges
tpd_over_kit_c     kit_c_tpd_ps
tpd_over_lvt       lvt_tpd_ps
tpd_over_midway    the mean of lvt_tpd_ps and hvt_tpd_ps
leak_over_lvt      lvt_leak_nw
energy_over_kit    kit_energy_fj
=================  =============================================================================

The script fails, naming the bench, the corner and the measure, when a measure is missing, printed
twice or unreadable, when a delay, a leakage or a rising edge's energy is not positive, and when the deck
stopped before its closing line. Its tests are in benches/hop. The five decks differ only in the cell
under test, which a test holds them to.

Staggered-pair bench
--------------------

benches/pair.sp holds rep_svtdn_x8 then rep_svtup_x8 (dnup) and rep_svtup_x8 then rep_svtdn_x8
(updn), each twice, one copy taking its input 0 then 1 and the other 1 then 0, and two rep_lvt_x8
stages taking 0 then 1. Each of the five chains has a supply of its own on VPWR and VPB of both
stages, and a state's leakage is that supply's current. The low state of dnup is input 0 and that of
updn input 1, in which every off device of the pair is nfet_01v8 or pfet_01v8_hvt.

Each state is held 50 ns and its current is read at the end of the hold and halfway through it. The
deck runs at gmin 1e-15 S, as the Liberty leakage does, because ngspice's default of 1e-12 S across
every junction adds more than the pair's low state. It integrates with gear, because the trapezoidal
rule rings on the supply current long after an edge. Rerun by ngspice with a step of 5 ps, the deck
of commit 4fe081e settles after an edge with a time constant of about 70 ps at tt and at ss, and its
currents come within 0.1 pA of their end values 2 ns after the edge. Run with every time four times
as long (holds of 200 ns), it gave every ratio within 0.2 % of the table below.

The bench's post script, benches/pair/ratios.py, refuses a current that is missing, unreadable, not
positive or moved by more than 0.5 % between the middle and the end of its hold, and prints the ratios
of the pair rows. ``pair_ll_over_lvt`` takes the larger of the two orders' low states over the mean of
the rep_lvt_x8 stages' two states.

With ``signoff run signoff/envat.toml --only spec`` at commit bd04fb1:

===============================================  ==========  ==========
figure                                           tt          ss
===============================================  ==========  ==========
dnup, input 0, applied 0 then 1 (pA)             21.30       38.02
dnup, input 0, applied 1 then 0 (pA)             21.30       38.00
dnup, input 1 (nA)                               36.73       126.7
updn, input 1, applied 0 then 1 (pA)             21.28       38.01
updn, input 1, applied 1 then 0 (pA)             21.29       38.00
updn, input 0 (nA)                               36.73       126.7
two rep_lvt_x8 stages, mean of both states (nA)  57.54       198.6
``dnup_low_over_high_01``                        0.000580    0.000300
``dnup_low_over_high_10``                        0.000580    0.000300
``updn_low_over_high_01``                        0.000579    0.000300
``updn_low_over_high_10``                        0.000580    0.000300
``dnup_low_over_lvt``                            0.000370    0.000191
===============================================  ==========  ==========

The low state is the leakage of rep_svtup_x8's pfet_01v8_hvt, most of it from its drains into the
n-well, and of rep_svtdn_x8's nfet_01v8 channel. The high state is that of rep_svtdn_x8's
pfet_01v8_lvt channel. At tt the first leaks about 0.6 pA a micrometre of width and the last about
3.9 nA, so the ratios lie far under the paper's 0.237.

Second computations of the hop bench
------------------------------------

``make hop-figures`` (tests/hop/second.py) runs after the whole sign-off run in ``make test``. It reads
rep_hvt_x8's figures from the run's log of hop_hvt_x8 at tt, build/signoff/envat/spec/hop_hvt_x8/tt/run.log,
and compares each with a computation that does not use that simulation. A missing log or figure fails,
as does a tool that does not finish:

======================  ===================================================================  ==========
figure                  second computation                                                   bound
======================  ===================================================================  ==========
``energy_rise_fj``      (C_wire + C_receiver + C_drain) vdd\ :sup:`2`                        30 %
``energy_fall_fj``      its magnitude against ``energy_rise_fj``                             under 10 %
``leak_in0_nw``,        the cell's off device alone, per micrometre of width times the       20 %
``leak_in1_nw``         cell's width of that device
``tplh_ps``,            OpenSTA (``sta``) with lib/envat__tt_025C_1v80.lib and the three     20 %
``tphl_ps``             copies with their ladders as SPEF, from x1/A to x2/A
======================  ===================================================================  ==========

C_wire is the ladder's 0.0857 pF and C_receiver the rise_capacitance of rep_hvt_x8's A in the typical
Liberty, because the receiver's input rises with the edge. C_drain is taken from the extracted netlist
of rep_hvt_x8: the junctions of the drains on Y from their area and perimeter and the kit's junction
figures of the two device bins (zero-bias capacitance, grading and potential), averaged over a swing of
vdd, the gate-drain overlap of every device twice, and the extracted capacitance of Y to every other
net, that to A twice. The input moves against the output, which is why overlap and A count twice. On
the falling edge the cell's supply charges nothing, and the rising input returns the charge of the
pull-up's gate to the supply, so the figure is small and can be negative.

The kit's models carry no gate current (igcmod and igbmod are 0), so a state's leakage is the off
device's channel and the current from its drain into the bulk. Each off device is simulated alone
with its drain at its state's level and its gate off, and its current is taken from every terminal at
vdd, supply and bulk alike, at gmin 1e-15 S. It is one gate of the cell's own width (0.50 um of
nfet_01v8, 2.37 um of pfet_01v8_hvt) with the cell's drain area and perimeter a micrometre, because
the kit's models bin by width: a device of 1 um leaks more a micrometre, by too much for a bound that
catches a factor of 2. rep_hvt_x8 is the cell because its high state is drain leakage rather than
channel, and because the energy and delay checks are on the same deck. With A low it leaks through the
channels of its nfet_01v8 pull-downs, and with A high its pfet_01v8_hvt drains leak into the n-well by
gate-induced drain leakage.

The timer's delay runs from 50 % at x1/A to 50 % at x2/A, the far end of the middle copy's ladder. A
rising x2/A is tplh. The two edges are compared separately, but rep_hvt_x8 is sized for equal edges,
so a swap of them shows only where they differ by more than the bound.

With ``make test`` at commit b6529fb, C_wire was 85.7 fF, C_receiver 37.3 fF and C_drain 19.6 fF (9.0
of junctions, 5.3 of overlap and 5.3 of wiring), and:

==================  ==========  ====================  ==========
figure              hop bench   second computation    ratio
==================  ==========  ====================  ==========
``energy_rise_fj``  507.2       461.8                 1.098
``energy_fall_fj``  -29.8       5.9 % of the rise
``leak_in0_nw``     0.00110     0.001097              1.003
``leak_in1_nw``     0.02082     0.02081               1.000
``tplh_ps``         124.4       110.4                 0.888
``tphl_ps``         119.2       113.9                 0.956
==================  ==========  ====================  ==========

The off pfet_01v8_hvt's current was 99.5 % from its drain into the n-well, and devices of 1 um leaked
1.71 (nfet_01v8) and 3.09 (pfet_01v8_hvt) times as much a micrometre. The timer's edges lie in the
opposite order to ngspice's, 3 % apart against 4 %.
