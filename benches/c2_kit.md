# c2_kit: the C-element from sg13g2_stdcell cells

The comparison on the `bx_c2_x1` datasheet (specification S-12, issue 3): the same function
built from the kit's cells. Deck `benches/c2_kit.sp`, run by `tools/kit_bench.py` at each
corner from `make datasheets`; outputs `build/benches/c2_kit/<corner>.json`.

## The choice

Q = A·B + Q·(A + B), a majority of A, B and Q. Areas are the kit's `typ_1p20V_25C` Liberty
`area`; transistors counted in the kit's CDL.

| candidate | cells | area (um2) | transistors | holds? |
|---|---|---|---|---|
| **Q = nand2(nand2(A, B), o21ai(A1 = A, A2 = B, B1 = Q))** | nand2_1 + o21ai_1 + nand2_1 | **23.5872** | 14 | yes (below) |
| Q = nor2(nor2(A, B), a21oi(A1 = A, A2 = B, B1 = Q)), the dual | nor2_1 + a21oi_1 + nor2_1 | 23.5872 | 14 | not simulated |
| Q = mux2(A0 = A, A1 = Q, S = xor2(A, B)) | xor2_1 + mux2_1 | 32.6592 | 22 | no (below) |
| Q = mux2(A0 = and2(A, B), A1 = or2(A, B), S = Q) | and2_1 + or2_1 + mux2_1 | 36.2880 | 24 | not simulated |
| Q = nand3(nand2(A, B), nand2(A, Q), nand2(B, Q)) | 3 x nand2_1 + nand3_1 | 30.8448 | 18 | not simulated |
| two cells, one inverting gate G = !maj(A, B, Q) and an inverter | — | — | — | the kit has no such gate |

Two single-stage inverting cells in a loop cannot make it: the gate that closes the loop would
have to be !maj(A, B, Q) itself, which sg13g2_stdcell does not hold (a221oi gives
!(A1·A2 + B1·B2 + C1), one product short of !(A·B + A·Q + B·Q)). Three cells is the least, and the smallest three are
7.2576 + 9.0720 + 7.2576 um2. The NAND form is taken over its NOR dual (same area): its
series devices are NMOS.

It holds without a hazard: A·B + A·Q + B·Q is the sum of all prime implicants (the consensus
terms A·Q, B·Q sit in o21ai), so Q = 1 is held by o21ai's output alone while A and B move one at
a time, and Q = 0 by both NAND inputs high.

## What the bench found

`tools/kit_bench.py`, ngspice-45, 2026-12-20 (the JSON's `date` names each run). Figures in V.

| measure (copy) | what | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| `hold0_max_v` (2) | largest Q while A rises with B = 0 (Q holds 0) | 0.0009 | 0.0012 |
| `hold1_min_v` (2) | smallest Q while A falls with B = 1 (Q holds 1) | 1.198 | 1.077 |
| `mux_hold0_max_v` (3) | the mux loop, same stimulus | 1.20 | 1.08 |
| `mux_hold0_end_v` (3) | ... Q at the end of that hold | 1.20 | 1.08 |
| `mux_hold1_min_v` (3) | the mux loop, A falls with B = 1 | 1.148 | 1.037 |

The mux loop is not a C-element in these cells: when A rises with B = 0, the mux passes A0 = A
before xor2 has moved S, Q rises, and the loop keeps the wrong 1 (both corners). Its other hold
dips 4 % and recovers. The NAND/o21ai composite moves Q by about 1 mV either way.

Delay, transition and energy of the composite are on the datasheet
(`doc/datasheets/bx_c2_x1.md`, section "Against the same function from kit cells").

## Conditions

- Kit cells from their schematic SPICE (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/
  sg13g2_stdcell.spice`, included where it lies): no layout parasitics, no wire between the
  cells. `bx_c2_x1`'s figures come from its extracted netlist, so the comparison favours the kit.
- Models `cornerMOSlv.lib` mos_tt, 1.20 V, 25 C and mos_ss, 1.08 V, 125 C; `set num_threads=1`,
  one ngspice per corner; maximum step 10 ps.
- Input: straight ramp lasting slew / 0.6 at 0.16 ns slew; side input B at 0.06 ns slew, its
  ramp ending 0.7 ns (rise) and 0.9 ns (fall) before A moves; load 0.012 pF. Delay 50 % to 50 %,
  transition 20-80 %: the bx336 Liberty's thresholds.
- Energy: VDD times the charge from VDD over each A edge's window (ramp + 3 ns), less
  C_load·VDD² once per cycle. Leakage over the windows is not subtracted: about 0.2 nA x
  6.5 ns, under 0.01 fJ. The B edges' energy is not counted (as in the Liberty).

## Not run

- The NOR dual and the other candidates above marked "not simulated".
- B->Q arcs, pin capacitance, leakage, other slews and loads of the composite.
- The composite as a placed and routed layout (wires between the three cells, extraction).
- `bx_c2_x1`'s schematic netlist on this same bench (a like-for-like against the kit's
  schematics).
