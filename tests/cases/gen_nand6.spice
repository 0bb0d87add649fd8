* a six-input NAND with every device folded in two: twelve columns
.subckt gen_nand6 A B C D E F Y VDD VSS
XN0 Y A N0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN1 N0 B N1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN2 N1 C N2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN3 N2 D N3 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN4 N3 E N4 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN5 N4 F VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP4 Y E VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP5 Y F VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
.ends
