* a two-input NOR
.subckt gen_nor2 A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
