* camux_ebufn_2
* input and enable inverters, then two three-state inverter stacks in parallel, with
* the data input next to the output and the enable next to the rails
.subckt camux_ebufn_2 A TE_B Z VDD VSS
XN0 AB A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP0 AB A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN1 TE TE_B VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
XP1 TE TE_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XN2 N0 TE VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN3 Z AB N0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN4 N1 TE VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN5 Z AB N1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XP2 P0 TE_B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XP3 Z AB P0 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XP4 P1 TE_B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XP5 Z AB P1 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ends
