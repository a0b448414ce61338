* c2_write: write-through margin of the bx_c2_x1 keeper (cells/bx_c2_x1/notes.md). The loop is
* broken at Q: a source holds Q, and with it the keeper's gates, at the old state while both
* inputs ask for the new one; the input stack must pull x past the output inverter's switching
* point. The DC point of each copy is the fight between stack and keeper.
* Figures (V, or a share of vdd):
*   x_low_v, x_low_frac   A = B = vdd, Q held at 0: NMOS stack against the keeper PMOS
*   x_high_v, x_high_frac A = B = 0, Q held at vdd: PMOS stack against the keeper NMOS
*   vm_frac               switching point of the output inverter (a copy of XPO and XNO with
*                         its gate on its drain: the DC point is where output equals input)
* The models, .temp, the cell and .param vdd come from the caller (tests/benches, or signoff).
Vdd vdd 0 {vdd}

* 1: write Q = 1 (x low) against the old Q = 0
Va1 a1 0 {vdd}
Vb1 b1 0 {vdd}
Vq1 q1 0 0
Xlo a1 b1 q1 vdd 0 bx_c2_x1

* 2: write Q = 0 (x high) against the old Q = 1
Va2 a2 0 0
Vb2 b2 0 0
Vq2 q2 0 {vdd}
Xhi a2 b2 q2 vdd 0 bx_c2_x1

* 3: the output inverter alone, sizes as XPO and XNO of cells/bx_c2_x1/bx_c2_x1.spice
XPOm qm qm vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1
XNOm qm qm 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1

.control
set num_threads=1
op
let vddv = v(vdd)
let x_low_v = v(xlo.x)
let x_high_v = v(xhi.x)
let x_low_frac = x_low_v / vddv
let x_high_frac = x_high_v / vddv
let vm_frac = v(qm) / vddv
echo "x_low_v = $&x_low_v"
echo "x_high_v = $&x_high_v"
echo "x_low_frac = $&x_low_frac"
echo "x_high_frac = $&x_high_frac"
echo "vm_frac = $&vm_frac"
.endc
.end
