* a three-state inverter: enable inverter and one stack
.subckt gen_einvn A TE_B Z VDD VSS
XN0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN1 N0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Z TE N0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 P0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Z TE_B P0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
