Design review findings
======================

Every change to the plan of Envat is read by a reviewer who had no part in it, who works concrete cases
through it and reports the faults it can show. Each finding below gives its failing case, its
severity, the fix and the test or run that covers it. A finding that nothing covers yet names the row
of ``signoff/pending`` that stands for the missing part.

The plan
--------

Finding 11 of this review, that the first step of the order of work held several issues' worth of
work, is not listed. It changed how the work was divided into issues and nothing in the design, so
no test or run can cover it.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - severity
     - finding and failing case
     - fix
     - covered by
   * - 1
     - high
     - Implant rules bind in every direction. rep_svtup_x8 puts each nfet_01v8_lvt gate 0.60 um under
       a pfet_01v8_hvt gate, facing LVt and HVt pull-ups of a mixed cell are about 0.47 um apart across
       VPWR, and an LVt gate near a side faces a neighbour's HVt gates. Magic applies its lvtn.9
       (0.74 um gate to gate) in every direction.
     - 0.74 um between every LVt gate and every pfet_01v8_hvt gate in x, y and diagonally, and lvtn
       0.38 um inside the cell sides.
     - Signoff's drc (Magic's full deck and sky130A_mr.drc) on rep_mix30_x8 (LVt and HVt side by side in
       the strips and the band, and diagonally), rep_svtup_x8 (nfet_01v8_lvt under pfet_01v8_hvt, in y),
       rep_svtdn_x8, rep_lvt_x8 and rep_hvt_x8, and abutment with sky130_fd_sc_hd__inv_1, __inv_8 and
       __tapvpwrvgnd_1 in every flip, in every whole run. The cells test
       ``svtup_implants_lie_on_the_kit_rules`` compares the drawn lvtn, hvtp and band of an svtup cell
       with figures worked out from lvtn.4b, lvtn.9 and hvtp.3. The report *Implant edges* (``make
       studies``) draws every gap in x, in y and diagonally, and at the sides against
       sky130_fd_sc_hd__inv_1, at its least value and a step below, through Magic's full deck,
       sky130A_mr.drc and sky130A.lydrc with its front-end rules. It finds that sky130A_mr.drc checks
       none of these gaps, and that the diagonal at 0.650 um and the side at 0.555 um pass Magic too, so
       the generator's own check of the implant rectangles is what stops them inside a cell. Signoff
       cannot make that check for this design, so the row ``library:drc:lvtn_9`` of
       ``signoff/pending`` stays open with a reason that starts with 'tool:'. The repeater tests
       ``implant_gap_just_past_the_limit_is_refused_either_way`` (0.655 um drawn, 0.650 um refused)
       and ``low_vt_gates_keep_the_lvtn_inset_from_both_sides`` (a low-Vt gate 0.560 um from either
       side drawn, 0.555 um refused) stand in.
   * - 2
     - high
     - The rebuilt check could not fail, because ``make`` wrote lef/ directly and CI overwrote the
       committed views before signoff compared them with the same files.
     - The build writes only under build/. ``make views`` copies build/lef into lef/, and CI never runs
       it.
     - A copy of the project whose lef/rep_hvt_x8.lef had one pin rectangle of A moved by 0.01 um
       failed ``signoff run signoff/envat.toml --only rebuilt`` with "lef/rep_hvt_x8.lef: differs from
       build/lef/rep_hvt_x8.lef" (run by hand once). Every whole run compares the committed LEF of every
       cell. The Liberty files and Verilog models are compared in the same way: with rep_hvt_x8's first
       cell_rise entry in lib/envat__tt_025C_1v80.lib set to 0.0203409 ns in place of 0.0193409 ns,
       and with its fall delay in verilog/rep_hvt_x8.v set to 0.12689 ns in place of 0.12688 ns, the
       same command failed naming the entry and the file (each run by hand once). The macro's Liberty:
       nothing yet (``library:view:liberty``).
   * - 3
     - high
     - CI was budgeted at 120 minutes, but the requirement is 60.
     - 60 minutes on a 2-core machine. The studies run from ``make studies``, not from ``make test``,
       and ``.ci/run`` prints each stage's wall time.
     - ``.ci/run`` prints the time of each stage and the total on every run. On a clean clone of commit
       708f675, with no earlier cargo build, ``taskset -c 0,1 .ci/run`` took 344 s: 199 s of unit tests,
       most of it compiling, 47 s for the sign-off of the .mag view, 8 s for the routed block and 90 s
       for the whole sign-off run.
   * - 4
     - medium
     - The pair bench could not print its ratio against LVt, because each deck runs in its own folder
       and pair.sp held only the two staggered pairs.
     - pair.sp also holds two rep_lvt_x8 stages on their own supply.
     - The bench ``pair`` (benches/pair.sp) runs both staggered pairs in both input orders and two
       rep_lvt_x8 stages, each chain on a supply of its own, and its post script takes
       ``pair_ll_over_lvt`` as the larger low state of the two orders over the mean of the rep_lvt_x8
       stages' two states, at tt and ss in every whole run. ``signoff run signoff/envat.toml --only
       spec`` at commit bd04fb1 gave 0.000370 at tt and 0.000191 at ss. The tests
       ``test_the_worse_order_of_the_low_state_is_taken_either_way``,
       ``test_the_lvt_stages_count_in_the_mean_of_both_states`` and ``test_a_missing_measure_fails`` in
       benches/pair/test_ratios.py.
   * - 5
     - high
     - One free block cannot serve both the routed check, which needs every row cell, and the area
       report, which places envat_bus8's own cells freely.
     - flow/routed instances every row cell, envat_tie and one of each fill. flow/area places and
       routes envat_bus8's own netlist.
     - flow/routed: signoff's routed check, DRC in both decks and LVS of the block with every row cell
       as drawn, in every whole run. flow/area: nothing yet (``library:block:area``).
   * - 6
     - high
     - One failing cell or measure took every verdict down. The router running out of passes on the
       last cell stopped ``envat cells`` with no verdict on the others.
     - Cells are built one by one and the build fails at the end, naming every failed cell. Each
       configuration gets its own hop deck with its reference cells.
     - The envat test ``failed_cell_leaves_the_others_built`` (tests/cases/one_bad_cell.toml): the good
       cells' GDS and LEF are written, the bad cell leaves none, and the command fails naming it. The
       char test ``a_failed_cell_leaves_no_liberty_and_the_others_are_written``: a session that stops
       early fails its cell at its corner, that corner keeps no Liberty file, and the other cells'
       Verilog models are written. The hop decks: nothing yet (``library:bench:hop``).
   * - 7
     - medium
     - The energy hand check compared the mean of rise and fall, about half of C x vdd^2, with the
       whole C x vdd^2 of the hop.
     - The rising edge's supply energy is checked against (C_wire + C_receiver + C_drain) x vdd^2
       within 30 %, and the falling edge's must be under 10 % of it.
     - ``make hop-figures`` (tests/hop/second.py), run by ``make test`` after the whole sign-off run,
       takes rep_hvt_x8's supply energy of each edge from hop_hvt_x8 at tt and compares the rising
       edge with the capacitances of the ladder, the receiver's Liberty rise_capacitance and the
       cell's drains worked out from its extracted netlist and the kit's junction figures. In ``make
       test`` at commit b6529fb the rising edge took 507.2 fJ against 461.8 fJ by hand (1.098), and
       the falling edge -29.8 fJ, 5.9 % of it. Its tests
       ``test_a_rising_edge_just_past_the_share_fails_either_way``,
       ``test_a_falling_edge_just_past_its_share_fails_either_sign``, ``test_swapped_edges_fail`` and
       ``test_a_missing_figure_fails`` in tests/hop/test_second.py.
   * - 8
     - high
     - The macro's Liberty on a 7 x 7 grid cost one to two hours of transients.
     - 3 slews by 2 loads, all eight bits switching in each run, one session for each corner, and
       leakage for all inputs low, all high and the state signoff compares.
     - Nothing yet (``library:cell:envat_bus8``, ``library:view:liberty``).
   * - 9
     - high
     - Fault rebuilds re-extracted and re-characterised, and ``signoff extract`` crashed on the patched
       rep_mix30_x8.
     - ``make cells`` and ``make macro`` build layout, LEF and netlists only. Extraction and Liberty
       belong to ``make lib``, which no fault calls.
     - tests/make_cells.sh, run by ``make test``: ``make cells`` runs with failing stand-ins for
       signoff, ngspice, magic, netgen, klayout and openroad ahead on PATH, and any call fails the
       test. ``make macro``: nothing yet (``library:cell:envat_bus8``).
   * - 10
     - high
     - One ngspice process for each of 980 grid points loaded the kit's models 980 times.
     - One ngspice session for each cell and corner loops over its grid with alterparam and reset.
     - The sizing sweep (benches/sizing) runs one session for each flavour. ``envat lib`` runs one
       session for each cell and corner in build/char/CELL/CORNER, and the char test
       ``a_complete_log_gives_every_table`` holds its deck to one copy of the models and to foreach
       loops of alterparam and reset. The macro: nothing yet (``library:view:liberty``).
   * - 12
     - medium
     - "Moves one finger to the standard device" read as pfet_01v8, which the library does not use, so
       the fault's build would stop on an unknown device and crash.
     - The patch changes one LVt finger of rep_mix30_x8 to the HVt finger's devices (nfet_01v8 with
       pfet_01v8_hvt), as mix30_finger_to_standard.
     - The fault mix30_finger_to_standard (tests/faults/mix30_finger_to_standard.patch) turns the upper
       low-Vt finger of rep_mix30_x8 into nfet_01v8 with pfet_01v8_hvt in library/cells.toml, the layout
       builds, and signoff's lvs of rep_mix30_x8 fails, in every whole run.

