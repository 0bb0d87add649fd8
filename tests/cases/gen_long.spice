* a weak inverter with long channels, driving a minimum one
.subckt gen_long A Y Z VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.50u
XP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.50u
XN1 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
