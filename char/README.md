# char: the bx336 characteriser

ngspice benches on the netlist that `signoff extract` writes (architecture section 6).
Python 3 standard library only; ngspice 45 and `$PDK_ROOT/ihp-sg13g2`.

| file | does |
|---|---|
| `bxchar.py` | corners, index grid, thresholds, `cell.toml`, Liberty function strings, one ngspice run and its `.meas` results |
| `characterise.py` | one cell at one corner: `build/char/CELL/CORNER.json`, runs in `build/char/CELL/CORNER/run_NNN` |
| `sequential.py` | the same for a statetable cell (`kind = "sequential"`, the C-element), called by `characterise.py` |
| `write_liberty.py` | `build/lib/bx336_CORNER.lib` from the JSON files and the LEF `SIZE` |
| `verilog.py` | `build/verilog/CELL.v`, behavioural, `specify` from the typical Liberty |
| `char.mk` | make rules, included by the top Makefile (`make char`, `make char-test`) |

    python3 char/characterise.py bx_inv_x1 --corner typ_1p20V_25C \
        --netlist build/extracted/bx_inv_x1.spice --out build/char/bx_inv_x1/typ_1p20V_25C.json
    python3 char/write_liberty.py --corner typ_1p20V_25C --out build/lib/bx336_typ_1p20V_25C.lib bx_inv_x1 bx_tie_x1 bx_tap
    python3 char/verilog.py bx_inv_x1 bx_tie_x1 bx_tap

## Corners and benches

| corner | models | vdd | temp |
|---|---|---|---|
| `typ_1p20V_25C` | `cornerMOSlv.lib mos_tt` | 1.20 V | 25 C |
| `slow_1p08V_125C` | `cornerMOSlv.lib mos_ss` | 1.08 V | 125 C |

Every deck: the kit's `.spiceinit` beside it, `PDK=ihp-sg13g2`, `set num_threads=1`, maximum
step 1 ps, one ngspice per worker (`--jobs`, default `nproc`). A deck carries several copies of
the cell, each with its own VDD source, input sources and load. The fastest output edges last 9
to 20 ps, and their 20-80 % crossings are interpolated between time points, so the step is kept
well below them. `tests/char/test_char_step.py` runs one sweep deck of `bx_inv_x1` at this step
and at a tenth of it and holds the two within 5 % or 2 ps.

| deck | copies | runs per cell |
|---|---|---|
| leakage | one per input state | 1 |
| pin capacitance | one per input, middle slew and load | 1 if the cell has inputs |
| side-state search | one per (output, input, side state), middle slew and load | 1 if an arc has a choice |
| sweep | one per load; one deck per input slew and swept state | 5 per arc state |

## Definitions

| figure | definition |
|---|---|
| input edge | straight ramp rail to rail lasting slew / 0.6 (slew = 20-80 % time) |
| delay | input 50 % to output 50 % of vdd |
| transition | output 20-80 % time; `slew_derate_from_library : 1` |
| internal energy | energy from VDD over the edge's window, less the VDD leakage over it (mean of the states before and after, from the leakage deck) and, for a rising output, less C_load vdd^2; pJ |
| pin capacitance | charge from the input source over a whole edge, over vdd; `capacitance` is the mean of rise and fall |
| leakage | power that every source of the copy delivers (VDD and the input sources, -V I each) at the DC point of each input state; `cell_leakage_power` is the mean |
| side state | every sensitising state is simulated at the middle point; the slowest (largest delay), per output edge, is swept |
| Verilog delay | `cell_rise`, `cell_fall` of `bx336_typ_1p20V_25C.lib` at index_1[2], index_2[2] (0.16 ns, 0.012 pF) |

Index, 5 x 5 for x1 cells: slews 0.02 0.06 0.16 0.42 1.1 ns; loads 0.001 0.004 0.012 0.035 0.1 pF.
The kit's `sg13g2_inv_1` spans 0.0186-2.5 ns and 0.001-0.3 pF; a bx336 x1 output drives a few
gates and a short wire.

A measure that ngspice did not print, printed twice or printed as no number, a non-zero
ngspice exit, or an output that has not settled within 2 % of its rail at the end of its window
stops the run with the deck's path; no JSON is written.

## Statetable cells (`kind = "sequential"`)

`cell.toml` carries the statetable; outputs are functions of its node:

    outputs = { Q = "IQ" }
    [statetable]
    inputs = ["A", "B"]
    node = "IQ"
    table = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]

Every input vector and state must match one row. What differs from a combinational cell:

| figure | how |
|---|---|
| arc | an input edge that moves an output from a state its inputs hold; `when` is the side inputs' levels; one timing group per arc with the tables of its one output edge (C-element: A->Q `when "B"` cell_rise, `when "!B"` cell_fall; `timing_sense : positive_unate`) |
| start state | in the deck: at t = 0 the inputs sit at a vector that forces the arc's start state, the side inputs then move one at a time (0.06 ns slew, 0.5 ns settling each), a measure checks the output still holds the start state just before the related edge (within 2 % of its rail), then the edge; the pin's rising arc comes first, its falling arc follows in the same copy |
| leakage | one state per (input vector, state it holds): six for the C-element, set by `.nodeset` on the outputs and checked; `when` names inputs and outputs (`!A&B&Q`) |
| pin capacitance | input charge over the pin's rising-arc edge and falling-arc edge, middle slew and load |
| internal energy | as above, leakage taken as the mean of the states before and after the edge |
| Liberty | `statetable`, the node as a `pin` of direction internal with `internal_node` (the kit's form), the output with `function` and `internal_node` naming the node; `sdf_cond` beside each `when` |
| Verilog | a `reg` for the node, next = set \| (node & ~reset) from the table's H and L rows; one path per (related pin, output): rise from the arc whose output rises, fall from the one that falls, the `when` of each in a comment |

One side state per output edge only: the slowest-state search is not built for this kind (a
cell that needs it stops with a message). `sta` (`read_liberty`) and `yosys -p "read_liberty
-lib"` read the C-element's Liberty with no warning; signoff 1.6 judges it (`liberty`, `logic`,
`arcs` passed on a trial layout's extraction, 2026-12-20).

`tools/check_specify.py --lib build/lib/bx336_typ_1p20V_25C.lib build/verilog/*.v` checks that
each specify delay is the Liberty entry its header names, within 0.1 ps (`make char-specify`,
part of `make test`).

Not built yet: `precharge`/`legal` (ECDL), three-state pins.
