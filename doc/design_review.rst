Design review table
===================

Every finding of *Design review of the plan* (DR-1 to DR-14, three reviewers), of its reviews of
the generator change (DR-15 to DR-19), of the router redesign (DR-20 to DR-24), of the split
router (DR-25 to DR-29) and of Metal2 pins (DR-30 to DR-34), one reviewer each, and the four
cases of the second review of the plan, in one table. "Failing case" is the reviewers' case, shortened; "fix" is what the plan
and this repository do about it; "covered by" names the test or run that shows the fix now, or
the build-order step (architecture §12) that will; "state" says what has run and what has not.
A row names only what exists in this repository.

Severity is ours, on one scale:

- **high**: a wrong verdict; a correct design fails sign-off or cannot be built, or a wrong one
  passes;
- **medium**: a limit of time, count or budget is broken, and the flow stops or runs past it;
- **low**: a check or bench shows less than it claims, with no wrong verdict.

Figures cite *bx336 runs* by its section.

.. list-table::
   :header-rows: 1
   :widths: 5 14 20 6 20 20 15

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by (test or run now; else the step)
     - state
   * - DR-1
     - ECDL ``legal`` lets a cell enable with no carry-in
     - sum with EN_N = 0, A = 1, B = 0, CI = CI_N = 0 (or the carry enabled with DI_N = 0 and
       no rail): no tree conducts, the latch decides on offset; ``logic`` and the switch-level
       check fail on correct cells
     - high
     - one ``legal.txt`` per ECDL cell, read by signoff and by ``tools/switch_level.py``; the
       carry adds ``START_N | DI_N | CI | CI_N`` (second review, case 3), the sum
       ``EN_N | (CI ^ CI_N)``
     - ``make check-switch`` (part of ``make test``); ``tests/tools/test_switch_level.py``
       compares each ``legal.txt`` with signoff's ``legal``; signoff ``logic`` on both ECDL
       cells: step 3
     - partly: both schematics pass over every legal vector (carry 44 of 256, sum 20 of 128);
       without the last term exactly the DR-1 vectors fail; ``logic`` waits for the layouts
       (``spec:gen:ecdl_route``)
   * - DR-2
     - C-element as a ``latch`` group cannot pass
     - ``bx_c2_x1`` with ``enable "!(A^B)"``: setup and hold of A against an edge A makes,
       which a C-element never shows
     - high
     - ``statetable`` model (L L -> L, H H -> H, otherwise hold) with internal pin IQ; arcs
       A->Q and B->Q with ``when`` on the other input
     - signoff ``liberty``, ``arcs``, ``logic`` in every ``signoff run``
     - covered: whole run of 2026-12-20 15:47 UTC (liberty 46/46, logic 18/18, arcs 48/48
       over four cells); no ``tool:`` row needed
   * - DR-3
     - 0.30 um rail leaves no Via1 on tracks 1 and 7
     - Via1 pad on track 1 ends 0.165 um from the rail edge against ``M1_b`` 0.18
     - high
     - rail 0.26 um; the template check uses the Via1 pad (``V1_a``, ``V1_c``) and ``M1_e``
     - ctest ``template``: a rail just past the limit fails, one just inside passes; block DRC
       of the rails: step 4
     - covered by the unit test; block DRC not run (no block)
   * - DR-4
     - carry wait state declared three-state breaks ``arcs``
     - DI_N->CO as an enable arc starts CO at vdd with the latch powered; the tree cannot
       flip it back
     - high
     - the wait is the precharged value; ordinary DI_N arcs; ``float_hold`` bounds the float
     - signoff ``arcs`` on the carry, ``float_hold`` at both corners: step 3
     - not built: the carry has no layout (``spec:gen:ecdl_route``)
   * - DR-5
     - the routed block would not hold every row cell
     - no antenna diode inserted or judged; Yosys drops unloaded spare and tie; buffers
       removed; decap after routing
     - high
     - LEF antenna areas, diode ``ANTENNACELL``, ``keep``/``dont_touch``, decap before
       routing, a long-net flow test, an own count of each row cell in the final database
     - signoff ``routed``, the cell count, the long-net test: steps 4 and 5
     - not built
   * - DR-6
     - solver limits on the widest cell
     - one worker under a counted limit ends UNKNOWN on the carry, which is a failure
     - medium
     - width the only placement objective with counted cut bounds; routing a satisfaction
       model; carry and sum netlists as generator cases with deterministic time and margin
     - ``tests/gen/test_gen_cases.py`` through ``tools/gen_cases.py``; *bx336 runs*,
       generator cases
     - partly: both cells place OPTIMAL (sum 20 sites, 13.73 of 20; carry 23 sites, 1.87 of
       20) but do not route; the planned netlists do not place; listed misses
       (``spec:gen:*``)
   * - DR-7
     - three planted faults not catchable as planned
     - ``spare_ties`` crashes the build (no catch); a routing spacing nothing presses; the cut
       tree's vectors may resolve right by luck
     - high
     - ``spacing_deleted`` drops ``Cnt_f`` from the gate-to-diffusion-edge distance, which no
       routing choice undoes (architecture §10); ``tree_cut`` on node nm, shown to resolve
       wrongly (``tests/cases/ecdl/tree_cut_tran.sp``), plus an entry on the switch-level
       check; ``spare_ties`` a ``command`` on the floating-gate check
     - signoff ``faults``; ``tests/gen/test_spacing_deleted.py`` (the tie narrows from 4 to 3
       sites); ``start_swap`` and ``tree_cut``'s ``logic`` entry: step 3; ``spare_ties``:
       step 5
     - partly: ``spacing_deleted`` (caught by ``drc``) and ``tree_cut_switch_level`` pass in
       every ``signoff run``; the rest wait for their cells
   * - DR-8
     - signoff's DRC time eats the budget
     - about 33 s of kit DRC a run, about 39 runs with faults that rebuild every cell
     - medium
     - each fault rebuilds one cell; ``signoff run`` timed on two cores
     - ``taskset -c 0,1 signoff run signoff/bx336.toml``; *bx336 runs*, sign-off time
     - run: 206 s on two cores for three cells and two faults (2026-12-20); not repeated
       with the C-element
   * - DR-9
     - the adder as a signoff cell would run ``logic`` on about 550 transistors
     - 256 sampled vectors take about 35 min a corner
     - medium
     - ``bench = "adder8_runlength"`` with a reason (function from the exhaustive Icarus run)
     - signoff run time of the block cell: step 6
     - not built; see case 1 below on S-28
   * - DR-10
     - characterisation run count
     - the carry's 48 legal side states swept at 5x5: about 900 runs a corner
     - medium
     - the slowest side state found at one point, only it swept; 1 ps step, because at 10 ps
       the fastest transitions of ``bx_inv_x1`` came out up to 2.5 ps high, past S-28's bar
     - runs and CPU seconds per cell in the characteriser's report: step 3;
       ``tests/char/test_char_step.py``
     - partly: the step, at 7 to 8 times the CPU of 10 ps (make run of 2026-12-22 03:56 UTC);
       the ECDL cells are not characterised yet
   * - DR-11
     - ``ecdl_margin`` cannot show the offset budget
     - "all 30 samples right" bounds failure to a few percent, not the 5 sigma a chain needs
     - low
     - the flip offset found by a search in the deck; a ``statistic = "3sigma"`` row; ss
       without mismatch
     - signoff ``spec`` row: step 3
     - not built
   * - DR-12
     - the 2-bit slice fails DRC without fill
     - a one-site gap leaves NWell 0.48 um apart against ``NW_b`` 0.62
     - high
     - rows closed with ``bx_tap`` or placed abutted
     - signoff ``routed`` on the slice: step 4
     - not built
   * - DR-13
     - views written into committed folders make ``[[rebuilt]]`` vacuous
     - the characteriser writes ``lib/``, which ``[[rebuilt]]`` then compares with itself
     - high
     - generated views go to ``build/`` only; ``make views`` copies them; CI never writes a
       committed view
     - ``[[rebuilt]]`` in every ``signoff run``; a hand-edited committed copy fails it
     - covered: on a clean clone of commit 155dbbe (2026-12-21 00:59 UTC),
       ``signoff run --only rebuilt`` fails on ``lef/bx_inv_x1.lef`` with its SIZE edited to
       1.92 and on a ``leakage_power`` value of ``lib/bx336_typ_1p20V_25C.lib`` edited from
       53.2605 to 63.2605; an edit from 53.2605 to 53.2705 passes (inside signoff's own
       comparison)
   * - DR-14
     - ``adder8_runlength`` judged nothing
     - a wrong sum on the extracted block at ss passes a "reported" row
     - high
     - binding rows: result right = 1 at both corners, completion times bounded
     - signoff ``spec`` on the block: step 6
     - not built
   * - DR-15
     - the Metal1 pitch in x carries no rule
     - sum cell: contact columns 0.255 um apart where wires need 0.34 um; one of 19 site lines
       on a column, so no pin has two access points
     - high
     - the detail level (architecture §5 stage 5b): Metal1 nodes at diffusion and gate
       columns, jogged contact places and site lines, same-track clauses between nets (0.34 um,
       Via1 reach 0.105 and 0.145 um); the y pitch proved per rule by ``grid_rules()``; the
       detail holds each net to its trunks widened by a site along the track
     - ctest ``grid`` (a pitch just below width plus spacing fails naming ``M1_b`` or
       ``Mn_b``, one at it passes); ``test_sum_routing_model_size`` in
       ``tests/gen/test_gen_cases.py``
     - partly: the sum's detail model at step ``tracks`` holds 10,465 variables (below the
       15,000 to 25,000 expected, a listed miss) and 38,592 constraints (inside 20,000 to
       50,000)
   * - DR-16
     - Metal2 line ends and minimum area missing
     - two nets on one Metal2 line at adjacent tracks leave 0.13 um against ``Mn_b`` 0.21; a
       one-track jumper is below ``Mn_d``; ``M2.c1`` not in the rules JSON
     - high
     - Metal2 a node layer of its own: nodes of one track closer than ``Mn_a + Mn_b`` are one
       net and joined; each Via1's endcaps from ``M2.c1`` (read from the kit's DRC deck) lie
       across or along the tracks; Via1 cuts of one track keep ``V1_b``; ``Mn_d`` by a
       straight run of three nodes across the tracks or 0.52 um along one; ``M1_d`` and
       ``Mn_d`` checked on every drawn piece
     - ctest ``rules`` (a deck without ``M2.c1`` fails), ctest ``grid`` (0.145 um endcap);
       signoff ``drc`` on ``bx_c2_x1`` (Metal2 jumpers); kit DRC on ``bx_ecdl_sum_x1`` (Metal2
       trunks and pins) in a trial configuration
     - partly: ``bx_c2_x1`` and the sum are clean; the carry is not drawn
       (``spec:gen:ecdl_route``)
   * - DR-17
     - the gap bound and the Metal2 steps disagree
     - steps 0 and 2 are refuted by counting (5 > 2, 5 > 4), yet CP-SAT must prove them
     - medium
     - steps none, jumpers, tracks, each with its gap count; a refuted step is skipped with
       status ``REFUTED_BY_COUNT``; the crossing pairs' cover bounds only the steps whose
       Metal2 runs across the tracks alone
     - ctest ``route_cells`` (``gap_count`` on a hand-built two-net cell; a refuted step is
       not solved; the C-element's step none refuted by its crossing pairs, the inverter's and
       the tie's routed with none; each cell drawn through both levels), ctest ``crossings``,
       ctest ``grid`` (the three steps)
     - covered by the unit tests; step none is refuted on the C-element and both ECDL cells
   * - DR-18
     - widening adds no lane
     - the 20-site optimum keeps the 19-site order plus an empty site; 15 route solves on the
       same two lanes
     - medium
     - a failed cell returns the site lines over its core (the last step's trunk core, or a
       detail core) as a lane cut; two placements a width, then a site wider, four at most
     - ctest ``place_gap`` (demand one past the lanes refused, a lane to spare accepted, a
       refused placement's successor adds a lane at the cut), ``place_stub``,
       ``place_symmetry``
     - covered by the unit tests; the carry fails on its first placement, whose trunk level
       ends UNKNOWN (*bx336 runs*)
   * - DR-19
     - the generator budget does not hold
     - the carry's placement not OPTIMAL at its 20-unit limit; three generator builds in CI;
       38 min worst case for one cell against 5 min for all 12
     - medium
     - ``GEN_BUDGET_DTIME`` (now 100) and ``tools/gen_budget.py``: cells and fault rebuilds
       in deterministic units; ``GEN_PREBUILT=1`` for netlist-only faults; the caps of DR-23
     - ``make gen-budget`` (part of ``make test``), ``tests/gen/test_gen_budget.py``;
       ``taskset -c 0,1 make cells`` from clean
     - partly: see DR-23; the six central cells in 60 s not met (``spec:gen:six_cells_60s``)
   * - DR-20
     - the y pitch does not carry a Via1 at a Metal2 line end
     - a jumper's Via1 endcap on track 3 ends 0.175 um from another net's Metal2 on track 4
       against ``Mn_b`` 0.21; a line ending in a Via1 at x = 0.24 leaves 0.19 to an abutted
       cell
     - high
     - the detail draws each Via1's Metal2 endcaps across or along the tracks (a choice of
       the model) and keeps every endcap, pin end and wire ``Mn_b`` apart corner to corner on
       its own track and the next (``add_metal2_spacing``); endcaps along the track keep
       ``Mn_b``/2 from the cell's sides; the trunk level keeps other nets' Metal2 on the
       track beyond a jumper's, joint's or pin's end ``line_end_clearance`` (0.32 um) away
     - ctest ``trunk_line_end`` (0.32 um computed from the rules; a pin end 0.31 um from
       Metal2 beyond it refused, 0.32 accepted); kit DRC and signoff ``abutment`` on
       ``bx_ecdl_sum_x1`` in a trial configuration
     - partly: the sum is clean in ``drc`` and ``abutment`` of the trial run (this issue's
       session); the carry is not drawn (``spec:gen:ecdl_route``)
   * - DR-21
     - the pin access window holds no minimum-area Metal2
     - in-cell Metal2 on tracks 3 and 5 crosses an access line on track 4, leaving the block
       router a stub below ``Mn_d``
     - high
     - no in-cell Metal2 (the port's own included) on tracks k-1 to k+1 within
       ``access_clearance`` (``Mn_a + Mn_b``, 0.41 um centre to centre, 0.31 um from the
       Metal2's edge) of an access line, at both levels; in step ``tracks`` pins are Metal2
       and have no access windows
     - ctest ``trunk_access_window`` (Metal2 0.30 um from the access line refused, 0.31
       accepted, at the trunk level); signoff ``routed`` on the slice: step 4
     - partly: the unit test passes; no block yet
   * - DR-22
     - the core names every net with interleaved workers
     - the sum's failing set of five nets came back as all fifteen
     - high
     - every solve on one worker; the core from assumptions, and where presolve names every
       net each net dropped in turn (a tenth of the limit each) and kept unless the rest is
       proved INFEASIBLE without it; a core of every net adds no cut
     - ctest ``trunk_columns`` (two nets that cannot both pass a wall come back as exactly
       those two); the generator report's cores
     - covered by the unit test; the sum's last-step trunk level is OPTIMAL, so it names no
       core; the carry's ends UNKNOWN
   * - DR-23
     - the generator budget cannot hold the ECDL loop
     - four ECDL builds a CI run, each an OPTIMAL placement and a ``tracks`` solve: about 100
       units
     - medium
     - ``GEN_BUDGET_DTIME`` 100; per cell two placements a width, four widenings, three detail
       rounds a step; the trunk level names its core at the last step only; ``bxgen
       --placement`` routes a placement already proved (the hint for fault rebuilds)
     - ``make gen-budget`` in ``make test``; ``tests/gen/test_gen_budget.py`` (a report with
       trunk, detail and core solves summed by hand)
     - partly: the sum routes in 15.83 units from its placement (13.73 to place it); no ECDL
       cell is in the library, so no fault rebuilds one yet
   * - DR-24
     - stage 4 credits the same Metal2 twice
     - a jumper taken as a gap lane while the density count still credits its Metal2 tracks
     - medium
     - stage 4's density count on the placed cell, one count per column of the trunk level:
       the nets across the column and its gates' nets matched to the nodes they may use in the
       step; a jumper's Metal2 and its Via1 end's bar, a Metal2 pin's tracks and bars and a
       Metal1 pin's window charged as nodes, each once; in step ``tracks`` each port's pin on
       a site line with Metal2 left for it. A step it refutes is skipped, and its tightest
       column returns to the placement as a lane cut
     - ctest ``density_jumper_once`` (a jumper over tracks 2 to 6 refused, 3 to 6 accepted,
       the same jumper twice charged once, its Via1 end's bar refused); ``density_capacity``,
       ``density_pins_nowhere``, ``density_rise``, ``density_tightest``, ``density_errors``,
       ``density_library``
     - partly: the count on the placed cell is built and tested; the placement model's own
       bound is the cut bound of issue 10 and charges no Metal2 (``spec:gen:density_count``)
   * - DR-25
     - pins and one-column nets are outside the trunk level
     - ``bx_inv_x1``'s Y is one column in both rows and A one gate: no trunk, no vertical
     - high
     - every signal net gets a trunk (two where it splits, joined by one vertical) and every
       port a pin: Metal1 on its trunk over two access lines, or in step ``tracks`` a Metal2
       pin on a site line over two tracks
     - ctest ``trunk_one_column`` (the inverter's A and Y each get a trunk and two access
       lines on site lines); ctest ``route_cells`` (the four cells through both levels)
     - covered by the unit tests
   * - DR-26
     - stage 4 credits tracks the trunk level does not offer
     - A's gate column at 1.56 um under an empty PMOS row: the count fits six nets on tracks
       2 to 7, the trunk level offers 2 to 6
     - high
     - the trunk level offers every track 1 to 7 wherever no other net's fixed metal or
       spacing window closes it
     - ctest ``trunk_columns`` (a net passes a wall on track 7 beside the empty PMOS row);
       ctest ``density_capacity`` (the count passes two nets over tracks 6 and 7 and the trunk
       level assigns them; one net more is refused by both); ``density_supply_track`` (a track
       a VDD strip holds within a wire pitch is not counted)
     - partly: the count on the placed cell and the trunk level agree on the tested cases; the
       placement model's bound still credits a track a supply strip holds
       (``spec:gen:place_supply_track``)
   * - DR-27
     - the trunk level crosses the gap only at terminal columns
     - a vertical at a diffusion column clears the next gate contact by 0.095 um;
       ``bx_inv_x1`` would drop to a full-height Metal2 jumper
     - high
     - verticals at a terminal's column or at a site line within a site of it, reached along
       the terminal's track (or its ``M1_d`` rise); each gate contact's three places are
       choices of the level, and a jogged contact closes Metal1 round its own place only
     - ctest ``trunk_jog`` (a net passes a gate column only with the contact jogged away;
       with the contact on its column only, INFEASIBLE); ctest ``route_cells``
       (``bx_inv_x1`` in step none at 3 sites)
     - covered by the unit tests
   * - DR-28
     - the trunk level admits a Metal2 line end the detail refuses
     - n01's jumper ends in a Via1 on track 3, S_N's Metal2 trunk on track 4 starts 0.175 um
       from its endcap
     - high
     - the DR-20 clause at the trunk level: other nets' Metal2 on the track beyond a
       jumper's, joint's or pin's end keeps ``line_end_clearance`` from its column
     - ctest ``trunk_line_end`` (0.31 um refused, 0.32 accepted)
     - covered by the unit test
   * - DR-29
     - nogoods exclude one assignment while the failure is a count; rounds unbudgeted
     - every permutation of the sum's five-net core fails alike; 120 units for one cell
     - high
     - a detail core returns to the trunk level as a capacity cut at the column and on the
       layer where most of its nets run (at most c - 1 of them there), at most three rounds a
       step; every solve counts in the budget
     - ctest ``trunk_cut`` (a core of three on Metal2 at one column returns as a Metal2 cut
       of two there; ties to Metal1; a core net with no trunk and a core of one refused);
       ``trunk_cut_round`` (the next plan holds the cut); ``make gen-budget``
     - covered by the unit tests
   * - DR-30
     - the pin's own Metal2 as OBS leaves no Via2 access
     - pin 0.20 x 0.71 um with its net's trunk as OBS: OpenROAD finds no Via2 access point
     - high
     - the LEF PIN holds all of a Metal2 pin's net's Metal2 and OBS only other nets'; the
       port's Metal1 goes to OBS; the GDS puts the pin on ``Metal2.pin`` with its label on
       ``Metal2.text``
     - ctest ``lef_metal2_pin``, ``gds_metal2_pin``; signoff ``lef`` on ``bx_ecdl_sum_x1``
       in a trial configuration; signoff ``routed`` on the slice: step 4
     - partly: the unit tests pass and the sum's LEF passes ``lef`` in the trial run; no
       block yet
   * - DR-31
     - pin line ends are outside the trunk level, and the cut cannot tighten them
     - A's pin ends 0.175 um from B's Metal2 trunk on the next track
     - high
     - pin ends take the DR-28 clause at the trunk level; a core returns as a cut on the
       layer where its nets meet
     - ctest ``trunk_line_end``, ``trunk_cut``
     - covered by the unit tests
   * - DR-32
     - stage 4 charges windows that ``tracks`` has not, and not the pins
     - the sum's A pin takes tracks t, t+1 and bars t-1, t+2 where the count credits five
     - medium
     - with the density count of DR-24: a Metal2 pin's two tracks and the tracks its ends bar
       charged at its column; pins without a column assigned by the count to site lines with
       Metal2 left (one node beyond the net's own where it runs there, two where it does not)
     - ctest ``density_pin_column`` (two nets pass beside a pin on tracks 3-4, a third is
       refused; without the pin three pass); ``density_pins_nowhere``
     - covered by the unit tests on the count on the placed cell
   * - DR-33
     - a two-position pin misses ``Mn_d``
     - 0.20 x 0.71 um = 0.142 um2 against 0.144
     - high
     - a pin's ends reach past its tracks by what ``Mn_d`` needs over the track pitch
       (0.15 um: pins 0.72 um long)
     - kit DRC on ``bx_ecdl_sum_x1`` (ten Metal2 pins) in a trial configuration
     - partly: the sum is clean; the carry is not drawn
   * - DR-34
     - the trunk level's stated size is ten times too small
     - 53 columns x 15 nets x 10 layer-tracks = 8,000 literals, not a few hundred
     - low
     - the report gives the level's columns, layer-tracks, signal nets, the literals of the
       full encoding and those the model makes
     - ``test_sum_trunk_model_size`` in ``tests/gen/test_gen_cases.py``
     - partly: the sum has 85 columns (every column, jogged contact places included), 14
       layer-tracks and 15 nets, 17,850 literals in full, past twice the estimate (a listed
       miss); 4,916 (step jumpers) and 7,035 (step tracks) made, within twice the 4,000
   * - case 1
     - a late carry rail lets the next bit enable with no carry-in
     - carry *i*'s CI, CI_N arrive after DI_N from carry *i-1*: the latch decides on offset
     - high
     - each CI, CI_N rail leads its bit's DI_N and EN_N by a stated margin; no buffer on
       them; run-length pairs carry ones and zeros through all eight bits
     - the slice (step 4), ``adder8_runlength`` (step 6)
     - not built (``spec:case:carry_rail_leads_done``)
   * - case 2
     - no setup time from operands to START_N
     - START_N through ``bx_buf_x4`` wins over A_N through ``bx_inv_x1``: bit 0 enables with
       no rail
     - high
     - a minimum time from A, B, CI valid to START_N falling, in the datasheet and SDC, and a
       run at exactly that time at both corners
     - the adder (step 5), its extracted benches (step 6)
     - not built (``spec:case:operand_setup_start``)
   * - case 3
     - the carry's ``legal`` leaves no DI_N arc
     - with START_N low, ``DI_N ^ (CI | CI_N)`` makes every DI_N edge start or end illegal
     - high
     - last term ``START_N | DI_N | CI | CI_N``; DI_N arcs on its falling edge only
     - ``make check-switch`` on ``cells/bx_ecdl_carry_x1/legal.txt``; DI_N arcs: step 3,
       second half
     - partly: the term is adopted and proved at switch level; arcs wait for the carry's
       characterisation (``spec:case:carry_di_n_legal``)
   * - case 4
     - the spare cell's gates cannot be reached by a metal ECO
     - one tie-low net for every input, possibly joined in GatPoly: no metal-only change frees
       an input
     - high
     - each input its own net, tied by its own Metal1 link with a named cut point and access
       point
     - the spare cell: step 5
     - not built (``spec:case:spare_eco_access``)

The four cases of the second review
-----------------------------------

The second review of the plan brought four cases found by reading the plan (architecture §4,
§7, §9) and the specification. Nothing was simulated, by the reviewer or here: each case was
judged by reading the plan as written. All four hold.

Case 1: carry rail against DONE_N
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Holds.* Carry *i* takes CI, CI_N from carry *i-1* and DI_N from carry *i-1*'s DONE_N, which
is a NOR of the same rails inside that cell (architecture §7.1). Only wiring keeps the rail
ahead of DONE_N. If the rail arrives late, carry *i* enables with CI = CI_N = 0: no tree
conducts and the latch decides on offset, the state §4.2 excludes from ``legal``. Nothing in
the plan looks for this: ``legal`` keeps the state out of ``logic`` and the characteriser,
the Verilog models re-evaluate when the late rail arrives, and ``adder8_runlength`` names run
lengths but not the carried value, so it can miss zeros carried on CO_N. The sum cell's EN_N
races the same rails. The plan also puts the adder into signoff with
``bench = "adder8_runlength"`` in place of ``logic``, which S-28 allows only for cells with no
logic; that choice is the lead's to settle with the block (step 5).

Rule for the adder and its bench: on the extracted block, at both corners, each CI and CI_N
rail reaches carry *i* and sum *i* a stated margin before that bit's DI_N or EN_N falls; the
run-length pairs carry both ones and zeros through all eight bits; CI and CI_N nets get no
buffer (``dont_touch``). First shown on the 2-bit slice (step 4), bound in
``adder8_runlength`` (step 6).

Case 2: setup from operands to START_N
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Holds.* §7.1 lets the environment change A, B, CI and lower START_N with no time between.
A_N, B_N and CI_N come through ``bx_inv_x1`` while START_N comes through ``bx_buf_x4``, and
bit 0's DI_N and the sum's EN_N are START_N itself. If START_N wins, bit 0 can enable with
CI = CI_N = 0 (or with A equal to A_N) and latch a wrong value that the late complement may not
overturn. The SDC of §7.2 bounds only maximum delays, and no bench moves operands close to
START_N.

Rule for the adder's protocol: a minimum time from A, B and CI valid to START_N falling, taken
from the slowest operand path against the fastest START_N path at the slow corner, published
with the block (datasheet and SDC, e.g. a data check from each operand to START_N), and a run
of the extracted adder with operands changed exactly that time before START_N at both corners.
Constraint with the adder (step 5), run with the extracted benches (step 6).

Case 3: the carry's legal expression and DI_N arcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Holds.* With START_N low, the term ``DI_N ^ (CI | CI_N)`` of §4.2 ties DI_N to the rails:
DI_N high only while CI = CI_N = 0, DI_N low only after a rail is high. Any DI_N edge with the
rails held still therefore starts or ends in an illegal state, so the DI_N arcs that §4.2 and
§6 list, the arcs that set ripple time, have no legal side state. The real cell passes through
DI_N high with CI high for one NOR delay in every waiting bit. Also, only START_N gates the
presets, so a rising DI_N with START_N low leaves CO where it was, while the stated function
``!START_N & (A & B | !DI_N & CI & (A ^ B))`` says CO falls.

Rule for ``bx_ecdl_carry_x1`` (its ``legal`` expression, read by signoff and the switch-level
checker): the last term becomes ``(START_N | DI_N | CI | CI_N)``, which still excludes the
undecided state (enabled, DI_N low, CI = CI_N = 0) of DR-1 and admits the waiting states;
DI_N arcs are on its falling edge only; a rising DI_N while START_N is low is not an operating
transition and is kept out of ``logic`` (whether ``precharge = "START_N"`` already does this
was not checked). The switch-level checker treats a legal vector whose enable network is off
as precharged, not as a decision. Built with the ECDL cells (step 3).

Case 4: the spare cell for ECO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Holds.* ``bx_spare_x1`` has only Y and Z as signal ports (architecture §4), and its NAND2 and
INV inputs share one internal tie-low net. The router of §5 may join that net in GatPoly, and
the LEF names no input, so no metal-only change can free one gate input from the others or from
the tie. DRC, LVS, the ``spare_ties`` fault and the floating-gate check all pass on such a
cell, yet it is no spare.

Rule for ``bx_spare_x1``: each gate input is its own net, joined to the tie-low by its own
Metal1 link, never through GatPoly; the cell's notes name the cut point of each link and a
Metal1 or Metal2 access point on each input. How the LEF shows those points to an ECO router
is settled with the cell (signoff's ``lef`` wants all metal under a PIN or OBS). Built with the
remaining cells (step 5).
