# bx_c2_x1: static 2-input Muller C-element with a weak keeper

Architecture section 4.4; design review DR-2 (a `statetable`, not a `latch` group). Ports A B Q
VDD VSS. x is the state node's complement: Q = !x.

| A B | Q next |
|---|---|
| 0 0 | 0 |
| 1 1 | 1 |
| 0 1, 1 0 | Q (held by the keeper) |

## Sizing

| device | role | type | W / L (um) |
|---|---|---|---|
| XP1, XP2 | stack pulling x up (A = B = 0) | `sg13_lv_pmos` | 0.80 / 0.13, two in series |
| XN1, XN2 | stack pulling x down (A = B = 1) | `sg13_lv_nmos` | 0.55 / 0.13, two in series |
| XPK | keeper, holds x high while Q = 0 | `sg13_lv_pmos` | 0.30 / 0.80 |
| XNK | keeper, holds x low while Q = 1 | `sg13_lv_nmos` | 0.30 / 0.80 |
| XPO, XNO | output inverter x -> Q | `sg13_lv_pmos`, `sg13_lv_nmos` | 0.80 / 0.13, 0.55 / 0.13 |

A (XP1, XN1) sits at the rails, B (XP2, XN2) next to x; B sees more of x's swing through its
gate-drain capacitance (pin capacitance below).

Keeper ratio, as W/L of the stack (two in series: L doubled) over W/L of the keeper it fights:

| write | stack | keeper | W/L ratio |
|---|---|---|---|
| x low (Q = 1) | NMOS 0.55 / 0.26 = 2.12 | PMOS 0.30 / 0.80 = 0.375 | 5.6, and NMOS against PMOS mobility on top |
| x high (Q = 0) | PMOS 0.80 / 0.26 = 3.08 | NMOS 0.30 / 0.80 = 0.375 | 8.2, less the PMOS against NMOS mobility |

The PMOS stack against the NMOS keeper is the weaker write and sets the margin.

## Write-through margin

Bench `benches/c2_write.sp`: the loop is broken at Q, a source holds Q (and so both keeper
gates) at the old state while A and B ask for the new one; the DC point of x is the fight of
stack and keeper. `vm` is the output inverter's switching point (a copy of XPO, XNO with gate on
drain). The limits are signoff's `spec` rows `c2_write_low` (x_low below 0.2 vdd) and
`c2_write_high` (x_high above 0.7 vdd), judged in every `signoff run` at both corners.
`tests/benches/test_c2_write.py` tests the deck itself. Every figure must be present and parsed,
and x_low at tt is held within 10 % of a hand calculation. The keeper PMOS in saturation
(12.8 uA) drives the NMOS stack in triode (2.68 kOhm), both figures from a second ngspice run of
the devices alone (`tests/cases/benches/c2_write_parts.sp`), which gives 34.3 mV against the
bench's 34.98 mV.

| corner | x_low (V) | x_low / vdd | x_high (V) | x_high / vdd | vm / vdd | margin low (vm - x_low) | margin high (x_high - vm) |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.0350 | 0.029 | 0.9253 | 0.771 | 0.504 | 0.475 vdd | 0.267 vdd |
| ss, 1.08 V, 125 C | 0.0300 | 0.028 | 0.8881 | 0.822 | 0.505 | 0.477 vdd | 0.317 vdd |

Run: `build/venv/bin/python -m pytest tests/benches/test_c2_write.py` (ngspice 45,
`cornerMOSlv.lib` mos_tt / mos_ss), 2026-12-20, on the schematic netlist; the same bench on the
extraction of a trial layout (bxgen, 10 sites, 4.8 x 3.36 um, `signoff extract` into a scratch
folder) gave the same figures to four digits (a DC point: wiring capacitance does not enter).
A hand estimate (x_low 0.030 V at ss; x_high 0.89 V of 1.08 at ss, 0.93 V of 1.2 at tt)
agrees. The high write is tighter at tt (0.771 vdd) than at ss (0.822 vdd).

## Figures at the middle table entry (0.16 ns, 0.012 pF)

From `char/characterise.py` on the extraction of the trial layout above (not yet
`build/extracted/bx_c2_x1.spice`), 2026-12-20; 12 ngspice runs per corner, about 21 CPU s.

| figure | tt | ss |
|---|---|---|
| A->Q cell_rise, when B | 214.0 ps | 313.3 ps |
| A->Q cell_fall, when !B | 325.2 ps | 445.8 ps |
| B->Q cell_rise, when A | 222.9 ps | 320.9 ps |
| B->Q cell_fall, when !A | 336.1 ps | 453.8 ps |
| rise / fall transition (A->Q) | 119.0 / 125.8 ps | 182.0 / 191.3 ps |
| capacitance A / B | 2.22 / 3.21 fF | 2.13 / 3.12 fF |
| cell_leakage_power (mean of six states) | 219 pW | 876 pW |

Q falls more slowly than it rises: the PMOS stack that pulls x up is two 0.80 um devices in
series against the NMOS keeper.

## Not run

- Mismatch (Monte Carlo) of the write margin; the ff corner; supply below 1.08 V.
- The write margin on the extraction of the library's layout (`build/extracted/bx_c2_x1.spice`).
  The figures above are from the schematic and a trial layout; the Liberty in `lib/` is
  characterised on the library's extraction by every `make`.
- Input energy of a side input that switches without moving Q (not in the Liberty).
