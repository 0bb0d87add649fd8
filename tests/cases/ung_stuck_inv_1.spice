* camux_inv_1 whose output is stuck low
.subckt camux_inv_1 A Y VDD VSS
rstuck Y VSS 1k
cgate A VSS 1f
.ends
