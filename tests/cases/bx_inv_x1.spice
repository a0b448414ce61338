* bx_inv_x1: hand netlist for the characteriser's tests, written until `signoff extract`
* gives the real one (same ports and device sizes as cells/bx_inv_x1; no parasitics).
.subckt bx_inv_x1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ends bx_inv_x1
