* a non-inverting buffer whose n device passes VDD to Y and whose p device passes VSS
.subckt gen_pins_n_on_vdd A Y VDD VSS
XN0 VDD A Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VSS VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
