* camux_tap_1
.subckt camux_tap_1 VDD VSS
.ends
