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

From *bx336 area* (`docs/area.md`, `make datasheets`):

| cell | bx336 (um2) | kit equivalent (um2) | ratio |
|---|---|---|---|
| bx_inv_x1 | 4.8384 (1.44 x 3.36) | sg13g2_inv_1: 5.4432 (1.44 x 3.78) | 0.889 |
| bx_tie_x1 | 6.4512 (1.92 x 3.36) | sg13g2_tiehi + sg13g2_tielo: 14.5152 | 0.444 |
| bx_tap | 3.2256 (0.96 x 3.36) | none: kit cells tie their wells in the rails | — |

## Generator cases (design review DR-6)

`python3 tools/gen_cases.py --place-only` and `--route-dtime 1`, bxgen at this submission,
default seed 1, one worker.

| case | transistors | stage | status | variables | constraints | deterministic time | wall |
|---|---|---|---|---|---|---|---|
| ecdl_sum | 21 | place | OPTIMAL, 20 sites | 1433 | 3223 | 1.52 | 24 s |
| ecdl_sum | 21 | route (limit 1) | UNKNOWN | 52064 | 3472011 | 1.02 | 55 s, 2.0 GB |
| ecdl_carry | 28 | place (limit 20) | FEASIBLE, not proved | 2485 | 5648 | 20.03 | 281 s |

Both are listed misses (`signoff/pending`, `spec:gen:*`). The margin on the default limit of
20 deterministic seconds is recorded only where a case solves: the sum's placement uses 1.52
of 20. The carry's placement and the sum's routing are the generator's open work for the ECDL
cells (build-order step 3).

## The C-element's layout (build-order step 2)

`bxgen` on `cells/bx_c2_x1/bx_c2_x1.spice` (8 transistors, keepers at l = 0.8 um), report
`build/gen/bx_c2_x1.json` of the `make` run of 2026-12-20 16:17 UTC (router with each net held to
its terminals' span and one linear spacing constraint per net and shape pair):

| figure | value |
|---|---|
| width | 10 sites, 4.8 um (area 16.1280 um2) |
| placements tried | 13; routes proved INFEASIBLE before one routed: 12 |
| routing model that routed | 4604 variables, 31410 constraints, deterministic time 1.78 |
| deterministic time, all solves | 6.31 of a limit of 20 a solve |
| wall time | about 45 s on one core (the first router, with a constraint per pair of nets: 150 s, 156,220 constraints) |

The narrower placements fail in routing because the gap between the rows holds one Metal1
track, which the GatPoly contacts share; the keepers' long gates (0.8 um) also cost width.
