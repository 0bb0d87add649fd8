* char_xor2_1, an AOI22 exclusive-or whose inverter on A is slow, so that A is far slower with B low than with B high
.subckt char_xor2_1 A B Y VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
XP0 AN A VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1
XN1 BN B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 BN B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN2 Y A N0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN3 N0 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN4 Y AN N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN5 N1 BN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP2 M A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP3 M B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP4 Y AN M VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP5 Y BN M VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
