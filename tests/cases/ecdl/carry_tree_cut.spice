* deliberate test bug, an input of tests/tools/test_switch_level.py: bx_ecdl_carry_x1 with
* its NMOS tree cut at the 01-list node nm. XTC (CO_N, gated by CI) has its source on a node of
* its own, nmc; the vectors A != B, CI = 1 lose their path to CO_N and no tree conducts. The
* same cut as tests/faults/tree_cut.patch. Must fail.
.subckt bx_ecdl_carry_x1 A A_N B B_N CI CI_N DI_N START_N CO CO_N DONE_N VDD VSS
* enable network: START_N (at VDD) in series with [A, B] | [A_N, B_N] | [DI_N]; three in series at most
XPS  e1 START_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPA  e2 A       e1  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPB  vp B       e2  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPAN e3 A_N     e1  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPBN vp B_N     e3  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPD  vp DI_N    e1  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* cross-coupled latch, powered from vp
XPL1 CO   CO_N vp  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPL2 CO_N CO   vp  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XNL1 CO   CO_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNL2 CO_N CO   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* presets: both rails low while START_N is high
XNP1 CO   START_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNP2 CO_N START_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* differential tree (tree.md): A pair at VSS, B pairs, the 01-list node nm, CI pair at the rails
XTA   na   A    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTAN  nan  A_N  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTB1  CO_N B    na  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTBN1 nm   B_N  na  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTB0  nm   B    nan VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTBN0 CO   B_N  nan VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTC   CO_N CI   nmc VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XTCN  CO   CI_N nm  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* DONE_N = NOR(CO, CO_N) from the settled rails
XPN1 dn     CO   VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XPN2 DONE_N CO_N dn  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XNN1 DONE_N CO   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNN2 DONE_N CO_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends bx_ecdl_carry_x1
