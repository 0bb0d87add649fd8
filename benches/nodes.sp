* camux_sspdmux8_1 node capacitance of DYN1 and DYN2 by charge, at the S1 bias
*
* CLK is low, S0 is high and every D is low, as at the rising edge that follows a D0 pulse under
* S0 (the S1 case), so the series node of path 0 hangs on DYN2. DYN1 is held at VDD and DYN2 at 0
* by sources on the two nets. Each node in turn is stepped by dv in
* 1 ps, and the charge that its source delivers over the step, less the source's steady current, over
* dv is the node's capacitance: devices and wiring alike, on the schematic and the extracted netlist.

.param dv = 0.05
.param rise = 1p

vcell vddcell 0 {vdd}
vss vss 0 0
vclk clk 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0

xdut d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 clk z vddcell vss camux_sspdmux8_1
xl1 z y1 vddcell vss camux_inv_1
xl2 z y2 vddcell vss camux_inv_1

* DYN1 steps down at 100 ps, DYN2 up at 300 ps
vdyn1 xdut.dyn1 0 pwl(0 {vdd} 100p {vdd} {100p + rise} {vdd - dv})
vdyn2 xdut.dyn2 0 pwl(0 0 300p 0 {300p + rise} {dv})

.tran 0.1p 400p
.meas tran dyn1_steady find i(vdyn1) at=99p
.meas tran dyn1_charge integ i(vdyn1) from=100p to={102p}
.meas tran dyn2_steady find i(vdyn2) at=299p
.meas tran dyn2_charge integ i(vdyn2) from=300p to={302p}
.meas tran c_dyn1_ff param='1e15 * (dyn1_charge - dyn1_steady * 2p) / dv'
.meas tran c_dyn2_ff param='1e15 * (dyn2_steady * 2p - dyn2_charge) / dv'
.meas tran sspd_dyn1_share_pct param='100 * c_dyn1_ff / c_dyn2_ff'
.end
