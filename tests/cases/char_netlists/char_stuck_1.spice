* char_stuck_1, an output held at VDD that never falls
.subckt char_stuck_1 A Y VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
R0 Y VDD 100
.ends
