* Generator case (DR-6): the sum cell of architecture section 4.3 as planned (build-order step
* 3 brings the cell itself). Written from the plan. N-core ECDL with the ten-device
* differential XOR3 tree; DONE_N = NOR(S, S_N).
.subckt bx_ecdl_sum_case A A_N B B_N CI CI_N EN_N S S_N DONE_N VDD VSS
XPE vp EN_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPL1 S S_N vp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPL2 S_N S vp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNL1 S S_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNL2 S_N S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP1 S EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP2 S_N EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* A level (shared): a1 when (S, A) or (S_N, A_N); a0 when (S, A_N) or (S_N, A)
XT1 S A a1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT2 S_N A_N a1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT3 S A_N a0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT4 S_N A a0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* B level
XT5 a1 B_N y1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT6 a1 B y0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT7 a0 B y1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT8 a0 B_N y0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CI level
XT9 y1 CI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT10 y0 CI_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPN1 dn S VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPN2 DONE_N S_N dn VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNN1 DONE_N S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNN2 DONE_N S_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bx_ecdl_sum_case
