Second review of the plan
=========================

The second review of the plan brought four cases found by reading the plan (architecture §4, §7, §9) and the
specification. Nothing was simulated, by the reviewer or here: each case below was judged by
reading the plan as written. All four hold. None of the parts they guard is built yet, so each
rule goes into that part's description and the case stands in ``signoff/pending`` under the
key given, until the part is built and the case is shown by the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 10 34

   * - case
     - what fails
     - part it guards
     - step
     - pending key
   * - 1
     - a late carry rail lets the next bit enable with no carry-in
     - adder block, ``adder8_runlength``
     - 4, 6
     - ``spec:case:carry_rail_leads_done``
   * - 2
     - no setup time from operands to START_N
     - adder protocol (architecture §7.1)
     - 5, 6
     - ``spec:case:operand_setup_start``
   * - 3
     - the carry's ``legal`` leaves no DI_N arc
     - ``bx_ecdl_carry_x1``
     - 3
     - ``spec:case:carry_di_n_legal``
   * - 4
     - the spare cell's gates cannot be reached by a metal ECO
     - ``bx_spare_x1``
     - 5
     - ``spec:case:spare_eco_access``

Case 1: carry rail against DONE_N
---------------------------------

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
--------------------------------------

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
--------------------------------------------------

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
------------------------------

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
