* char_held_1, char_einv_1 with its enable devices always on, so that Z is never released
.subckt char_held_1 A EN Z VDD VSS
XN1 N0 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN2 Z VDD N0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP1 P0 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 Z VSS P0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN3 VSS EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends
