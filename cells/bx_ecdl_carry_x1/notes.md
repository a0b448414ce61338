# bx_ecdl_carry_x1: N-core ECDL carry cell for the carry-completion-sensing adder

Architecture §4.1, §4.2; Self-Timed Arithmetic Structures in CMOS Differential Logic, chapter 3
(figure 3.1(a)), §4.2, §6.3.2 (figure 6.3). Ports A A_N B B_N CI CI_N DI_N START_N CO CO_N
DONE_N VDD VSS. CO = maj(A, B, CI) once enabled; the tree is in `tree.md`, the legal inputs in
`legal.txt`, the functions in `cell.toml`.

| part | devices | what |
|---|---|---|
| enable network | XPS; XPA, XPB; XPAN, XPBN; XPD | START_N at VDD in series with [A, B] \| [A_N, B_N] \| [DI_N]; three PMOS in series at most (thesis §6.3.2) |
| latch | XPL1, XPL2 (PMOS, from vp); XNL1, XNL2 | cross-coupled inverters, powered from vp |
| presets | XNP1, XNP2 | CO and CO_N to VSS while START_N is high |
| tree | XTA ... XTCN (8) | `tree.md` |
| completion | XPN1, XPN2, XNN1, XNN2 | DONE_N = NOR(CO, CO_N) |

START_N sits at VDD, the data devices next to vp: in a waiting bit (A != B, DI_N high) the
branch node that START_N charges (e2 or e3) lies behind an off device, so no charge reaches vp
and the unpowered latch gets no kick while neither tree conducts.

## Sizing

| devices | type | W / L (um) | reason |
|---|---|---|---|
| all 10 PMOS (enable, latch, NOR) | `sg13_lv_pmos` | 1.10 / 0.13 | the tallest finger of the PMOS row; the latch's current passes up to four PMOS in series (thesis §3.4: the P devices large for speed); one width, no diffusion break for width |
| all 14 NMOS (tree, latch, presets, NOR) | `sg13_lv_nmos` | 0.55 / 0.13 | one width for the row; presets at half the latch PMOS (thesis §3.4: under half, and the PMOS stack is weaker still); tree width below |

Tree width, from START_N -> DONE_N (DI_N high, A = B) and DI_N -> DONE_N (A != B, DI_N 1 ns
after START_N), 2 fF on CO, CO_N, DONE_N, tt 1.20 V 25 C, all eight A B CI at each width:

| NMOS width | START_N -> DONE_N (ps) | DI_N -> DONE_N (ps) | all eight right |
|---|---|---|---|
| 0.40 | 309 - 382 | 248 - 288 | yes |
| 0.55 (chosen) | 318 - 403 | 252 - 294 | yes |
| 0.80 | 338 - 448 | 264 - 314 | yes |
| tree 1.10, rest 0.55 | 330 - 476 | 256 - 318 | yes |

A wider tree fights the latch PMOS longer (thesis §3.4); a narrower one gives a smaller current
difference against the latch's offset (thesis §3.3), which `ecdl_margin` (architecture §9) is to
measure. 0.55 um costs 2-6 % against 0.40 um and keeps the current difference of the
C-element's and inv_x1's NMOS class. At ss 1.08 V 125 C the chosen sizes give 499 - 632 ps and
394 - 461 ps, all eight right. Run: a scratch deck of eight copies of the schematic netlist,
ngspice 45, `cornerMOSlv.lib` mos_tt / mos_ss, 2026-12-20; not on an extracted layout.

## Device count against the thesis

| | this library | thesis §6.3.2 (41 per bit, 13 PMOS) |
|---|---|---|
| carry | 24 (10 PMOS, 14 NMOS) | 24 (10 PMOS, 14 NMOS), read from its totals |
| sum | 21 (5 PMOS, 16 NMOS) | 17 (3 PMOS, 14 NMOS) |
| per bit | 45 (15 PMOS) | 41 (13 PMOS) |

