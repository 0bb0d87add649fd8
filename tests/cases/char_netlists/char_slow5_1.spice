* char_slow5_1, char_inv_1 driving Y through 18k into 100 fF inside the cell, a time constant of
* about 2.1 ns, so that Y settles to 1% of the rail only after the characteriser's fifth doubling of its wait
.subckt char_slow5_1 A Y VDD VSS
XN0 D A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 D A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
R0 D Y 18k
C0 Y VSS 100f
.ends
