* a two-input multiplexer as an AOI22 and an inverter: at its least width the
* select and its complement both cross the channel, which has two tracks
.subckt gen_unroutable A0 A1 S X VDD VSS
XN0 SB S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 SB S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN1 N0 SB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN2 Y A0 N0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN3 Y A1 N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN4 N1 S VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP1 M A0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP2 M SB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP3 Y A1 M VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP4 Y S M VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN5 X Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 X Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
