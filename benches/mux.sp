* camux_sspdmux8_1 at 1 GHz: the four DYN1 cases on the slowest path, then the S1 case from both values of Z
*
* CLK rises at 1, 2, ... 9 ns and falls half a period later. D and S move only while CLK is low.
*   edge at  1 ns  start, no path on           Z = 0
*   edge at  2 ns  Case 1, path 7 on            Z rises
*   edge at  3 ns  Case 2, path 7 on            Z holds 1
*   edge at  4 ns  Case 3, path 7 off           Z falls
*   edge at  5 ns  Case 4, no path on           Z holds 0
*   edge at  6 ns  S1 from Z = 0: a D0 pulse under S0 in the low phase empties DYN2, no path on at the edge
*   edge at  7 ns  Case 1, path 0 on            Z rises
*   edge at  8 ns  S1 from Z = 1: D0 falls late in the low phase, DYN2 is empty, no path on at the edge
*   edge at  9 ns  Case 4                       Z holds 0
* A clock stopped low for microseconds leaks DYN2 empty and ends in the state that the D0 pulse
* leaves, so the leak itself is not simulated.
* Path 7 stands for the slowest path; on the schematic every path is alike.
* want_cN is the value that Z must hold at the end of cycle N, and held_cN = 1 where Z must not
* move at all in that cycle; benches/mux.tcl judges them.

.param slew = 50p
.param dslew = 40p

vcell vddcell 0 {vdd}
vload vddload 0 {vdd}
vss vss 0 0

vclk clk 0 pulse(0 {vdd} 1n {slew} {slew} {0.5n - slew} 1n)
vs7 s7 0 pwl(0 0 1.6n 0 {1.6n + dslew} {vdd} 5.55n {vdd} {5.55n + dslew} 0)
vd7 d7 0 pwl(0 0 1.6n 0 {1.6n + dslew} {vdd} 3.6n {vdd} {3.6n + dslew} 0)
vs0 s0 0 pwl(0 0 5.55n 0 {5.55n + dslew} {vdd})
vd0 d0 0 pwl(0 0 5.55n 0 {5.55n + dslew} {vdd} 5.87n {vdd} {5.87n + dslew} 0 6.6n 0 {6.6n + dslew} {vdd} 7.87n {vdd} {7.87n + dslew} 0)
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

xdut d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 clk z vddcell vss camux_sspdmux8_1

* 2FO4 load: two inverters, each driving four
xl1 z y1 vddload vss camux_inv_1
xl2 z y2 vddload vss camux_inv_1
xf1 y1 f1 vddload vss camux_inv_1
xf2 y1 f2 vddload vss camux_inv_1
xf3 y1 f3 vddload vss camux_inv_1
xf4 y1 f4 vddload vss camux_inv_1
xf5 y2 f5 vddload vss camux_inv_1
xf6 y2 f6 vddload vss camux_inv_1
xf7 y2 f7 vddload vss camux_inv_1
xf8 y2 f8 vddload vss camux_inv_1

.ic v(xdut.dyn1)={vdd} v(xdut.dyn2)={vdd / 2} v(z)=0
.tran 5p 10n

* expected values
.meas tran want_c1 param='0'
.meas tran want_c2 param='1'
.meas tran want_c3 param='1'
.meas tran want_c4 param='0'
.meas tran want_c5 param='0'
.meas tran want_c6 param='0'
.meas tran want_c7 param='1'
.meas tran want_c8 param='0'
.meas tran want_c9 param='0'
.meas tran held_c1 param='0'
.meas tran held_c2 param='0'
.meas tran held_c3 param='1'
.meas tran held_c4 param='0'
.meas tran held_c5 param='1'
.meas tran held_c6 param='1'
.meas tran held_c7 param='0'
.meas tran held_c8 param='0'
.meas tran held_c9 param='1'
.meas tran supply find v(vddcell) at=0.5n

* Z at the end of each evaluation, and its range over the low phase and the whole cycle
.meas tran z_end_c1 find v(z) at=1.49n
.meas tran z_end_c2 find v(z) at=2.49n
.meas tran z_end_c3 find v(z) at=3.49n
.meas tran z_end_c4 find v(z) at=4.49n
.meas tran z_end_c5 find v(z) at=5.49n
.meas tran z_end_c6 find v(z) at=6.49n
.meas tran z_end_c7 find v(z) at=7.49n
.meas tran z_end_c8 find v(z) at=8.49n
.meas tran z_end_c9 find v(z) at=9.49n
.meas tran z_low_min_c1 min v(z) from=1.5n to=2n
.meas tran z_low_min_c2 min v(z) from=2.5n to=3n
.meas tran z_low_min_c3 min v(z) from=3.5n to=4n
.meas tran z_low_min_c4 min v(z) from=4.5n to=5n
.meas tran z_low_min_c5 min v(z) from=5.5n to=6n
.meas tran z_low_min_c6 min v(z) from=6.5n to=7n
.meas tran z_low_min_c7 min v(z) from=7.5n to=8n
.meas tran z_low_min_c8 min v(z) from=8.5n to=9n
.meas tran z_low_min_c9 min v(z) from=9.5n to=10n
.meas tran z_low_max_c1 max v(z) from=1.5n to=2n
.meas tran z_low_max_c2 max v(z) from=2.5n to=3n
.meas tran z_low_max_c3 max v(z) from=3.5n to=4n
.meas tran z_low_max_c4 max v(z) from=4.5n to=5n
.meas tran z_low_max_c5 max v(z) from=5.5n to=6n
.meas tran z_low_max_c6 max v(z) from=6.5n to=7n
.meas tran z_low_max_c7 max v(z) from=7.5n to=8n
.meas tran z_low_max_c8 max v(z) from=8.5n to=9n
.meas tran z_low_max_c9 max v(z) from=9.5n to=10n
.meas tran z_min_c3 min v(z) from=3n to=4n
.meas tran z_max_c3 max v(z) from=3n to=4n
.meas tran z_min_c5 min v(z) from=5n to=6n
.meas tran z_max_c5 max v(z) from=5n to=6n
.meas tran z_min_c6 min v(z) from=6n to=7n
.meas tran z_max_c6 max v(z) from=6n to=7n
.meas tran z_min_c9 min v(z) from=9n to=10n
.meas tran z_max_c9 max v(z) from=9n to=10n

* CLK to Z in Case 1 (rise) and Case 3 (fall)
.meas tran clk_z_rise trig v(clk) val={vdd / 2} td=1.9n rise=1 targ v(z) val={vdd / 2} td=1.9n rise=1
.meas tran clk_z_fall trig v(clk) val={vdd / 2} td=3.9n rise=1 targ v(z) val={vdd / 2} td=3.9n fall=1

* the cell's own supply over one Case 2 and one Case 4 cycle, and while path 7 waits for the
* edge of Case 1 with CLK low and Z low
.meas tran low_phase_current avg i(vcell) from=1.7n to=1.95n
.meas tran case2_charge integ i(vcell) from=3n to=4n
.meas tran case4_charge integ i(vcell) from=5n to=6n
.end