The thesis gives only the totals. 41 = 24 + 17 holds if its carry is the cell above (6 enable,
2 latch and 2 NOR PMOS; 8 tree, 2 latch, 2 preset and 2 NOR NMOS) and its sum has no Done of
its own; the adder's completion there is an n-input NAND of the carries' Done. Ours differs by
the sum's DONE_N NOR (2 PMOS, 2 NMOS), which the C-element completion tree of architecture §7.1
needs. The completion tree (C-elements, inverters, buffer) is outside both counts.

## Legal inputs and functions, against the switch-level model

`tools/switch_level.py` (`make check-switch`) over all 256 vectors:

| `legal.txt` | legal vectors | disabled | enabled | waiting | failing |
|---|---|---|---|---|---|
| `(A ^ A_N) & (B ^ B_N) & !(CI & CI_N) & (START_N \| DI_N \| CI \| CI_N)` (second review, case 3) | 44 | 24 | 14 | 6 | 0 |
| without the last term | 48 | 24 | 18 | 6 | 2 |

- The state START_N = 0, DI_N = 1, CI = 1 is legal. With A = B the operand branch powers the
  latch and the tree decides without CI: CO = A & B = maj, right. With A != B the enable
  network is off: the bit waits with both rails at their precharged 0, which is what
  `cell.toml`'s CO and CO_N give there (`!DI_N` is 0). Either way waiting or decided correctly.
- The two failing vectors without the last term are START_N = 0, DI_N = 0, CI = CI_N = 0,
  A != B: powered, no tree conducts (DR-1). The accepted term also excludes the two such
  vectors with A = B, which the cell decides correctly; the expression is that much stricter
  than the cell, which costs nothing in the adder (DI_N falls only after a rail rose).
- `cell.toml`'s CO, CO_N and DONE_N agree with the switch-level model on all 44 legal vectors.
  They disagree only over time, outside the legal transitions: a DI_N that rises while START_N is
  low, with A != B, turns the enable network off and leaves the decided rail floating high
  (presets are gated by START_N only), where CO's function says 0 (second review, case 3; DI_N
  arcs are for its falling edge only).

## Planted faults (architecture §10)

| fault | patch | switch-level check | transient |
|---|---|---|---|
| start_swap | `tests/faults/start_swap.patch`: XPS gated by A, XPA by START_N | fails: 13 vectors (6 with enable and presets both on, 7 where A = 1 keeps the latch unpowered against CO's function) | not run; signoff `logic` is to catch it |
| tree_cut | `tests/faults/tree_cut.patch`: XTC's source moved from nm to a node of its own, nmc | fails: A != B, CI = 1, DI_N = 0 (2 vectors) | below |

The tree_cut node: of the lost vectors, the rail that should fall keeps the cut branch hanging
on it and so carries more capacitance, which makes most cuts resolve right by luck (DR-7).
Cutting nm at XTC leaves only XTC's source on the CO_N side, while for A = 1, B = 0 the CO
side holds XTBN0 and nan; CO then rises more slowly and loses.

`tests/cases/ecdl/tree_cut_tran.sp` (intact and cut copies of the schematic netlist, 2 fF on
each output, START_N falls at 1 ns, DI_N at 2 ns), ngspice 45, 2026-12-20, run from
`build/ecdl-tree-cut/` with the kit's `.spiceinit`; the ss run edits the `.lib` line, vdd and
`.temp`:

| copy | A B CI | maj | tt: CO / CO_N (V) | ss 1.08 V 125 C: CO / CO_N (V) |
|---|---|---|---|---|
| intact | 1 0 1 | 1 | 1.200 / 0.000 | 1.080 / 0.000 |
| cut | 1 0 1 | 1 | 0.000 / 1.200 (wrong) | 0.000 / 1.080 (wrong) |
| cut | 0 1 1 | 1 | 1.200 / 0.000 (right by luck) | 1.080 / 0.000 (right by luck) |

DONE_N still falls on the wrong vector (DI_N -> DONE_N 356 ps against 294 ps intact at tt), so
the adder would take the wrong carry as done. With DI_N already low when START_N falls (a
scratch deck, same sizes) the cut cell gives CO = 0 for A = 1, B = 0, CI = 1 at both corners
too. Not run: the cut on an extracted layout, which is what signoff `logic` simulates.
