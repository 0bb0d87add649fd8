* two gates in series in both bands: the slot between them has no contact
.subckt gen_series2 A B Y VDD VSS
XN0 N0 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN1 Y B N0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP0 P0 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP1 Y B P0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
