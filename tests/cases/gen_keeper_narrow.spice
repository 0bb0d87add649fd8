* an inverter with a keeper 0.15 um wide, narrower than a contact and its enclosure
.subckt gen_keeper_narrow A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 A Y VDD VDD sg13_lv_pmos w=0.15u l=1.00u ng=1
.ends
