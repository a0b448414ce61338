* Generator case: the stacks of series_stack with fingers of two widths in each row. Fingers of
* different widths share no diffusion column, so p1 and n1 keep a contacted strip on each finger.
.subckt series_unequal A B Y VDD VSS
XP1 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XP2 Y B p1 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 Y B n1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ends series_unequal
