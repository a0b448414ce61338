# Review table

One row for each finding of *Design review of the plan* (DR-1 to DR-14): the test or run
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
| DR-6 | solver limits on the widest cell | carry and sum netlists as generator cases in `tests/cases/gen/`, run by `tests/gen/test_gen_cases.py` through `tools/gen_cases.py`; width the only objective (with a diffusion-trail bound), routing a satisfaction model; figures in *bx336 runs*, generator cases | covered as a test; both cases are listed misses (carry placement not proved, sum routing model too large), rows in `signoff/pending` |
| DR-7 | three planted faults not catchable as planned | `spacing_deleted`: a `[[fault]]` on a placement spacing the width objective presses (Gat_b, read by placement and router from one derivation), the tie rebuilt, must fail `drc`; `tree_cut`: node nm of the carry's tree, shown once to resolve wrongly (A = 1, B = 0, CI = 1 settles at CO = 0 at tt and ss, `tests/cases/ecdl/tree_cut_tran.sp`), with a `command` entry on the switch-level check | partly: `spacing_deleted` and `tree_cut_switch_level` run in every `signoff run`; `tests/gen/test_spacing_deleted.py` builds the patched generator and shows the tie narrow (4 to 3 sites); `tree_cut`'s `logic` entry and `start_swap` wait for the carry in sign-off; `spare_ties` step 5 |
| DR-8 | signoff's DRC time eats the budget | timed `signoff run signoff/bx336.toml` under `taskset -c 0,1`; faults rebuild one cell each (a fresh generator build of about a minute each) | run: 206 s on two cores for three cells and two faults (*bx336 runs*, sign-off time) |
| DR-9 | the adder as a signoff cell would run `logic` on ~550 transistors | signoff run time of the block cell with `bench = "adder8_runlength"` | not built yet: step 6 (the adder itself: step 5); see the second review of the plan, case 1, on S-28 |
| DR-10 | characterisation run count | slowest side state found at one grid point, only it swept; runs and CPU seconds per cell in the characteriser's report | not built yet: step 3 (the carry's 48 side states) |
| DR-11 | `ecdl_margin` cannot show the offset budget | flip offset found by a search in the deck; `statistic = "3sigma"` signoff `spec` row | not built yet: step 3 |
| DR-12 | the 2-bit slice fails DRC without fill | rows closed with `bx_tap` or placed abutted; signoff `routed` on the slice | not built yet: step 4 |
| DR-13 | views written into committed folders make `[[rebuilt]]` vacuous | generated views go to `build/` only; `make views` copies them; `[[rebuilt]]` items compare the committed LEF, Liberty, Verilog and CDL with the built ones in every `signoff run` | covered; the demonstration on a hand-edited committed copy has not been run |
| DR-14 | `adder8_runlength` judged nothing | binding rows: result right = 1 at both corners, completion times bounded; signoff `spec` on the block | not built yet: step 6 |
