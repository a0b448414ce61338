* Generator case: a stack of three NMOS fingers across two inner nodes, n1 and n2, a pull-down
* with no pull-up. The middle finger shares both its columns: it has no strip at all.
.subckt series_three A B C Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 n1 B n2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN3 n2 C VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends series_three
