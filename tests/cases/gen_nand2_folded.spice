* a two-input NAND whose n devices fold in two, so the series node is strapped
.subckt gen_nand2_folded A B Y VDD VSS
XN0 N0 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XN1 Y B N0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
