# Review table

One row for each finding of *Design review of the plan* (DR-1 to DR-14) and of its review of the generator change (DR-15 to DR-19): the test or run
that covers it now, or the build-order step (architecture §12) that brings it. A row names
only what exists in this repository; what has not run is said. The second review of the plan
is entered in `doc/design_review.rst`; its open cases stand in `signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| DR-1 | ECDL `legal` let a cell enable with no carry-in | one `legal.txt` per ECDL cell, read by `tools/switch_level.py` (`make check-switch`, part of `make test`) and compared with signoff's `legal` by `tests/tools/test_switch_level.py` once the cell is configured; signoff `logic` on both ECDL cells | partly: the switch-level check proves both schematics over every legal vector (carry 44 of 256, sum 20 of 128, none failing); without the last term exactly the DR-1 vectors fail; signoff `logic` waits for the layouts (step 3) |
| DR-2 | C-element as a `latch` group cannot pass | `bx_c2_x1` modelled by a `statetable` (L L -> L, H H -> H, otherwise hold) with an internal pin IQ, arcs A->Q and B->Q with `when` on the other input; `signoff run --only liberty,arcs,logic` on a trial configuration holding `bx_c2_x1` alone, then the whole `signoff run` | covered: liberty, logic and arcs pass on the C-element (whole run of 2026-12-20 15:47 UTC: liberty 46/46, logic 18/18, arcs 48/48 items over four cells); OpenSTA 3.1 and Yosys read the statetable with no warning; no `tool:` row needed |
| DR-3 | 0.30 um rail leaves no Via1 on tracks 1 and 7 | template check unit test in `gen/tests/` (ctest, `make test`): a rail just past the Via1-pad limit (`V1_a`, `V1_c`, `M1_b`) fails, one just inside passes; the template uses 0.26 um | covered (unit test); block DRC of the rails: step 4 |
| DR-4 | carry wait state declared three-state breaks `arcs` | signoff `arcs` on the carry; `float_hold` bench at both corners | not built yet: step 3 |
| DR-5 | the routed block would not hold every row cell | signoff `routed`; own count of each row cell in the final database; long-net flow test | not built yet: step 5 (the slice, step 4, holds the central cells only) |
| DR-6 | solver limits on the widest cell | carry and sum netlists as generator cases in `tests/cases/gen/`, run by `tests/gen/test_gen_cases.py` through `tools/gen_cases.py`; width the only objective (with a diffusion-trail bound), routing a satisfaction model; figures in *bx336 runs*, generator cases | covered as a test; the two cells place OPTIMAL (sum 20 sites, carry 23) but do not route, and the planned cases do not place: listed misses, rows `spec:gen:*` in `signoff/pending` |
| DR-7 | three planted faults not catchable as planned | `spacing_deleted`: a `[[fault]]` that drops `Cnt_f` from the gate-to-diffusion-edge distance (architecture §10), a spacing no routing choice can undo; the tie rebuilt, must fail `drc`; `tree_cut`: node nm of the carry's tree, shown once to resolve wrongly (A = 1, B = 0, CI = 1 settles at CO = 0 at tt and ss, `tests/cases/ecdl/tree_cut_tran.sp`), with a `command` entry on the switch-level check | partly: `spacing_deleted` and `tree_cut_switch_level` run in every `signoff run`; `tests/gen/test_spacing_deleted.py` builds the patched generator and shows the tie narrow (4 to 3 sites); `tree_cut`'s `logic` entry and `start_swap` wait for the carry in sign-off; `spare_ties` step 5 |
| DR-8 | signoff's DRC time eats the budget | timed `signoff run signoff/bx336.toml` under `taskset -c 0,1`; faults rebuild one cell each (a fresh generator build of about a minute each) | run: 206 s on two cores for three cells and two faults (*bx336 runs*, sign-off time) |
| DR-9 | the adder as a signoff cell would run `logic` on ~550 transistors | signoff run time of the block cell with `bench = "adder8_runlength"` | not built yet: step 6 (the adder itself: step 5); see the second review of the plan, case 1, on S-28 |
| DR-10 | characterisation run count | slowest side state found at one grid point, only it swept; runs and CPU seconds per cell in the characteriser's report | not built yet: step 3 (the carry's 48 side states) |
| DR-11 | `ecdl_margin` cannot show the offset budget | flip offset found by a search in the deck; `statistic = "3sigma"` signoff `spec` row | not built yet: step 3 |
| DR-12 | the 2-bit slice fails DRC without fill | rows closed with `bx_tap` or placed abutted; signoff `routed` on the slice | not built yet: step 4 |
| DR-13 | views written into committed folders make `[[rebuilt]]` vacuous | generated views go to `build/` only; `make views` copies them; `[[rebuilt]]` items compare the committed LEF, Liberty, Verilog and CDL with the built ones in every `signoff run` | covered; the demonstration on a hand-edited committed copy has not been run |
| DR-14 | `adder8_runlength` judged nothing | binding rows: result right = 1 at both corners, completion times bounded; signoff `spec` on the block | not built yet: step 6 |
| DR-15 | the Metal1 pitch in x carries no rule | router of architecture §5 stage 5 (`gen/src/route.cpp`): Metal1 nodes at diffusion and gate columns and at site lines, same-track clauses between nets (0.34 um wire pitch, Via1 reach 0.105/0.145 um); `grid_rules()` proves the y pitch per rule; ctest `grid` (a track pitch just below width plus spacing fails naming `M1_b`/`Mn_b`, one at it passes); `tests/gen/test_gen_cases.py::test_sum_routing_model_size` prints the sum's model | partly: the grid test passes; the sum's first routing model holds 15,871 variables (inside 15,000-25,000) and 59,576 constraints (past 50,000): a listed miss, `spec:gen:sum_model_size` |
| DR-16 | Metal2 line ends and minimum area missing | Metal2 on site lines with line-end separation (`Mn_b`, two tracks), a two-track minimum piece, Via1 at each end, endcap from `M2.c1` read from the kit's DRC deck (`sg13g2_maximal.drc`); `M1_d` and `Mn_d` checked on every drawn piece after the solve; ctest `rules` (a deck without `M2.c1` fails), ctest `grid` (0.145 um endcap) | partly: `bx_c2_x1` uses two in-cell Metal2 lines and passes signoff `drc` (whole run of this issue); kit DRC on the ECDL cells waits for their routing (`spec:gen:ecdl_route`) |
| DR-17 | the gap bound and the Metal2 steps disagree | steps none, two lines, all lines (`route_steps()`), each with its gap count; a refuted step is skipped with status `REFUTED_BY_COUNT`; the count goes into the model as a cut; ctest `route_cells` (`gap_count` on a hand-built two-net cell: none and one line refuted, two lines not; a refuted step is not solved) | partly: the unit test passes and every solve's step, demand, lanes and lines are in the report; no ECDL cell routes yet, so the sum's report has no routed step (`spec:gen:ecdl_route`) |
| DR-18 | widening adds no lane | placement's gap bound (lanes plus the step's Metal2 lines against the nets joining the rows), symmetry breaking, the diffusion-break lower bound; a failed core returns as a lane cut over its site lines; ctest `place_gap` (demand one past the lanes refused, one lane to spare accepted, a refused placement's successor adds a lane at the cut), `place_symmetry` | covered by the unit tests; the carry's placement ends OPTIMAL (23 sites, 1.9 deterministic s of 20), but its fourth placement with three cuts does not prove within 20 (`spec:gen:ecdl_route`) |
| DR-19 | the generator budget does not hold | `GEN_BUDGET_DTIME` in the `Makefile` and `tools/gen_budget.py` (`make gen-budget`, part of `make test`): the cells' and each fault rebuild's deterministic time against the budget; `GEN_PREBUILT=1` for netlist-only faults; `tests/gen/test_gen_budget.py` | partly: the four drawn cells and the fault rebuilds take 8.45 of 150 deterministic s (`make test` of this issue); the six central cells in 60 s on two cores is not met (`spec:gen:six_cells_60s`) |
