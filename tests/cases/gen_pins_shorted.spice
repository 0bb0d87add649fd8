* an inverter whose n device has drain and source on Y
.subckt gen_pins_shorted A Y VDD VSS
XN0 Y A Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
