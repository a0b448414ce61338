* bx_tie_x1: tie-high and tie-low in one cell (bx336 library, schematic written directly, not derived from a layout)
* A cross-coupled pair: HI drives the NMOS gate, LO drives the PMOS gate. The only state that
* holds is HI = VDD, LO = VSS: in the other, both devices are off and their leakage pulls
* HI up and LO down. No input gate reaches a signal pin.
.subckt bx_tie_x1 HI LO VDD VSS
XMN LO HI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP HI LO VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
.ends bx_tie_x1
