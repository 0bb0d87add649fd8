* char_einv_1, a three-state inverter enabled by EN, with a narrow pull-up so that rise is far slower than fall
.subckt char_einv_1 A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN1 N0 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN2 Z EN N0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP1 P0 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 Z ENB P0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
