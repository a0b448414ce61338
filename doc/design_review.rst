Design review table
===================

Every finding of *Design review of the plan* (DR-1 to DR-14, three reviewers), of its review of
the generator change (DR-15 to DR-19, one reviewer) and the four cases of the second review of
the plan, in one table. "Failing case" is the reviewers' case, shortened; "fix" is what the plan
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
     - the slowest side state found at one point, only it swept; 10 ps step
     - runs and CPU seconds per cell in the characteriser's report: step 3
     - not built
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
     - router of architecture §5 stage 5: Metal1 nodes at diffusion and gate columns and site
       lines, same-track clauses between nets (0.34 um, Via1 reach 0.105 and 0.145 um); the y
       pitch proved per rule by ``grid_rules()``
     - ctest ``grid`` (a pitch just below width plus spacing fails naming ``M1_b`` or
       ``Mn_b``, one at it passes); ``test_sum_routing_model_size`` in
       ``tests/gen/test_gen_cases.py``
     - partly: the sum's step without in-cell Metal2 is refuted by its crossing pairs; its
       first model built (two Metal2 lines) holds 28,472 variables and 109,340 constraints,
       past both bounds, a listed miss (``spec:gen:sum_model_size``); the ECDL cells do not
       route (``spec:gen:ecdl_route``)
   * - DR-16
     - Metal2 line ends and minimum area missing
     - two nets on one Metal2 line at adjacent tracks leave 0.13 um against ``Mn_b`` 0.21; a
       one-track jumper is below ``Mn_d``; ``M2.c1`` not in the rules JSON
     - high
     - Metal2 on site lines, two nets on a line two tracks apart, a piece at least two tracks,
       Via1 at each end, endcap from ``M2.c1`` read from the kit's DRC deck; ``M1_d`` and
       ``Mn_d`` checked on every drawn piece
     - ctest ``rules`` (a deck without ``M2.c1`` fails), ctest ``grid`` (0.145 um endcap);
       signoff ``drc`` on ``bx_c2_x1``, which uses two in-cell Metal2 lines; kit DRC on the
       ECDL cells: with their routing
     - partly: ``bx_c2_x1`` passes ``drc`` (run of issue 10, 2026-12-21); the ECDL cells do
       not route
   * - DR-17
     - the gap bound and the Metal2 steps disagree
     - steps 0 and 2 are refuted by counting (5 > 2, 5 > 4), yet CP-SAT must prove them
     - medium
     - steps none, two lines, all lines, each with its gap count; a refuted step is skipped
       with status ``REFUTED_BY_COUNT``; the count is a cut in the router
     - ctest ``route_cells`` (``gap_count`` on a hand-built two-net cell: none and one line
       refuted, two lines not; a refuted step is not solved; the C-element's step none refuted
       by its crossing pairs, the inverter's and the tie's routed with none), ctest
       ``crossings`` (pairs of nets whose Metal1 must cross: a strip inside an arc and one
       outside it on either side, one only inside; a strip on each side of a parting and its
       mirror, both on one side; the least cover of the pairs by hand on five graphs, garbled
       pairs refused; two Metal2 lines hold four nets, one net past refuted, at the room not);
       the generator report names each solve's step, demand, lanes, lines, crossing pairs,
       the nets that must take Metal2 and the room for them
     - partly: the unit tests pass; step none is refuted by count on the C-element (one
       pair), the sum (11) and the carry (13), and the carry's step two (five nets must take
       Metal2, two lines hold four); neither ECDL cell has a routed step
   * - DR-18
     - widening adds no lane
     - the 20-site optimum keeps the 19-site order plus an empty site; 15 route solves on the
       same two lanes
     - medium
     - placement's gap bound (lanes plus the step's Metal2 lines against the nets joining the
       rows), symmetry breaking, the diffusion-break bound; a failed core returns as a lane
       cut
     - ctest ``place_gap`` (demand one past the lanes refused, a lane to spare accepted, a
       refused placement's successor adds a lane at the cut), ``place_stub`` (the cut bound
       with a boxed strip's stub: a track to spare accepted, one past refused, the Metal2
       escape at its reach and 5 nm beyond), ``place_symmetry``
     - covered by the unit tests; the carry's fourth placement with three cuts is not proved
       within 20 deterministic seconds, and no placement of either ECDL cell routes (*bx336
       runs*, generator cases)
   * - DR-19
     - the generator budget does not hold
     - the carry's placement not OPTIMAL at its 20-unit limit; three generator builds in CI;
       38 min worst case for one cell against 5 min for all 12
     - medium
     - ``GEN_BUDGET_DTIME`` and ``tools/gen_budget.py``: cells and fault rebuilds in
       deterministic units; ``GEN_PREBUILT=1`` for netlist-only faults
     - ``make gen-budget`` (part of ``make test``), ``tests/gen/test_gen_budget.py``;
       ``taskset -c 0,1 make cells`` from clean
     - partly: 3.06 of 150 deterministic seconds for the four cells and the fault rebuild
       (``make gen-budget`` in the CI run of commit cfd95eb; 3.82 before step none was refuted
       by count);
       ``make cells`` 82.4 s on two cores for four cells, about 60 s of it the generator's
       build; the six central cells in 60 s not met (``spec:gen:six_cells_60s``)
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