The middle pull-up band
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - severity
     - finding and failing case
     - fix
     - covered by
   * - 13
     - medium
     - A band gate for each finger makes several cells and the macro wider than two strips.
       rep_svtdn_x8 and rep_spn_x8 (0.96 um of pfet_01v8_lvt a finger at a 0.69 um pitch) need 17 sites
       against 10 in two strips, rep_lvt_x16 needs 32 against 25, and the staggered-pair row sets
       envat_bus8 at 40 sites against 38.
     - The pull-up width of a cell's fingers of one flavour is pooled into as few band gates as it
       allows.
     - The cells test ``band_is_never_wider_than_two_strips`` computes every repeater of
       library/cells.toml and tests/cases/planned_cells.toml both ways from the template's rule and
       fails where the band is the wider, and checks the drawn width against the rule worked out apart
       from the generator (finding 24). The test holds its own table of every repeater's band gates,
       worked from the pull-up widths of the report *Pull-up sizing* over the band heights of 2.47 um
       (2.19 um in rep_svtup_x8) and taken to the 5 nm grid: 10 gates for rep_hvt_x8, 6 for
       rep_lvt_x8, 2 and 7 for rep_mix30_x8, 17 for rep_svtup_x8 and 4 for rep_svtdn_x8, and the
       planned cells likewise. It compares the gate count and height of each drawn band run with the
       table and takes the band's width from the table, never from the generator's pooling. The
       pull-down gate counts of each half row still come from the plan in the library file, which the
       generator reads too. ``widths_of_the_first_repeaters`` compares
       rep_hvt_x8 and rep_lvt_x8 with the figures of the rule (12 and 11 sites, against 17). The envat
       test ``band_gate_just_past_the_band_is_refused`` (tests/cases/band_limit.toml) draws a band gate
       of 2.47 um and refuses one of 2.475 um, naming the cell.

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - severity
     - finding and failing case
     - fix
     - covered by
   * - 14
     - high
     - The x16 pull-down gates do not fit a half row. An x16 finger needs 0.84 to 1.04 um of pull-down,
       and a half-row strip holds 0.65 um of nfet_01v8 (0.235 to 0.885 um) or 0.515 um of
       nfet_01v8_lvt. A finger was one pull-down gate, so none of the x16 cells could be drawn.
     - A finger is one or more pull-down gates and one or more pull-up gates, all switched together
       with the finger's flavour. library/cells.toml lists each gate's width, and each x16 finger is
       drawn as two pull-down gates.
     - The envat test ``x16_pulldown_in_one_gate_does_not_fit`` (tests/cases/x16_one_pulldown_gate.toml):
       an x16 finger with one 0.84 um pull-down gate fails against the 0.65 um strip. The cells test
       ``finger_of_two_pulldown_gates`` (tests/cases/two_gate_pulldown.toml) draws and routes fingers
       of two pull-down gates. The x16 cells: nothing yet (``library:cell:rep_lvt_x16``,
       ``rep_hvt_x16``, ``rep_mix30_x16``).
   * - 15
     - high
     - Low-Vt cells in neighbouring double rows can break lvtn.2 depending on their x offset. With
       lvtn reaching the shared VGND edge, two rep_lvt_x8 stacked at a one-site overlap leave their
       lvtn 0.76 - 0.46 = 0.30 um apart corner to corner.
     - lvtn stays 0.19 um inside the top and bottom cell edges, so low-Vt pull-down gates start at
       least 0.37 um from the outer rail's centre.
     - envat_stack_lvt_x8 (tests/cases/stack_lvt_x8.toml), two rep_lvt_x8 with their taps stacked at a
       one-site overlap and a met2 strap for each supply, is a cell of signoff/envat.toml and passes
       drc, lvs, pex and lef in every whole run. The fault lvtn_to_edge
       (tests/faults/lvtn_to_edge.patch) moves lvtn to the edges and must fail it with lvtn.2.

