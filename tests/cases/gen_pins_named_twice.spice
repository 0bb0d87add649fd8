* a NAND2 whose second n device reuses the first one's name
.subckt gen_pins_named_twice A B Y VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN0 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
