* camux_fill_1
.subckt camux_fill_1 VDD VSS
.ends