The finger and lvtn changes
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - severity
     - finding and failing case
     - fix
     - covered by
   * - 16
     - high
     - The kit-line hvtp band (1.25 to 4.19 um) conflicts with lvtn in every cell that has both. In
       rep_svtup_x8 the pull-down's lvtn reaches 1.065 um, 0.185 um from the band, under the 0.38 um of
       lvtn.9. The kit's older deck sky130A.lydrc flags it while Magic and sky130A_mr.drc do not. In
       the mixed cells the band covers the LVt pull-ups, and Magic reads a pfet under both implants as
       pfet_01v8_hvt, so LVS would fail.
     - The band is drawn only in cells with no low-Vt device. Elsewhere hvtp encloses the
       pfet_01v8_hvt gates by hvtp.3, and the generator refuses an hvtp within lvtn.9 of an lvtn.
     - The cells test ``svtup_implants_lie_on_the_kit_rules`` (tests/cases/svtup.toml), and signoff's drc
       and lvs on rep_svtup_x8 and rep_mix30_x8 in every whole run. The older deck: the report *Implant
       edges* runs sky130A.lydrc with its front-end rules on the vertical case of rep_svtup_x8 at 0.74 um
       (clean) and 0.735 um (lvtn.9).
   * - 17
     - medium
     - The diagonal gap between an LVt pull-down and an HVt pull-up of neighbouring fingers (0.433 um
       in x at 0.60 um in y) follows Magic's gate-to-gate rule only. The drawn rectangles, enclosing
       their gates by 0.18 um, then come 0.25 um apart corner to corner, under lvtn.9. Facing strips
       of rep_mix30_x8 shortened only over the LVt group leave an HVt pull-up 0.325 um from the last
       LVt pull-up in x, which Magic flags.
     - For rectangular implants (dx - 0.36)^2 + (dy - 0.36)^2 >= 0.38^2, so 0.655 um in x at 0.60 um
       in y. In the band the flavours meet in x only, 0.74 um apart, so no pull-up faces another
       flavour across VPWR. Both rules are in the report *Double-height template*.
     - The envat test ``flavour_gaps_just_past_the_limit_are_refused`` (tests/cases/mixed_gaps.toml)
       draws an LVt pull-down and an HVt band gate 0.655 um apart in x at 0.60 um in y, and LVt and HVt
       band gates 0.74 um apart, and refuses each a grid step closer, naming the cell and both gates.
       Signoff's drc on rep_mix30_x8 in every whole run. The report *Implant edges* finds 0.655 um clean
       and 0.650 um flagged by sky130A.lydrc alone.
   * - 18
     - low
     - "Two pull-up gates per x8 finger" does not hold for rep_svtup_x8, whose 0.86 um strip holds
       1.72 um in two gates against 3.61 um in the first sizing, nor for mixed fingers that face
       another flavour (0.865 um strips).
     - A finger's pull-up gate count was its width over its strip's height, rounded up. In the band a
       flavour's pull-ups are pooled into the fewest band gates, 2.19 um at most in rep_svtup_x8.
     - The template check of the generator: a band gate wider than its band fails the cell
       (tests/cases/not_fitting.toml, tests/cases/band_limit.toml).
   * - 19
     - low
     - The stacked DRC case asked for in finding 15 was missing, and only a comparison of two
       constants guarded the lvtn inset.
     - envat_stack_lvt_x8, as in finding 15.
     - As finding 15.

