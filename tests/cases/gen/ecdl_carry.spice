* Generator case (DR-6): the carry cell of architecture section 4.2 as planned, so that the
* widest cell's placement and routing model is sized before the cell is built (build-order
* step 3 brings the cell itself, its tree.md and its checks). Written from the plan.
* N-core ECDL: PMOS enable network, PMOS and NMOS cross-coupled latch, NMOS presets gated by
* START_N, differential NMOS trees, DONE_N = NOR(CO, CO_N).
.subckt bx_ecdl_carry_case A A_N B B_N CI CI_N DI_N START_N CO CO_N DONE_N VDD VSS
* enable: START_N in series with (A, B in series) | (A_N, B_N in series) | DI_N
XPS e1 START_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPA e2 A e1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPB vp B e2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPAN e3 A_N e1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPBN vp B_N e3 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPD vp DI_N e1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* latch
XPL1 CO CO_N vp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPL2 CO_N CO vp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNL1 CO CO_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNL2 CO_N CO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* presets
XNP1 CO START_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP2 CO_N START_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* tree under CO_N (maj = 1): A.B + (A^B).CI
XT1 CO_N A c1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT2 c1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT3 c1 B_N y1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT4 CO_N A_N c2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT5 c2 B y1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT6 y1 CI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* tree under CO (maj = 0): A_N.B_N + (A^B).CI_N
XT7 CO A_N d1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT8 d1 B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT9 d1 B y0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT10 CO A d2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT11 d2 B_N y0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT12 y0 CI_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* DONE_N = NOR(CO, CO_N)
XPN1 dn CO VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPN2 DONE_N CO_N dn VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNN1 DONE_N CO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNN2 DONE_N CO_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bx_ecdl_carry_case
