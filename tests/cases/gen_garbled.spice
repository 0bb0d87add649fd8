* camux_bad: a transistor line with its nets cut short
.subckt camux_bad A Y VDD VSS
XN0 Y A VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