The band, the mixed cells, the tie and the routed block
-------------------------------------------------------

A reviewer with no part in the change read the plan and the change that drew the pull-up band, the mixed
cells, envat_tie and the fills, the cuts in the LEF, the .mag view and the routed block, built plans of
every cell still to come in a copy of the project, and reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - severity
     - finding and failing case
     - fix
     - covered by
   * - 20
     - medium
     - rep_svtdn_x8, and rep_spn_x8 with the same devices, will fail their speed rows, which allow 1.05 of
       sky130_fd_sc_hd__inv_8's hop delay. The chain bench gives rep_svtdn_x8 153.0 ps on its rc extraction
       against 133.4 ps for the kit inverter (1.15), and 151.4 ps (1.13) with Y tied in each half row at
       commit ff3f6e3, and the schematic sizing already gives 132.5 against 125.8 ps.
     - The sizing on extracted netlists chooses the pull-up of rep_svtdn_x8 for speed and skew together,
       not for equal edges alone. The report *Pull-up sizing* says so.
     - The sizing study on rc extractions (``benches/sizing/extracted.py``, report *Pull-up sizing*,
       section *Sizing on rc extractions*) runs rep_svtdn_x8 beside sky130_fd_sc_hd__inv_8, both
       extracted with resistance, in every session. At its equal-edge pull-up of 0.95 um it takes 0.955
       of the kit inverter's hop delay at tt, with a skew of 0.2 %, in the run at commit 7ca0071. The
       speed rows: nothing yet (``envat:spec:*``).
   * - 21
     - medium
     - envat_tie carried HI on met2 across the VPWR rail. Placed under a power strap, whose via stack has
       a met2 pad on that rail, the tie had HI shorted to VPWR while the detailed router reported no
       violation, and the flow cut every double row under every strap to keep cells away.
     - Row cells are wired on li1 and met1 only, and envat_tie has no li1 under VPWR, so HI crosses
       under the rail on li1. The flow no longer cuts the rows.
     - The cells test ``row_cells_are_wired_on_li1_and_met1`` checks every cell of the library for via
       and met2. Signoff's routed check on the block, whose rows are whole, in every whole run.
   * - 22
     - medium
     - The band took its flavours in the order of their first finger in the file, while the pull-downs of
       each half row took theirs from that half. A mixed cell that listed a half row of high-Vt fingers
       first put its high-Vt band run at the left, over a low-Vt pull-down, and was refused with an
       implant gap that did not name the listing as the cause.
     - The band puts its low-Vt pull-ups first, and a plan with a low-Vt finger after a finger of another
       threshold in its half row is refused with that cause.
     - The envat test ``low_vt_finger_after_another_threshold_is_refused`` (tests/cases/mixed_order.toml)
       draws a cell that lists its low-Vt finger in the second half row and refuses one whose low-Vt
       finger follows a high-Vt one.
   * - 23
     - low
     - The width table of the report *Double-height template* held hand figures that disagreed with the
       rule as the code applies it (rep_mix50_x8 17 sites in two strips against 18, rep_mix30_x16 31
       against 33), and called cells of the library not yet drawn.
     - The plans of the cells still to come are in tests/cases/planned_cells.toml, and the table gives
       what ``envat template`` prints for them and for the library.
     - ``band_is_never_wider_than_two_strips``, which draws every cell of both files.
   * - 24
     - low
     - ``band_is_never_wider_than_two_strips`` compared the generator's width with itself, so a
       generator that drew every mixed cell three sites wider passed every test.
     - The test works the width out apart from the generator (0.46 um, the gates of the widest strip at
       their pitches, a site where flavours meet in the band and half a site in a strip, and 0.46 um)
       and compares it with the drawn cell, for the library and the planned cells.
     - That test. With the mixed cells' width raised by three sites in a copy of the generator, it fails
       on rep_mix30_x8 (7.36 um drawn against 5.98 um by the rule), run once by hand.

