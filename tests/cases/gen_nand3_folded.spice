* a three-input NAND whose n devices fold in two, so both series nodes are strapped
.subckt gen_nand3_folded A B C Y VDD VSS
XN0 Y A N0 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN1 N0 B N1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN2 N1 C VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends
