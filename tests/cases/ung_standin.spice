* Stand-in for camux_sspdmux8_1: Z follows D0 through the clean cycles, then answers D0 by a known law
.subckt camux_sspdmux8_1 D0 D1 D2 D3 D4 D5 D6 D7 S0 S1 S2 S3 S4 S5 S6 S7 CLK Z VDD VSS
bz Z VSS v = time < 2.5n ? {ung_clean} * v(D0, VSS) : min(v(VDD, VSS) - {ung_short}, max(0, {ung_gain} * (v(D0, VSS) - {ung_offset})))
.ends
