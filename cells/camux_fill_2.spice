* camux_fill_2
.subckt camux_fill_2 VDD VSS
.ends
