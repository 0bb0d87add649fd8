* char_skew_1, an inverter with a narrow pull-up, so that rise is far slower than fall
.subckt char_skew_1 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
