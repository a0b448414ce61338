* tree_cut_tran: the tree_cut fault (tests/faults/tree_cut.patch, the same cut as
* carry_tree_cut.spice) resolves wrongly in a transient of the schematic netlist (DR-7).
* Three copies, each with C = 2 fF on CO, CO_N and DONE_N; START_N falls at 1 ns and DI_N
* (the carry-in's DONE_N) 1 ns later, as in a waiting bit:
*   xr  intact cell,  A = 1, B = 0, CI = 1  (maj = 1)
*   xw  cut cell,     A = 1, B = 0, CI = 1  (maj = 1: the lost vector)
*   xl  cut cell,     A = 0, B = 1, CI = 1  (maj = 1: the other lost vector)
* Run from a folder holding the kit's .spiceinit, PDK=ihp-sg13g2:
*   ngspice -b tests/cases/ecdl/tree_cut_tran.sp  (corner: edit the .lib line, vdd and .temp)
* Figures: co_* and con_* in V at 4 ns.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include ../../../cells/bx_ecdl_carry_x1/bx_ecdl_carry_x1.spice
* the cut copy, renamed
.subckt cut A A_N B B_N CI CI_N DI_N START_N CO CO_N DONE_N VDD VSS
XPS  e1 START_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPA  e2 A       e1  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPB  vp B       e2  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPAN e3 A_N     e1  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPBN vp B_N     e3  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPD  vp DI_N    e1  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPL1 CO   CO_N vp  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPL2 CO_N CO   vp  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XNL1 CO   CO_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNL2 CO_N CO   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNP1 CO   START_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNP2 CO_N START_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTA   na   A    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTAN  nan  A_N  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTB1  CO_N B    na  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTBN1 nm   B_N  na  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTB0  nm   B    nan VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTBN0 CO   B_N  nan VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTC   CO_N CI   nmc VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTCN  CO   CI_N nm  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPN1 dn     CO   VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPN2 DONE_N CO_N dn  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XNN1 DONE_N CO   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNN2 DONE_N CO_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends cut

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vst st 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vdi di 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
*   A  A_N B  B_N CI CI_N DI_N START_N CO  CO_N  DONE_N VDD VSS
xr  hi lo  lo hi  hi lo   di   st      cor conr  dnr    vdd 0 bx_ecdl_carry_x1
xw  hi lo  lo hi  hi lo   di   st      cow conw  dnw    vdd 0 cut
xl  lo hi  hi lo  hi lo   di   st      col conl  dnl    vdd 0 cut
C1 cor 0 2f
C2 conr 0 2f
C3 dnr 0 2f
C4 cow 0 2f
C5 conw 0 2f
C6 dnw 0 2f
C7 col 0 2f
C8 conl 0 2f
C9 dnl 0 2f

.tran 1p 4n
.meas tran co_r   find v(cor)  at=4n
.meas tran con_r  find v(conr) at=4n
.meas tran co_w   find v(cow)  at=4n
.meas tran con_w  find v(conw) at=4n
.meas tran co_l   find v(col)  at=4n
.meas tran con_l  find v(conl) at=4n
.meas tran tdone_r trig v(di) val={vdd/2} fall=1 targ v(dnr) val={vdd/2} fall=1
.meas tran tdone_w trig v(di) val={vdd/2} fall=1 targ v(dnw) val={vdd/2} fall=1
.control
set num_threads=1
.endc
.end
