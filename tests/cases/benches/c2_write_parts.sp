* c2_write_parts: the two sides of the x_low fight in benches/c2_write.sp, each alone
* Sizes as XPK, XN1 and XN2 of cells/bx_c2_x1/bx_c2_x1.spice. The models, .temp and .param vdd
* come from the caller (tests/benches/test_c2_write.py).
* Figures: i_keeper in A (keeper PMOS, gate at 0, drain at 0, so V_SD = vdd), r_stack in ohm
* (NMOS stack, both gates at vdd, 10 mV across).
Vdd vdd 0 {vdd}

* keeper PMOS as with Q = 0
Vk k 0 0
XPKm k 0 vdd vdd sg13_lv_pmos w=0.30u l=0.80u ng=1

* NMOS stack as with A = B = vdd, XN2m next to x
Vs s 0 10m
XN2m s vdd n1 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XN1m n1 vdd 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1

.control
set num_threads=1
op
* a source's current is read into its positive terminal: the keeper's enters Vk there, the
* stack's leaves Vs
let i_keeper = i(Vk)
let r_stack = 0.01 / -i(Vs)
echo "i_keeper = $&i_keeper"
echo "r_stack = $&r_stack"
.endc
.end
