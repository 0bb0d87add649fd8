* camux_sspdmux8_1
* XM2 drawn as an nMOS
.subckt camux_sspdmux8_1 D7 S7 CLK B Z VDD VSS
XSEL7 DYN2 S7 P7 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT7 P7 D7 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XM5 DYN1 CLK DYN2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
XM1 DYN1 B VDD VDD sg13_lv_pmos
+ w=0.53u l=0.13u ng=1
XM2 DYN1 Z VDD VDD sg13_lv_nmos w=360n l=0.13u
.ends