Sizing on extracted netlists and characterisation
-------------------------------------------------

A reviewer with no part in the change read the requirements, the plan and the change that re-sized the
pull-ups on rc extractions, wrote the ``char`` crate, the Liberty at tt and ss and the Verilog delays,
and timed the routed block. The reviewer ran fresh ngspice decks of the extracted netlists against the
tables, a dense sweep between grid points, planted session failures and a hop deck through signoff, and
reported four faults. Grid points, edges and senses, thresholds, the energy split, leakage by state, the
grid's ends, the handling of failed cells, the rebuilt check and the CI time held.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - severity
     - finding and failing case
     - fix
     - covered by
   * - 25
     - medium
     - rep_svtdn_x8 keeps its equal-edge pull-up of 0.95 um because its speed row holds against
       sky130_fd_sc_hd__inv_8 extracted with resistance (0.955). A hop deck run by ``signoff sim``
       gets the kit inverter as signoff supplies it, on its "c" extraction, and gives 1.136, over the
       row's 1.05. A ``[[cell]]`` entry of signoff/envat.toml that sets "rc" for the kit cell makes it a
       library cell, which then fails liberty and logic for lack of a Liberty and Verilog of its own.
     - The comparison that judges a cell is like for like, both cells extracted with resistance. The
       hop decks take the kit inverters from the extraction configuration signoff/extract.toml, whose
       ``[[cell]]`` entries set "rc" for them, as a netlist included under a name of its own, and
       print the ratio over the kit's cell as signoff supplies it as well. The report *Pull-up sizing*
       gives both ratios for rep_svtdn_x8 and the 1.27 um and 11 sites that the second would cost.
     - The hop decks benches/hop_CELL.sp, whose tpd_over_kit, which the speed rows judge, is over
       kit_inv_8_rc from ``make lib``, and whose tpd_over_kit_c is over the kit's cell as signoff
       supplies it. In ``signoff run signoff/envat.toml`` at commit 5a0ea61 rep_svtdn_x8 gives 0.955
       and 1.135 at tt, and 0.947 and 1.088 at ss.
   * - 26
     - medium
     - Between grid points the delay tables were up to 10 % under ngspice at light loads, where delay
       bends sharply and the load axis stepped from 0.001 to 0.03 pF. rep_svtdn_x8 at ss, 0.35 ns and
       0.015 pF, gave 73.1 ps by bilinear interpolation of its cell_rise against 80.1 ps from ngspice.
       The sign-off's arcs check looks at grid points only.
     - The loads are 0.001, 0.015, 0.05, 0.13 and 0.25 pF, which keep the Verilog point and the
       limits. ``make lib-figures`` checks both delays of rep_svtdn_x8 at ss between grid points, at
       0.35 ns and 0.03 pF, against a transient there within 6 %.
     - ``make lib-figures``, run by ``make test``: 0.948 and 0.976 of the transient at commit 9d0b862.
       Its tests ``test_a_delay_just_past_the_share_fails_either_way``, ``test_swapped_edges_fail``
       and ``test_a_missing_delay_fails`` in tests/lib/test_figures.py.
   * - 27
     - medium
     - envat_stack_lvt_x8 was characterised on its "c" netlist, so the Liberty held a second model of
       rep_lvt_x8, its tables 0.67 to 0.98 of rep_lvt_x8's. On "rc" its taps joined the middle and top
       VGND rails to the port only through the substrate (about 18 kohm), and Y1 fell 3 to 5.5 times
       slower with A0 low than with A0 high.
     - ``envat array`` joins every rail of each supply with a met2 strap and a via on each rail, as a
       block's power grid would, and refuses an array whose rows share too little x for both straps.
       The stack is judged with no joined rails and characterised on "rc".
     - The cells tests ``stack_straps_join_every_rail`` and ``stack_without_room_for_straps_is_refused``,
       and the array's unit tests of the pad and spacing limits. Signoff's lvs proves the VPWR strap in
       every whole run. Magic joins the VGND rails through the taps' substrate whatever the straps, so
       lvs cannot prove the VGND strap, and the cells test stands in for it.
   * - 28
     - low
     - A session that stopped early, or was killed, named its cell and corner but not the point it
       reached, although its log held 119 complete results.
     - A session that began and ended early names the first point of its order (arcs, capacitance,
       leakage) that has no result.
     - The char tests ``a_session_that_stops_early_fails`` (tests/cases/char_stopped.out and
       char_stopped_mid_arc.out) and ``a_killed_session_names_the_point_it_reached``.
