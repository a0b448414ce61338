* bx_c2_x1: static 2-input Muller C-element with a weak keeper (bx336 library, schematic written
* directly, not from a layout; architecture section 4.4). Q follows A and B when they agree and holds otherwise.
* x is the inverted state: a PMOS stack pulls it up when A = B = 0, an NMOS stack pulls it down
* when A = B = 1; a weak inverter from Q keeps it; an inverter drives Q from it.
* Sizing and the keeper ratio: cells/bx_c2_x1/notes.md.
.subckt bx_c2_x1 A B Q VDD VSS
XP1 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XP2 x B p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 x B n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPK x Q VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1
XNK x Q VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XPO Q x VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XNO Q x VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends bx_c2_x1
