* bx_ecdl_sum_x1: N-core ECDL sum cell, S = A xor B xor CI once enabled
* (bx336 library, schematic written directly, not from a layout; Self-Timed Arithmetic Structures in CMOS
* Differential Logic, chapter 3, figure 3.1(a); sections 4.2, 6.3.1, figure 6.1(b)).
* EN_N is the carry-in's DONE_N in the adder (bit 0: START_N).
* Tree from the truth-table method of section 7.2.2: cells/bx_ecdl_sum_x1/tree.md, device for device.
* Sizes and reasons: cells/bx_ecdl_sum_x1/notes.md.
.subckt bx_ecdl_sum_x1 A A_N B B_N CI CI_N EN_N S S_N DONE_N VDD VSS
* enable device
XPE  vp EN_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* cross-coupled latch, powered from vp
XPL1 S   S_N vp  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPL2 S_N S   vp  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XNL1 S   S_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNL2 S_N S   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* presets: both rails low while EN_N is high
XNP1 S   EN_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNP2 S_N EN_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* differential tree (tree.md): A pair at VSS, B pairs to the 01-list node n01 and the 10-list
* node n10, CI pairs at the rails
XTA   na   A    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTAN  nan  A_N  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTB1  n01  B    na  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTBN1 n10  B_N  na  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTB0  n10  B    nan VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTBN0 n01  B_N  nan VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTC1  S_N  CI   n01 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTCN1 S    CI_N n01 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTC0  S    CI   n10 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTCN0 S_N  CI_N n10 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* DONE_N = NOR(S, S_N) from the settled rails
XPN1 dn     S   VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPN2 DONE_N S_N dn  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XNN1 DONE_N S   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNN2 DONE_N S_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends bx_ecdl_sum_x1
