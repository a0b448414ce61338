* Generator case: a two-finger series stack in each row, the core of a C-element without its
* keeper. p1 and n1 join only the two fingers of their stack: where the fingers share their
* column, it has no contact and the gates stand at the uncontacted pitch.
.subckt series_stack A B Y VDD VSS
XP1 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XP2 Y B p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 Y B n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends series_stack
