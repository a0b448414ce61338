# bx_ecdl_sum_x1: N-core ECDL sum cell

Architecture §4.1, §4.3; Self-Timed Arithmetic Structures in CMOS Differential Logic, chapter 3
(figure 3.1(a)), §4.2, §6.3.1 (figure 6.1(b)). Ports A A_N B B_N CI CI_N EN_N S S_N DONE_N VDD
VSS. S = A xor B xor CI once enabled; EN_N is the carry-in's DONE_N (bit 0: START_N). The tree
is in `tree.md`, the legal inputs in `legal.txt`, the functions in `cell.toml`.

| part | devices | what |
|---|---|---|
| enable | XPE | one PMOS gated by EN_N |
| latch | XPL1, XPL2 (PMOS, from vp); XNL1, XNL2 | cross-coupled inverters |
| presets | XNP1, XNP2 | S and S_N to VSS while EN_N is high |
| tree | XTA ... XTCN0 (10) | `tree.md` |
| completion | XPN1, XPN2, XNN1, XNN2 | DONE_N = NOR(S, S_N), for the adder's C-element tree |

## Sizing

| devices | type | W / L (um) | reason |
|---|---|---|---|
| all 5 PMOS | `sg13_lv_pmos` | 1.10 / 0.13 | the tallest PMOS finger; one width for the row |
| all 16 NMOS | `sg13_lv_nmos` | 0.55 / 0.13 | as the carry (`cells/bx_ecdl_carry_x1/notes.md`): one width for the row, presets at half the latch PMOS |

EN_N -> DONE_N with 2 fF on S, S_N, DONE_N, all eight A B CI right: 210 - 220 ps at tt 1.20 V
25 C, 330 - 345 ps at ss 1.08 V 125 C. Run: a scratch deck of eight copies of the schematic
netlist, ngspice 45, `cornerMOSlv.lib` mos_tt / mos_ss, 2026-12-20; not on an extracted layout.

## Device count

21: 5 PMOS, 16 NMOS. Against the thesis (§6.3.2, 41 per bit) see the carry's notes: the sum's
DONE_N NOR is the four devices more.

## Legal inputs and functions, against the switch-level model

`tools/switch_level.py` (`make check-switch`) over all 128 vectors:

| `legal.txt` | legal vectors | disabled | enabled | failing |
|---|---|---|---|---|
| `(A ^ A_N) & (B ^ B_N) & !(CI & CI_N) & (EN_N \| (CI ^ CI_N))` | 20 | 12 | 8 | 0 |
| without the last term | 24 | 12 | 12 | 4 |

The four are EN_N = 0 with CI = CI_N = 0: powered, no tree conducts (DR-1). `cell.toml`'s S
(`!EN_N & ((A & B | A_N & B_N) & CI | (A_N & B | A & B_N) & CI_N)`, thesis (6.2) over the rails),
S_N ((6.3)) and DONE_N agree with the switch-level model on all 20 legal vectors.
