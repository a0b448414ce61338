# bx336 runs

Figures measured on this project's machine (8 cores, 24 GiB; Debian 13; ngspice-45, KLayout
0.30.8, OR-Tools CP-SAT under /opt/or-tools, signoff 1.6c). Each row names its run.

## Sign-off time (design review DR-8)

| run | what | wall | CPU (user) | verdict |
|---|---|---|---|---|
| `taskset -c 0,1 signoff run signoff/bx336.toml`, 2026-12-20 15:25 UTC | three cells (bx_inv_x1, bx_tie_x1, bx_tap), abutment, two faults | 206 s | 374 s | SIGNOFF OPEN (routed: no block yet) |
| `signoff run signoff/bx336.toml`, 8 cores, 2026-12-20 14:30 UTC | the same | 133 s | 302 s | SIGNOFF OPEN |

Largest items of the two-core run: `faults` 168 s (each fault builds the generator afresh in
its copy, then rebuilds one cell and runs the kit's DRC), `drc` 37 s, `abutment` 29 s.

## CI time

| run | debian | tools | venv | make | test | total |
|---|---|---|---|---|---|---|
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit a46d3a8, 8 cores, 2026-12-20 15:27-15:41 UTC | 0 s | 2 s | 11 s | 49 s | 760 s | 822 s |
| the same on a clean clone of commit 76e2b89, 8 cores shared with a three-core generator job, 2026-12-21 02:17-02:35 UTC | 0 s | 3 s | 33 s | 95 s | 974 s | 1105 s |
| the same on a clean clone of commit 8897a38, 8 cores, 2026-12-21 03:27-03:41 UTC | 0 s | 2 s | 34 s | 68 s | 756 s | 860 s |
| `env -i PATH=$PATH HOME=$(mktemp -d) PDK_ROOT=$PDK_ROOT PDK=$PDK bash .ci/run` (the machine's PDK names another kit; the Makefile sets its own) on a clean clone of commit 0e9d74e, 8 cores, with up to three one-core generator jobs beside it for its last 10 minutes, 2026-12-21 07:04-07:20 UTC | 1 s | 2 s | 40 s | 91 s | 829 s | 963 s |
| the same on a clean clone of commit 652d15a, 8 cores, one one-core generator job beside it, 2026-12-21 21:00-21:09 UTC | 0 s | 1 s | 14 s | 25 s | 474 s | 514 s |
| the same on a clean clone of commit ac71444 (the density count), 8 cores, 2026-12-21 21:27-21:36 UTC | 0 s | 1 s | 14 s | 25 s | 475 s | 515 s |
| the same on a clean clone of commit 65c5b38 (characteriser step 1 ps), 8 cores, 2026-12-22 04:00-04:11 UTC | 0 s | 1 s | 17 s | 60 s | 547 s | 625 s |

Of the 760 s of `make test` at a46d3a8: pytest 605 s (of which the DR-6 generator cases take
about 560 s), ctest 6 s, `signoff run` about 150 s. At 76e2b89: ctest 152 s (most of it the
placement of both ECDL cells in `place_cases`), pytest 550 s, and the `faults` check of
`signoff run` 243 s. At ac71444: ctest 36 of 36, pytest 250 passed in 302 s, `signoff run`
SIGNOFF OPEN (12 passed, `faults` 3 of 3 in 86 s; open: routed). At 65c5b38, with every deck of
the characteriser at a 1 ps step: ctest 36 of 36, pytest 253 passed in 358 s, `signoff run`
SIGNOFF OPEN (12 passed, `arcs` 54 of 54, `faults` 3 of 3 in 90 s; open: routed). `.ci/run` was
not run on a two-core machine.

## Area against the kit

From *bx336 area* (written by `make datasheets`, make run of 2026-12-21 20:49 UTC):

| cell | bx336 (um2) | kit equivalent (um2) | ratio |
|---|---|---|---|
| bx_inv_x1 | 4.8384 (1.44 x 3.36) | sg13g2_inv_1: 5.4432 (1.44 x 3.78) | 0.889 |
| bx_tie_x1 | 6.4512 (1.92 x 3.36) | sg13g2_tiehi + sg13g2_tielo: 14.5152 | 0.444 |
| bx_tap | 3.2256 (0.96 x 3.36) | none: kit cells tie their wells in the rails | — |
| bx_c2_x1 | 12.9024 (3.84 x 3.36; 14.5152 at 4.32 before its series nodes lost their contacts) | sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1: 23.5872 | 0.547 |

## Generator cases (design review DR-6)

`python3 tools/gen_cases.py --kit ihp-sg13g2 --place-only --jobs 2` on the four cases,
2026-12-21 06:59 UTC, and `--route-dtime 1 --jobs 2` on the two cells, 07:01 UTC, with the bxgen
of issue 10's cut bound with stubs (sha256 43708dae384a); default seed 1, one worker a solve.
The placements are the same in both runs.

| case | transistors | stage | status | variables | constraints | deterministic time | wall |
|---|---|---|---|---|---|---|---|
| bx_ecdl_sum_x1 | 21 | place | OPTIMAL, 20 sites | 3723 | 14794 | 13.73 | 104 s |
| bx_ecdl_sum_x1 | 21 | route, step none (limit 1) | UNKNOWN | 16239 | 59791 | 1.01 | — |
| bx_ecdl_carry_x1 | 28 | place | OPTIMAL, 23 sites | 4531 | 21466 | 1.87 | 17 s |
| bx_ecdl_carry_x1 | 28 | route, step none (limit 1) | UNKNOWN | 19670 | 75406 | 1.01 | — |
| ecdl_sum (planned) | — | place (limit 20) | FEASIBLE, not proved | 3723 | 14414 | 20.10 | 119 s |
| ecdl_carry (planned) | — | place | INFEASIBLE, proved from 1 to 44 sites | 6159 | 29384 | 0.92 | 7 s |

The sum's routing model (first placement, no in-cell Metal2) holds 16,239 variables, inside
the 15,000 to 25,000 of design review DR-15, and 59,791 constraints, past its 50,000. The
margin on the placement limit of 20 deterministic seconds: the sum uses 13.73 (margin 6.27),
the carry 1.87 (margin 18.13). The sum's placement puts its PMOS row over the right half and
the differential tree under an empty PMOS row; before the stubs were counted it placed in 20
sites in 15.50 deterministic seconds (3120 variables, 9038 constraints, run of 00:40 UTC).

Routing of these two placements, a scratch build of the same sources that routes a given
placement with CP-SAT's interleaved search (8 subsolvers on one thread) and a limit of 150
deterministic seconds a solve, 2026-12-21 05:50 to 06:50 UTC:

| cell | step | status | deterministic time |
|---|---|---|---|
| bx_ecdl_sum_x1 | all | INFEASIBLE | 28.7 |
| bx_ecdl_sum_x1 | all, one family of clauses left out (each of six in turn) | INFEASIBLE | 25.2 to 29.2 |
| bx_ecdl_sum_x1 | all, every family left out | UNKNOWN | 305 (limit 300) |
| bx_ecdl_carry_x1 | none, two, all | INFEASIBLE | 24.8, 30.3, 31.0 |
| bx_ecdl_carry_x1 | all, every family left out | UNKNOWN | 303 (limit 300) |

The six families: same-track spacing between nets, Via1 landings, `M1_d`, access points,
GatPoly pad clashes, the gap cut. Nets of the sum routed alone as a set (the others' trees
not asked for), step all, deterministic seconds:

| nets | status | deterministic time |
|---|---|---|
| S, S_N, n01, n10, na, nan, CI, CI_N, B, B_N | INFEASIBLE | 31.9 |
| S, S_N, n01, n10, na, nan | OPTIMAL | 140.1 |
| S, S_N, n01, n10, CI, CI_N, B, B_N | OPTIMAL | 83.0 |
| S, S_N, na, nan, CI, CI_N, B, B_N | OPTIMAL | 68.2 |
| n01, n10, na, nan, CI, CI_N, B, B_N | INFEASIBLE | 33.4 |
| n01, n10, na, nan, B, B_N | INFEASIBLE | 33.7 |
| n01, na, nan, B, B_N | INFEASIBLE | 34.3 |
| each four of n01, na, nan, B, B_N | OPTIMAL | 34.0 to 112.6 |
| S, S_N, n01, n10 | OPTIMAL | 33.7 |

In the smallest failing set, nan's strips at 0.29 and 2.33 um enclose n01's and na's strips, a
B gate and a B_N gate, all of whose nets leave the arc; the column of A's gate at 1.56 um then
holds A's contact and five passing nets on its six free tracks, and no track is left for the
Metal2 landings that the crossings out of the arc need. The placement's cut bound counts 5 of
5 there and passes. On the sum's 20-site placement of a
first version of the bound (stubs of the gate's own row only), {S, S_N, n01, n10} was the
smallest failing set (every three of them route): the column x = 4.33 um holds an S strip in
both rows, each boxed by other nets' strips, so S takes two of the five free tracks there.

Routing at the default limits (20 deterministic seconds a solve), the probe build of this
issue's bxgen with the placement count raised to 60 and the widening to 12 sites, 2026-12-20:

| cell | placements | every step | core (nets that fail together) | end |
|---|---|---|---|---|
| bx_ecdl_sum_x1 | 3 of 20 sites (each with the last core's cut) | INFEASIBLE, 7.7 to 9.4 deterministic s a step | DONE_N EN_N S S_N vp | run stopped by the machine's restart |
| bx_ecdl_carry_x1 | 3 of 23 sites | INFEASIBLE, up to 9.7 a step | B CO CO_N e1 na vp | 4th placement FEASIBLE, not proved in 20: bxgen fails, 578 s wall |

The same with the router of commit 3744c30 (strip endcaps across or along the track, Via1 M1_d
by piece area), a build of its sources in a scratch folder, 2026-12-21 before 02:10 UTC:

| cell | placements | every step | end |
|---|---|---|---|
| bx_ecdl_sum_x1 | 3 of 20 sites | INFEASIBLE | 4th placement FEASIBLE, not proved in 20: bxgen fails, 769 s wall |
| bx_ecdl_sum_x1, at least 24 sites (a debug hook) | 3 of 24 sites | INFEASIBLE | 473 s wall, 89.5 deterministic s |
| bx_ecdl_carry_x1 | 3 of 23 sites | INFEASIBLE | 4th placement FEASIBLE, not proved in 20: bxgen fails, 621 s wall |

Neither ECDL cell routes: rows `spec:gen:ecdl_route` and `spec:cell:*` in `signoff/pending`.

## Pairs of nets that must cross (issue 10, 2026-12-21)

`crossing_pairs` counts, from a placement's strips, the pairs of nets whose Metal1 must cross:
a strip inside the arc of another net's Metal1 over its row with a strip outside it, or strips
on both sides of a net that joins the rows. In each pair one net takes Metal2, so the least
cover of the pairs (`least_cover`) is the fewest nets that do; a site line of the template holds
Metal2 of two nets (`pieces_per_line`: a piece spans three tracks, nets keep a track between),
so the step of two lines holds four. A step whose cover exceeds its room is skipped with the
count as its proof; without in-cell Metal2 one pair is enough. Runs of `bxgen` at the default
limits on the working tree, 2026-12-21 from 11:22 UTC (step two of the carry's 1st, 2nd and
4th placements was still solved in the first runs, INFEASIBLE in 10.7, 10.6 and 10.8
deterministic s, and is refuted by the cover in the second runs, from 11:49 UTC):

| cell | placement | crossing pairs | nets that must take Metal2 | step none | step two (room 4) | step all |
|---|---|---|---|---|---|---|
| bx_c2_x1 | 9 sites | 1 | 1 | refuted (was INFEASIBLE in 0.76 deterministic s) | OPTIMAL, 2.47 | - |
| bx_inv_x1, bx_tie_x1 | 3, 4 sites | 0 | 0 | OPTIMAL | - | - |
| bx_ecdl_sum_x1, 1st | 20 sites, 13.73 deterministic s | 11 | 4 | refuted | INFEASIBLE, 10.60 | INFEASIBLE, 10.39; core DONE_N EN_N S S_N vp |
| bx_ecdl_sum_x1, 2nd | 20 sites, 2.16 | 10 | 4 | refuted | INFEASIBLE, 11.21 | INFEASIBLE, 11.79; core CI CI_N S S_N n01 n10 vp |
| bx_ecdl_sum_x1, 3rd | FEASIBLE, not proved in 20: bxgen fails, 768 s wall | | | | | |
| bx_ecdl_carry_x1, 1st | 23 sites, 1.87 | 13 | 5 | refuted | refuted | INFEASIBLE, 10.91; core CO CO_N e1 nan |
| bx_ecdl_carry_x1, 2nd | 23 sites, 1.67 | 16 | 6 | refuted | refuted | INFEASIBLE, 10.55; core CO CO_N e1 na |
| bx_ecdl_carry_x1, 3rd | 23 sites, 1.36 | 12 | 4 | refuted | INFEASIBLE, 11.46 | INFEASIBLE, 10.77; core B B_N CO_N e1 na nm vp |
| bx_ecdl_carry_x1, 4th | 25 sites, 16.92 | 14 | 5 | refuted | refuted | INFEASIBLE, 10.81; core CO CO_N e1 nan |
| bx_ecdl_carry_x1, 5th | FEASIBLE, not proved in 20: bxgen fails, 941 s wall (first run) | | | | | |

With step none refuted, every route step of these placements ends in a proof within the default
limit, and the loop goes on to the next placement with the core's cut; it now stops where a
placement with its cuts is not proved OPTIMAL in 20 deterministic s.

The GDS and LEF of bx_c2_x1, bx_inv_x1 and bx_tie_x1 are byte-equal to those drawn before the
count. Before it, the ECDL cells' step none took 22 to 25 deterministic s to prove INFEASIBLE on
each placement (scratch runs with the limit raised).

Scratch builds of the same day (debug hooks, not committed; 8 interleaved subsolvers, limits 60
to 150 deterministic s) found no placement of either cell that routes: the sum at 20, 22, 23,
24 and 26 sites and the carry at 23, 25, 27 and 28 sites, with and without P/N gate alignment,
with one or two tracks of slack in the cut bound, and with the placement bounded to 4 (sum, 23
sites) or 6 (sum, 20 sites) crossing pairs, are all INFEASIBLE at their last step in 18 to 32
deterministic s. The nets that fail together are in `signoff/pending`, row `spec:gen:ecdl_route`.

## Cells drawn by the generator of issue 10

`taskset -c 0,1 make cells` from clean on an archive of commit 3744c30, 2026-12-21 01:56 UTC:
104.3 s wall, 168.8 s user. The generator's CMake build takes about 90 s of it and the four cells
about 14 s (reports `build/gen/<cell>.json` of that run):

| cell | sites | width um | in-cell Metal2 lines (step) | solves | deterministic time | wall (one core) |
|---|---|---|---|---|---|---|
| bx_inv_x1 | 3 | 1.44 | 0 (none) | place, route none OPTIMAL | 0.04 | 0.3 s |
| bx_tie_x1 | 4 | 1.92 | 0 (none) | place, route none OPTIMAL | 0.28 | 1.7 s |
| bx_tap | 2 | 0.96 | 0 (primitive) | none | 0 | 0.0 s |
| bx_c2_x1 | 9 | 4.32 | 2 (two) | place; route none INFEASIBLE, two OPTIMAL | 3.23 | 12.2 s |

With the CP-SAT header kept out of the generator's shared headers and `make cells` building
only `bxgen` (not its unit tests), the same `taskset -c 0,1 make cells` from clean on the working
tree of 2026-12-21 03:25 UTC takes 82.4 s wall, 128.7 s user, with the cells drawing the same
bytes. `route.cpp` alone takes about 32 s to compile, `rules.cpp` (nlohmann-json) about 14 s.

The C-element's routing model that routed holds 6,219 variables and 21,291 constraints. It is
one site narrower than with the first router (10 sites, 16.128 um2, now 14.515 um2), and the
inverter and the tie keep their widths. The six central cells in 60 s on two cores is not met.
The ECDL cells do not route, and the generator's build alone takes about 60 s on two cores
(`spec:gen:six_cells_60s`).

The generator budget (`make gen-budget` in `make test` of the working tree at commit 3744c30,
2026-12-21 02:05 UTC): the four cells 3.55 deterministic s, the `spacing_deleted` rebuild 0.28
(counted at the clean tie's figure, the patched solve is not re-run), total 3.82 of 150. In the CI
run of commit cfd95eb (2026-12-21 11:32 UTC, a clean clone), where the C-element's step none is
refuted by count, the total is 3.06 of 150, bx_c2_x1 2.47 of it.

## Two-level router (issues 17 and 18, 2026-12-21)

Routing is now two CP-SAT levels (architecture §5 stage 5): the trunk level chooses for each net
a lower and an upper trunk, its verticals, its contact places and its pin; the detail level draws
each net within its trunks widened by a site along the track. Steps are none, jumpers and tracks.
Series inner nodes have no contact (the series-node change), which makes `bx_c2_x1` one site
narrower.

The four library cells, `make views` on commit b5781f8 (reports `build/gen/<cell>.json`, bxgen
defaults: placement 20, routing 40 deterministic units a solve):

| cell | sites | step | trunk level (variables, constraints, units) | detail (variables, constraints, units) | in-cell Metal2 | site lines it blocks |
|---|---|---|---|---|---|---|
| bx_inv_x1 | 3 | none | OPTIMAL 460, 1,748, 0.009 | OPTIMAL 254, 696, 0.010 | 0 | 0 |
| bx_tie_x1 | 4 | none | OPTIMAL 1,077, 4,724, 0.067 | OPTIMAL 467, 1,582, 0.014 | 0 | 0 |
| bx_c2_x1 | 8 (was 9) | jumpers (none refuted by its one crossing pair) | OPTIMAL 2,710, 10,128, 0.119 | OPTIMAL 1,427, 3,824, 0.065 | 9.15 um | 5 |
| bx_tap | 2 | primitive | — | — | 0 | 0 |

The ECDL cells, `tools/gen_cases.py --kit ihp-sg13g2 --json --jobs 4` at bxgen's defaults,
2026-12-21 20:46 UTC (commit b5781f8):

| cell | placement | step none | trunks, jumpers | trunks, tracks | detail, tracks | total |
|---|---|---|---|---|---|---|
| bx_ecdl_sum_x1 | 20 sites, OPTIMAL, 14.79 units | refuted (10 crossing pairs) | INFEASIBLE, 6.74 (28,276 variables, 131,743 constraints) | OPTIMAL, 30.68 (36,251, 224,654; 7,953 of 19,740 node literals; Metal2 27.49 um) | OPTIMAL, 2.94 (12,027, 40,223) | 55.16 units |
| bx_ecdl_carry_x1, 1st | 22 sites, 13.16 | refuted | INFEASIBLE, 0.23 | INFEASIBLE, 0.33; core CO CO_N B A START_N at x 5.375 um (7.18) | — | |
| bx_ecdl_carry_x1, 2nd | 22 sites, 3.29 | refuted | INFEASIBLE, 5.04 | UNKNOWN at the 40-unit limit (38,719, 241,619): the cell fails | — | 69.37 units |

The sum's trunk level at step tracks first ended UNKNOWN at the former 20-unit routing limit on
this placement; a run with `--route-dtime 100` found it OPTIMAL in 30.68 units, so the routing
limit is now 40. Before the series-node change the sum placed differently (20 sites) and routed
at step tracks in 15.83 units of routing (a run of about 19:40 UTC, `--placement` from that placement).

The sum in a trial sign-off configuration (the library's `[library]` with `bx_ecdl_sum_x1`
added, written outside the repository), `signoff run TRIAL --only drc,lvs,abutment` and
`--only lef`, on the layout of the `--route-dtime 100` run above (same solves as the default
run), 2026-12-21 about 20:50 UTC: drc 5 of 5, lvs 10 of 10, abutment 1 of 1, lef 15 of 15, all
passed. The first trial runs found what the router then learnt: merged Via1 cuts (V1.a, M2.c1)
before the cut pitch clause, Metal2 endcap corners before `add_metal2_spacing`, and a pSD sliver
over a tap in the mirrored row before the tap's band of pSD (abutment pSD.a).

## Density count (issue 17, 2026-12-21)

Stage 4's density count runs on each placed cell before the trunk level, once a step (design
review DR-24, DR-26, DR-32). At every column of the trunk level it matches the nets across the
column, and the nets of the gates standing there, to the nodes each may use in the step: Metal1
tracks 1 to 7 that no other net's strip holds within a wire pitch (a supply's track is no net's),
a strip's `M1_d` rise where its own tracks are closed on both sides, and in step `tracks` Metal2
tracks 2 to 6 less what jumpers, pins and windows already placed take. In step `tracks` every
port's pin must also find a site line with Metal2 left for it. A step it refutes is skipped, as
the gap count's are, and its tightest column returns to the placement as a lane cut.

bxgen at the default limits on the working tree of the density-count change (the same solves as
its commit), 2026-12-21 about 21:10-21:20 UTC, reports written outside the repository:

| cell | placement | step jumpers | step tracks: count | trunks, tracks | detail, tracks | total |
|---|---|---|---|---|---|---|
| bx_ecdl_sum_x1 | 20 sites, 14.79 units | refuted by the count: six nets at x 5.255 um, five Metal1 nodes (was the trunk level, INFEASIBLE in 6.74) | passes: tightest x 5.255 um, slack 4; ten pins placed (0.00 units) | OPTIMAL, 30.68 | OPTIMAL, 2.94 | 48.42 units, drawn |
| bx_ecdl_carry_x1, 1st | 22 sites, 13.16 | refuted: six nets at x 2.31 um (was 0.23) | passes: slack 4 at x 2.31 um; eleven pins | INFEASIBLE, 0.33; core CO CO_N B A START_N (7.18) | — | |
| bx_ecdl_carry_x1, 2nd | 22 sites, 3.29 | refuted: x 2.28 um (was 5.04) | — | UNKNOWN at 40 | — | 64.10 units, fails |

The carry's second placement with `--route-dtime 200` (the same binary before the count was
added, 2026-12-21 21:01-21:08 UTC): the trunk level at step tracks is INFEASIBLE, proved in
77.65 units, with a core of 19 nets at x 2.025 um. The three library cells drawn by the
generator keep their GDS byte for byte (compared with `cmp` against `make` of commit 652d15a);
the count passes `bx_inv_x1` and `bx_tie_x1` at step none and `bx_c2_x1` at step jumpers.

The placement's own bound was not rewritten: crediting only a signal strip's track at a gate
column (the supply-only track of issue 17) moved the sum to a placement of 20 sites and 3 lanes
(18.39 units) on which the trunk level at step tracks ended UNKNOWN at 40 units, so that change
is not in; `signoff/pending` holds it as `spec:gen:place_supply_track`.

