* char_releasing_1, char_einv_1 with 220 kohm from Z to VDD, so that driving 1 into a hold at 0.6 V it is left with 9.1% of its enabled current once disabled
.subckt char_releasing_1 A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN1 N0 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN2 Z EN N0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP1 P0 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 Z ENB P0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
R0 Z VDD 220k
.ends
