* camux_sspdmux8_1, sized by: tclsh study/sizing.tcl -netlist cells/camux_sspdmux8_1.spice -k 0.55 -load build/extracted/camux_inv_1.spice -out cells/camux_sspdmux8_1.spice
* camux: isolated DYN1
* camux: heavy DYN2
.subckt camux_sspdmux8_1 D0 D1 D2 D3 D4 D5 D6 D7 S0 S1 S2 S3 S4 S5 S6 S7 CLK Z VDD VSS
* pull-down paths, select on the DYN2 side
XSEL0 DYN2 S0 P0 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT0 P0 D0 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL1 DYN2 S1 P1 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT1 P1 D1 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL2 DYN2 S2 P2 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT2 P2 D2 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL3 DYN2 S3 P3 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT3 P3 D3 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL4 DYN2 S4 P4 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT4 P4 D4 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL5 DYN2 S5 P5 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT5 P5 D5 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL6 DYN2 S6 P6 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT6 P6 D6 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XSEL7 DYN2 S7 P7 VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XDAT7 P7 D7 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
* isolation, pull-up, keeper, feedthrough drain
XM5 DYN1 CLK DYN2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
XM1 DYN1 B VDD VDD sg13_lv_pmos w=0.535u l=0.13u ng=1
XM2 DYN1 Z VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1
XM3 DYN1 Z FEED VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XM4 FEED CLKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* output inverter
XOUTN Z DYN1 VSS VSS sg13_lv_nmos w=1.27u l=0.13u ng=2
XOUTP Z DYN1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* hold sense: HB trips near mid-rail, H is DYN1 restored
XHBN HB DYN1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
XHBP HB DYN1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XHN H HB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XHP H HB VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
* inverted clock
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
* pulse generator: N1 = NOR(CLK, H), two inverters to CCLK_I
XNORN1 N1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNORN2 N1 H VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNORP1 NORP CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNORP2 N1 H NORP VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XINV1N N2 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XINV1P N2 N1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XINV2N CCLK_I N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XINV2P CCLK_I N2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* G2: CCLK_D rises with CLK while H is low and falls only with CLKB
XG2N1 CCLK_D N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG2N2 CCLK_D H G2N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG2N3 G2N CLKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XG2P1 G2P N1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XG2P2 CCLK_D H G2P VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* G1: B = !(CLK & CCLK_I | H & CCLK_D)
XG1N1 B CLK G1A VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
XG1N2 G1A CCLK_I VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
XG1N3 B H G1C VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
XG1N4 G1C CCLK_D VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
XG1P1 G1P CLK VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XG1P2 G1P CCLK_I VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XG1P3 B H G1P VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XG1P4 B CCLK_D G1P VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
.ends
