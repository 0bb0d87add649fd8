* camux_bad: no .ends
.subckt camux_bad A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
