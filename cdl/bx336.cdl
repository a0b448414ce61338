* bx336 cell library, CDL. Written by tools/cdl.py from cells/*/*.spice; do not edit.

************************************************************************
* Library Name: bx336
* Cell Name:    bx_inv_x1
* From:         cells/bx_inv_x1/bx_inv_x1.spice
************************************************************************

.SUBCKT bx_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS

************************************************************************
* Library Name: bx336
* Cell Name:    bx_tie_x1
* From:         cells/bx_tie_x1/bx_tie_x1.spice
************************************************************************

.SUBCKT bx_tie_x1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN LO HI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP HI LO VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
.ENDS

************************************************************************
* Library Name: bx336
* Cell Name:    bx_tap
* From:         cells/bx_tap/bx_tap.spice
************************************************************************

.SUBCKT bx_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Library Name: bx336
* Cell Name:    bx_c2_x1
* From:         cells/bx_c2_x1/bx_c2_x1.spice
************************************************************************

.SUBCKT bx_c2_x1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MP1 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MP2 x B p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2 x B n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPK x Q VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1
MNK x Q VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
MPO Q x VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MNO Q x VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ENDS
