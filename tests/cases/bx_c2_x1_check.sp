* bx_c2_x1 check bench: a second simulation that tests/char/test_char_c2.py sets beside the
* characteriser's A->Q figures. Its stimulus differs from char/sequential.py's decks: the start
* state is set by .ic on Q, not by driving the inputs through a forcing vector; the side input B
* is constant from t = 0 (it never switches); A is a PULSE; a 1 ps step; WHEN measures.
* The test writes corner.sp (.lib and .temp) and params.sp (vdd, slew, cl) beside it and copies
* the cell's netlist as bx_c2_x1.spice.
.include corner.sp
.include params.sp
.include bx_c2_x1.spice
.param ramp='slew/0.6' t0=0.5n

* 1: Q = 0 held with A = 0, B = 1; A rises at t0: Q rises (arc A->Q when "B")
vdd1 vdd1 0 'vdd'
va1 a1 0 PULSE(0 'vdd' 't0' 'ramp' 'ramp' 10n 20n)
vb1 b1 0 'vdd'
x1 a1 b1 q1 vdd1 0 bx_c2_x1
c1 q1 0 'cl'
.meas tran tin_r WHEN v(a1)='vdd/2' RISE=1
.meas tran tout_r WHEN v(q1)='vdd/2' RISE=1
.meas tran tpd_r PARAM='tout_r-tin_r'
.meas tran t20_r WHEN v(q1)='0.2*vdd' RISE=1
.meas tran t80_r WHEN v(q1)='0.8*vdd' RISE=1
.meas tran tr_r PARAM='t80_r-t20_r'
.meas tran q1_start FIND v(q1) AT='t0'

* 2: Q = 1 held with A = 1, B = 0; A falls at t0: Q falls (arc A->Q when "!B")
vdd2 vdd2 0 'vdd'
va2 a2 0 PULSE('vdd' 0 't0' 'ramp' 'ramp' 10n 20n)
vb2 b2 0 0
x2 a2 b2 q2 vdd2 0 bx_c2_x1
c2 q2 0 'cl'
.meas tran tin_f WHEN v(a2)='vdd/2' FALL=1
.meas tran tout_f WHEN v(q2)='vdd/2' FALL=1
.meas tran tpd_f PARAM='tout_f-tin_f'
.meas tran t80_f WHEN v(q2)='0.8*vdd' FALL=1
.meas tran t20_f WHEN v(q2)='0.2*vdd' FALL=1
.meas tran tf_f PARAM='t20_f-t80_f'
.meas tran q2_start FIND v(q2) AT='t0'

.ic v(q1)=0 v(q2)={vdd}
.tran 1p 3n 0 1p
.control
set num_threads=1
.endc
.end
