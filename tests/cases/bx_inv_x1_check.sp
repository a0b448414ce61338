* bx_inv_x1 check bench: a second simulation that tests/char/test_inverter.py sets beside the
* characteriser's figures. Its stimuli differ from char/characterise.py's decks: a periodic
* PULSE input that falls first, a 1 ps step, WHEN measures, a constant-current input for the
* capacitance, the leakage read on VSS, and the energy over a whole period.
* The test writes corner.sp (.lib and .temp) and params.sp (vdd, slew, cl, iin) beside it.
.include corner.sp
.include params.sp
.include bx_inv_x1.spice
.param ramp='slew/0.6' per=4n t0=0.5n

* 1: delay, transition and energy; A starts high, falls at t0, rises half a period later
vdd1 vdd1 0 'vdd'
vin1 a1 0 PULSE('vdd' 0 't0' 'ramp' 'ramp' 'per/2-ramp' 'per')
x1 a1 y1 vdd1 0 bx_inv_x1
c1 y1 0 'cl'
.meas tran tin_f WHEN v(a1)='vdd/2' FALL=1
.meas tran tout_r WHEN v(y1)='vdd/2' RISE=1
.meas tran tpd_r PARAM='tout_r-tin_f'
.meas tran t20_r WHEN v(y1)='0.2*vdd' RISE=1
.meas tran t80_r WHEN v(y1)='0.8*vdd' RISE=1
.meas tran tr_r PARAM='t80_r-t20_r'
.meas tran tin_r WHEN v(a1)='vdd/2' RISE=1
.meas tran tout_f WHEN v(y1)='vdd/2' FALL=1
.meas tran tpd_f PARAM='tout_f-tin_r'
.meas tran t80_f WHEN v(y1)='0.8*vdd' FALL=1
.meas tran t20_f WHEN v(y1)='0.2*vdd' FALL=1
.meas tran tf_f PARAM='t20_f-t80_f'
* third period: energy from VDD in its output-rise half, less the load's C vdd^2, and in its
* output-fall half (the test takes the leakage off)
.meas tran q3r INTEG i(vdd1) FROM='t0+2*per' TO='t0+2.5*per'
.meas tran q3f INTEG i(vdd1) FROM='t0+2.5*per' TO='t0+3*per'
.meas tran e_rise PARAM='-q3r*vdd-cl*vdd*vdd'
.meas tran e_fall PARAM='-q3f*vdd'

* 2: pin capacitance from a constant current into A from 1 ns: C = iin * t(0 -> vdd) / vdd;
*    rdc2 sets the DC point (gate leakage would float A) and takes under 0.1 % of iin
vdd2 vdd2 0 'vdd'
iin2 0 a2 PWL(0 0 1n 0 1.001n 'iin')
rdc2 a2 0 1e8
x2 a2 y2 vdd2 0 bx_inv_x1
c2 y2 0 'cl'
.meas tran tc WHEN v(a2)='vdd' RISE=1
.meas tran cin PARAM='iin*(tc-1.0005n)/vdd'

* 3: leakage with A low, read on the other terminals: what leaves by VSS and by the gate of A
*    (PMOS gate current into the driver) is what VDD gives
vdd3 vdd3 0 'vdd'
vss3 vss3 0 0
vin3 a3 0 0
x3 a3 y3 vdd3 vss3 bx_inv_x1
.meas tran ivss FIND i(vss3) AT=1n
.meas tran igate FIND i(vin3) AT=1n
.meas tran pleak PARAM='(ivss+igate)*vdd'

.tran 1p 13n 0 1p
.control
set num_threads=1
.endc
.end
