* bx_inv_x1, extracted by Magic; build/extracted/bx_inv_x1.spice as the leakage test compares it
.subckt bx_inv_x1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.374p pd=2.88u as=0.374p ps=2.88u w=1.1u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 9.59e-18
Cw1 A VDD 5.419e-17
Cw2 A VSS 3.54e-17
Cw3 A VSS 1.5136e-16
Cw4 A Y 8.138e-17
Cw5 VDD VSS 2.52e-18
Cw6 VDD VSS 3.01e-18
Cw7 VDD VSS 9.158e-17
Cw8 VDD Y 3.949e-17
Cw9 VDD Y 1.1995e-16
Cw10 VSS Y 1.3186e-16
Cw11 VSS Y 1.7279e-16
.ends bx_inv_x1
