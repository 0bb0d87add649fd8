* a two-input NAND, for the column order
* camux: isolated n1
.subckt camux_nand2 A B Y VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
