# bx336

An Enable/Disable CMOS Differential Logic (ECDL) cell library and an 8-bit self-timed
carry-completion adder for IHP SG13G2 (kit `ihp-sg13g2` under `$PDK_ROOT`), after
*Self-Timed Arithmetic Structures in CMOS Differential Logic*, §6.3.2. Rows are 3.36 um
high (8 tracks of 0.42 um) on a 0.48 um site, denser than sg13g2_stdcell's 3.78 um. Every
layout comes from our own generator, every Liberty figure from our own ngspice runs, and
`signoff` judges the library.

Cells carry no well or substrate tie: every row needs `bx_tap` at both ends and within the kit's
latch-up distance (LU.a, LU.b) of every device. sg13g2_stdcell ties its wells in the rails, so
its rows need no tap cell; bx336 rows without `bx_tap` leave each NWell and the substrate
floating. The tap spacing itself is set with the block flow (build-order step 4).

## Two commands

| command | what it does |
|---|---|
| `make` | builds the generator (`build/gen-build/bxgen`), draws each cell into `build/gds/`, `build/lef/`, `build/gen/`, extracts it with `signoff extract` into `build/extracted/`, characterises it (Liberty, Verilog) and writes `build/cdl/bx336.cdl` |
| `make test` | own checks (`check-gates`: rectangular gates; `check-switch`: ECDL schematics at switch level; `char-specify`: each Verilog delay is its Liberty entry; `gen-budget`: the cells' and fault rebuilds' deterministic solver time against `GEN_BUDGET_DTIME`), generator unit tests (`ctest`), Python tests (`pytest tests/`), then `signoff run signoff/bx336.toml`, whole; fails when any of them fails |

The kit is `PDK` under `PDK_ROOT` (`ihp-sg13g2` under `/opt/pdk`); `bxgen` takes it from the
`Makefile` and has no default, and `make PDK=nokit` stops before it writes anything.
`make GEN_PREBUILT=1 build/gds/CELL.gds build/lef/CELL.lef` redraws a cell with the `bxgen`
already built and never runs CMake, for faults that patch only a cell netlist.

`make gen-elastic CELL=...` (never in CI) solves each router level that fails for that cell again
with every clause family behind a literal, and reports the families it had to let go; the detail
it then draws goes to `build/elastic/`, for a look, never for use.

`make views` copies the generated views from `build/` into the committed `lef/`, `lib/`,
`verilog/`, `cdl/`; CI never runs it. `make clean` removes what `make` built (not the venv).
`.ci/run` installs what the build uses, runs both commands, prints step times and
`signoff/pending`. The cell list is `CELLS` in the `Makefile`, and only there.

## Tools

| tool | version | from |
|---|---|---|
| ngspice | 45 | machine image (Debian ships 44.2, which is not used) |
| KLayout | 0.30 | machine image, or Debian `klayout` |
| OpenROAD, OpenROAD-flow-scripts | — | machine image; used from the 2-bit slice on (build-order step 4) |
| CMake, g++ (C++17) | 3.20+, 12 | Debian `cmake`, `g++` |
| Boost (Boost.Polygon) | 1.83 | Debian `libboost-dev` |
| nlohmann-json, toml++ | 3.11, 3.4 | Debian `nlohmann-json3-dev`, `libtomlplusplus-dev` (the generator's rule and template readers) |
| OR-Tools (CP-SAT) | as installed | `/opt/or-tools` (CMake package `ortools`) |
| Python | 3.11+ with `venv` | Debian `python3-venv`; packages pinned in `requirements.txt` (pytest, liberty-parser for every Liberty the tools read, klayout for the datasheets' pictures), installed into `build/venv` |
| `signoff` | 1.6 | the sign-off command, on `PATH` |

`signoff run signoff/bx336.toml` ends with one verdict line:

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed; only this is signed off |
| `SIGNOFF OPEN` | all that failed is listed in `signoff/pending` (exit 0) |
| `SIGNOFF FAIL` | something failed that is not listed (exit 1); CI fails |

## Layout of the repository

| path | holds |
|---|---|
| `template/bx336.toml` | the row template: height, site, tracks, rails, NWell and pSD lines, pin tracks |
| `gen/` | the generator `bxgen` (C++17, CMake): kit rules, template check, netlist reader, CP-SAT placement, a density count per column of the placed cell and step, routing in two levels (trunks, then the detail within them), GDS and LEF writers, unit tests |
| `cells/<cell>/` | one folder per cell: hand-written netlist (the schematic), `cell.toml` |
| `char/` | the characteriser: ngspice benches on `build/extracted/`, writes Liberty and Verilog into `build/` |
| `tools/` | own tools: `cdl.py` (CDL from the netlists), `check_gates.py` (rectangular gates, KLayout), `switch_level.py` (ECDL trees over every legal vector), `check_specify.py` (each Verilog delay is the Liberty entry it names), `datasheet.py` and `kit_bench.py` (datasheets, kit comparisons), `gen_cases.py` (generator cases of DR-6), `gen_budget.py` (the library's solver budget, DR-19) |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed views, copied from `build/` by `make views` |
| `signoff/` | `bx336.toml` (the sign-off configuration) and `pending` (open items) |
| `tests/` | Python tests; `cases/` test inputs we write, `fixtures/` files from elsewhere, `faults/` planted-fault patches |
| `doc/design_review.rst` | the design review table: every finding (DR-1 to DR-19, the second review's four cases), its severity, fix, and the test or run that covers it |
| `doc/runs.md` | measured figures (*bx336 runs*), each naming its run |
| `doc/area.md`, `doc/datasheets/` | the area table against the kit and one datasheet per cell, written by `make datasheets` |
| `build/` | everything generated (ignored by git) |

## Where figures live

| figure | where | made by |
|---|---|---|
| cell width, solver status, model size, deterministic time, in-cell Metal2 (lines, length, blocked block-level tracks), the trunk level's size and core, wall time | `build/gen/<cell>.json` | `make` (bxgen) |
| the library's deterministic solver time, fault rebuilds included | `build/gen/bx336_budget.json` | `make gen-budget` (part of `make test`) |
| sign-off figures and verdict | `build/signoff/bx336/report.json` | `make test` (`signoff run`) |
| step times of a CI run | `.ci/run` output | `.ci/run` |
| delays, slews, energies per corner | `lib/bx336_<corner>.lib` | `make` then `make views` |
| per-cell datasheet | `doc/datasheets/<cell>.md` | `make datasheets` (tools/datasheet.py) from the built views; each names its run |
| the C-element from kit cells (delay, energy) | `build/benches/c2_kit/<corner>.json` | `make datasheets` (tools/kit_bench.py on `benches/c2_kit.sp`; choice in `benches/c2_kit.md`) |

Corners: `typ_1p20V_25C` (tt, 1.20 V, 25 C) and `slow_1p08V_125C` (ss, 1.08 V, 125 C).
