* an inverter whose n width was written without its unit, so in metres
.subckt gen_pins_metres A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
