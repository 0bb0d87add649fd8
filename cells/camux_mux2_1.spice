* camux_mux2_1
* select and complement in series with each data input, in both bands, then an output inverter
.subckt camux_mux2_1 A0 A1 S X VDD VSS
XN0 SB S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP0 SB S VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1
XN1 N0 SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y A0 N0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y A1 N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 N1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 P0 S VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP2 Y A0 P0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP3 Y A1 P1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP4 P1 SB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN5 X Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 X Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
