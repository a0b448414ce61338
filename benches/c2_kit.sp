* c2_kit: the C-element built from sg13g2_stdcell cells, the comparison of the bx_c2_x1 datasheet
* (specification S-12, issue 3; choice and findings in benches/c2_kit.md).
*
*   Q = nand2( nand2(A, B), o21ai(A1 = A, A2 = B, B1 = Q) ) = A.B + Q.(A + B)
*
* The kit cells are its schematic subcircuits (libs.ref/sg13g2_stdcell/spice, no parasitics);
* the caller includes them, the models (cornerMOSlv.lib), .temp and .param vdd
* (tools/kit_bench.py). Thresholds as the bx336 Liberty: a straight input ramp of slew / 0.6,
* delay 50 % to 50 %, transition 20-80 %.
*
* Copies, each with its own VDD source:
*   1 (a1 b1 q1)  the arcs of bx_c2_x1's `when`: B rises, then A rises (Q rises, when B);
*                 B falls, then A falls (Q falls, when !B). Delay, transition, energy.
*   2 (a2 b2 q2)  holding: A rises with B = 0 (Q stays 0), B rises (Q rises), A falls with
*                 B = 1 (Q stays 1). The largest excursion of Q while it holds.
*   3 (a3 b3 q3)  the same stimulus on the mux loop Q = mux2(A0 = A, A1 = Q, S = xor2(A, B)),
*                 the other small candidate, to show whether it holds.
*
* Measures whose names end in _at0 or _at1 are levels that Q must be at (within 2 % of vdd);
* tools/kit_bench.py fails the run when one is not.

.param slew=0.16n load=0.012p
.param ramp={slew/0.6} side={0.06n/0.6}
.param ta1=1n tb1=4.5n ta2=5.5n settle=3n
.param w1={ta1+ramp+settle} w2={ta2+ramp+settle}

.subckt c2_kit A B Q VDD VSS
Xn Nab A B VDD VSS sg13g2_nand2_1
Xo X A B Q VDD VSS sg13g2_o21ai_1
Xq Q Nab X VDD VSS sg13g2_nand2_1
.ends c2_kit

.subckt c2_mux A B Q VDD VSS
Xs S A B VDD VSS sg13g2_xor2_1
Xm Q A Q S VDD VSS sg13g2_mux2_1
.ends c2_mux

* 1: the arcs
Vdd1 vdd1 0 {vdd}
Vb1 b1 0 PWL(0 0 0.2n 0 {0.2n+side} {vdd} {tb1} {vdd} {tb1+side} 0)
Va1 a1 0 PWL(0 0 {ta1} 0 {ta1+ramp} {vdd} {ta2} {vdd} {ta2+ramp} 0)
X1 a1 b1 q1 vdd1 0 c2_kit
C1 q1 0 {load}

* 2: holding, the kit C-element
Vdd2 vdd2 0 {vdd}
Va2 a2 0 PWL(0 0 {ta1} 0 {ta1+ramp} {vdd} {ta2} {vdd} {ta2+ramp} 0)
Vb2 b2 0 PWL(0 0 {tb1} 0 {tb1+side} {vdd})
X2 a2 b2 q2 vdd2 0 c2_kit
C2 q2 0 {load}

* 3: holding, the mux loop
Vdd3 vdd3 0 {vdd}
Va3 a3 0 PWL(0 0 {ta1} 0 {ta1+ramp} {vdd} {ta2} {vdd} {ta2+ramp} 0)
Vb3 b3 0 PWL(0 0 {tb1} 0 {tb1+side} {vdd})
X3 a3 b3 q3 vdd3 0 c2_mux
C3 q3 0 {load}

.tran 1p 9n 0 10p

* 1: Q rises (A rises, B = 1), then falls (A falls, B = 0)
.meas tran q_before_rise_at0 FIND v(q1) AT={ta1}
.meas tran q_end_rise_at1 FIND v(q1) AT={w1}
.meas tran q_before_fall_at1 FIND v(q1) AT={ta2}
.meas tran q_end_fall_at0 FIND v(q1) AT={w2}
.meas tran delay_rise TRIG v(a1) VAL={vdd/2} TD={ta1} RISE=1 TARG v(q1) VAL={vdd/2} TD={ta1} RISE=1
.meas tran delay_fall TRIG v(a1) VAL={vdd/2} TD={ta2} FALL=1 TARG v(q1) VAL={vdd/2} TD={ta2} FALL=1
.meas tran tran_rise TRIG v(q1) VAL={0.2*vdd} TD={ta1} RISE=1 TARG v(q1) VAL={0.8*vdd} TD={ta1} RISE=1
.meas tran tran_fall TRIG v(q1) VAL={0.8*vdd} TD={ta2} FALL=1 TARG v(q1) VAL={0.2*vdd} TD={ta2} FALL=1
* charge from VDD over each edge's window (ramp + settle); energies in fJ. The rising output
* less C_load vdd^2, as the bx336 Liberty's internal energy. Leakage over the windows is not
* subtracted (under 0.01 fJ; benches/c2_kit.md).
.meas tran q_rise INTEG i(vdd1) FROM={ta1} TO={w1}
.meas tran q_fall INTEG i(vdd1) FROM={ta2} TO={w2}
.meas tran energy_supply_fj PARAM='-(q_rise+q_fall)*vdd*1e15'
.meas tran energy_rise_fj PARAM='(-q_rise - load*vdd)*vdd*1e15'
.meas tran energy_fall_fj PARAM='-q_fall*vdd*1e15'
.meas tran energy_cycle_fj PARAM='energy_rise_fj+energy_fall_fj'

* 2: the kit C-element holds: Q stays 0 while A rises alone, stays 1 while A falls alone
.meas tran hold0_max_v MAX v(q2) FROM={ta1} TO={tb1}
.meas tran hold0_end_at0 FIND v(q2) AT={tb1}
.meas tran hold1_min_v MIN v(q2) FROM={ta2} TO={w2}
.meas tran hold1_end_at1 FIND v(q2) AT={w2}

* 3: the mux loop under the same stimulus (not asserted: a finding)
.meas tran mux_hold0_max_v MAX v(q3) FROM={ta1} TO={tb1}
.meas tran mux_hold0_end_v FIND v(q3) AT={tb1}
.meas tran mux_hold1_min_v MIN v(q3) FROM={ta2} TO={w2}
.meas tran mux_hold1_end_v FIND v(q3) AT={w2}

.control
set num_threads=1
.endc
.end
