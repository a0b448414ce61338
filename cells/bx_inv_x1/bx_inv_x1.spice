* bx_inv_x1: static CMOS inverter, Y = !A (bx336 library, schematic written directly, not derived from a layout)
* Sizes: NMOS 0.74 um as sg13g2_inv_1; PMOS 1.10 um, the tallest finger the bx336 row holds.
.subckt bx_inv_x1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ends bx_inv_x1
