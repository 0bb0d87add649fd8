* gen_pins_renamed
.subckt gen_pins_renamed IN Y VDD VSS
XN0 Y IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
