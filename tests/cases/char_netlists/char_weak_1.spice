* char_weak_1, char_einv_1 driving Z through 603 kohm, so that enabled it drives 0.976 uA (Z=1) and 0.994 uA (Z=0) into a hold at 0.6 V
.subckt char_weak_1 A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN1 N0 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN2 D EN N0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP1 P0 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 D ENB P0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
R0 D Z 603k
.ends
