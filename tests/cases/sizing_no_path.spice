* camux_sspdmux8_1
* XM1 and the path devices left out
.subckt camux_sspdmux8_1 D7 S7 CLK B Z VDD VSS
XM5 DYN1 CLK DYN2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
XM2 DYN1 Z VDD VDD sg13_lv_pmos w=360n l=0.13u
.ends
