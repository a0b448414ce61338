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

Of the 760 s of `make test`: pytest 605 s (of which the DR-6 generator cases take about 560 s:
the carry's unproved placement runs 280 s each in the placement run and in the routing run),
ctest 6 s, `signoff run` about 150 s. Not run: `.ci/run` on a two-core machine; the two-core
figure above is for `signoff run` alone.

## Area against the kit

From *bx336 area* (written by `make datasheets`, make run of 2026-12-21 00:19 UTC):

| cell | bx336 (um2) | kit equivalent (um2) | ratio |
|---|---|---|---|
| bx_inv_x1 | 4.8384 (1.44 x 3.36) | sg13g2_inv_1: 5.4432 (1.44 x 3.78) | 0.889 |
| bx_tie_x1 | 6.4512 (1.92 x 3.36) | sg13g2_tiehi + sg13g2_tielo: 14.5152 | 0.444 |
| bx_tap | 3.2256 (0.96 x 3.36) | none: kit cells tie their wells in the rails | — |
| bx_c2_x1 | 14.5152 (4.32 x 3.36) | sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1: 23.5872 | 0.615 |

## Generator cases (design review DR-6)

`python3 tools/gen_cases.py --kit ihp-sg13g2 --place-only --jobs 4` and `--route-dtime 1 --jobs 4`,
bxgen of issue 10 (sha256 302a887d3219), default seed 1, one worker a solve, 2026-12-21 00:40 UTC.

| case | transistors | stage | status | variables | constraints | deterministic time | wall |
|---|---|---|---|---|---|---|---|
| bx_ecdl_sum_x1 | 21 | place | OPTIMAL, 20 sites | 3120 | 9038 | 15.50 | 81 s |
| bx_ecdl_sum_x1 | 21 | route, step none (limit 1) | UNKNOWN | 15871 | 59576 | 1.01 | — |
| bx_ecdl_carry_x1 | 28 | place | OPTIMAL, 23 sites | 3797 | 11246 | 1.87 | 13 s |
| bx_ecdl_carry_x1 | 28 | route, step none (limit 1) | UNKNOWN | 19054 | 72771 | 1.01 | — |
| ecdl_sum (planned) | — | place (limit 20) | FEASIBLE, not proved | 3120 | 8658 | 20.00 | 84 s |
| ecdl_carry (planned) | — | place | INFEASIBLE, proved from 1 to 44 sites | 5287 | 15376 | 1.26 | 9 s |

The sum's routing model (first placement, no in-cell Metal2) holds 15,871 variables, inside
the 15,000 to 25,000 of design review DR-15, and 59,576 constraints, past its 50,000. The
figures of 52,064 variables and 3,472,011 constraints given here before came from the router
before commit 733d3c1 and no longer hold. The margin on the placement limit of 20
deterministic seconds: the sum uses 15.50 (margin 4.50), the carry 1.87 (margin 18.13).

Routing at the default limits (20 deterministic seconds a solve), the probe build of this
issue's bxgen with the placement count raised to 60 and the widening to 12 sites, 2026-12-20:

| cell | placements | every step | core (nets that fail together) | end |
|---|---|---|---|---|
| bx_ecdl_sum_x1 | 3 of 20 sites (each with the last core's cut) | INFEASIBLE, 7.7 to 9.4 deterministic s a step | DONE_N EN_N S S_N vp | run stopped by the machine's restart |
| bx_ecdl_carry_x1 | 3 of 23 sites | INFEASIBLE, up to 9.7 a step | B CO CO_N e1 na vp | 4th placement FEASIBLE, not proved in 20: bxgen fails, 578 s wall |

Neither ECDL cell routes: rows `spec:gen:ecdl_route` and `spec:cell:*` in `signoff/pending`.

## Cells drawn by the generator of issue 10

`.ci/run` of the working tree, 2026-12-21 00:19 UTC (reports `build/gen/<cell>.json`), and `taskset -c 0,1 make cells`
from clean on a copy of the working tree, 2026-12-21 00:33 UTC: 102.6 s wall, 155.7 s user,
of which about 68 s build the generator (CMake, two cores) and about 34 s draw the four cells.

| cell | sites | width um | in-cell Metal2 lines (step) | solves | deterministic time | wall (one core) |
|---|---|---|---|---|---|---|
| bx_inv_x1 | 3 | 1.44 | 0 (none) | place, route | 0.04 | 0.2 s |
| bx_tie_x1 | 4 | 1.92 | 0 (none) | place, route | 0.13 | 0.8 s |
| bx_tap | 2 | 0.96 | 0 (primitive) | none | 0 | 0.0 s |
| bx_c2_x1 | 9 | 4.32 | 2 (two) | 8: 8 sites every step INFEASIBLE, core solve; 9 sites none INFEASIBLE, two OPTIMAL | 8.15 | 32.6 s |

The C-element's routing model that routed holds 3,637 variables and 13,524 constraints. It is
one site narrower than with the first router (10 sites, 16.128 um2, now 14.515 um2); the
inverter and the tie keep their widths. The six central cells in 60 s on two cores is not met:
the ECDL cells do not route (`spec:gen:six_cells_60s`).

The generator budget (`make gen-budget`, the same `.ci/run`): the four cells
8.32 deterministic s, the `spacing_deleted` rebuild 0.13 (counted at the clean tie's figure;
the patched solve is not re-run), total 8.45 of 150.
