* camux_sspdmux8_1 unity noise gain: a noise pulse on D0 under S0 while the cell evaluates with Z = 0
*
* The pulse is as wide as the 20% to 80% transition of camux_inv_1 driving four camux_inv_1, which
* this deck measures on its own chain (xshape, xinv, four loads) in a quiet first run. We take the
* slower of the two output edges, because a wider pulse removes more charge from DYN2 and DYN1 and
* so gives the lower, safe figure. It is the rising edge at fs_hot, where the PMOS is slow, and that
* is also the edge of an aggressor that couples a positive glitch onto a low data net.
*
* The noise pulse is a triangle that rises for one pulse width and falls for the next, so it is one
* pulse width wide at half its amplitude. A coupled glitch climbs while its aggressor switches and
* is pulled back by the victim's driver at a similar rate, so it has no flat top.
*
* CLK rises at 1, 2 and 3 ns. Cycle 1 evaluates D0 high (Z rises), cycle 2 evaluates D0 low (the
* precharge pulse brings DYN1 back and Z falls), and the noise pulse peaks at 3.25 ns, in the middle
* of the third evaluation. The other seven paths hold D high and S low for the most leakage. A cell
* that misses either clean cycle prints no figure, because a cell that never evaluates would
* otherwise pass as immune.
*
* The search bisects the amplitude between 0 and the supply, a fixed number of times. Z follows the
* pulse where its peak disturbance reaches the amplitude, or where Z comes within 1% of the supply:
* Z cannot pass its own rail, so near the supply a flipped Z can fall a hair short of the amplitude.
* Where the full supply on D0 leaves Z short of both, the cell is immune to this pulse and the
* bench prints the supply.

.param slew = 50p
.param amp = 0
.param width = 100p
.param peak = 3.25n

vcell vddcell 0 {vdd}
vload vddload 0 {vdd}
vinv vddinv 0 {vdd}
vss vss 0 0

* transition probe: a shaping stage with a fanout of four drives xinv, which drives four
vin in 0 pwl(0 0 0.2n 0 {0.2n + slew} {vdd} 0.6n {vdd} {0.6n + slew} 0)
xshape in a vddinv vss camux_inv_1
xshape1 a a1 vddinv vss camux_inv_1
xshape2 a a2 vddinv vss camux_inv_1
xshape3 a a3 vddinv vss camux_inv_1
xinv a y vddinv vss camux_inv_1
xinv1 y y1 vddinv vss camux_inv_1
xinv2 y y2 vddinv vss camux_inv_1
xinv3 y y3 vddinv vss camux_inv_1
xinv4 y y4 vddinv vss camux_inv_1

* cell under test
vclk clk 0 pulse(0 {vdd} 1n {slew} {slew} {0.5n - slew} 1n)
vs0 s0 0 {vdd}
vd0 d0 0 pwl(0 0 0.6n 0 {0.6n + slew} {vdd} 1.6n {vdd} {1.6n + slew} 0 {peak - width} 0 {peak} {amp} {peak + width} 0)
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
vd6 d6 0 {vdd}
vd7 d7 0 {vdd}

xdut d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 clk z vddcell vss camux_sspdmux8_1

* 2FO4 load: two inverters, each driving four
xl1 z z1 vddload vss camux_inv_1
xl2 z z2 vddload vss camux_inv_1
xf1 z1 f1 vddload vss camux_inv_1
xf2 z1 f2 vddload vss camux_inv_1
xf3 z1 f3 vddload vss camux_inv_1
xf4 z1 f4 vddload vss camux_inv_1
xf5 z2 f5 vddload vss camux_inv_1
xf6 z2 f6 vddload vss camux_inv_1
xf7 z2 f7 vddload vss camux_inv_1
xf8 z2 f8 vddload vss camux_inv_1

.control
let steps = 10
let ok = 1

* quiet run
tran 5p 3.95n
let supply = v(vddcell)[0]
let low = 0.2 * supply
let high = 0.8 * supply
let inv_rise = -1
let inv_fall = -1
let z_cycle1 = -1
let z_cycle2 = -1
meas tran inv_rise trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran inv_fall trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
meas tran z_cycle1 find v(z) at=1.49n
meas tran z_cycle2 find v(z) at=2.95n

* Vectors belong to the plot of their run, and every run is destroyed, so values cross in variables.
set supply = $&supply
set inv_rise = $&inv_rise
set inv_fall = $&inv_fall
set z_cycle1 = $&z_cycle1
set z_cycle2 = $&z_cycle2
destroy all
let supply = $supply
let inv_rise = $inv_rise
let inv_fall = $inv_fall
let z_cycle1 = $z_cycle1
let z_cycle2 = $z_cycle2

* clean cycles and transitions
if inv_rise <= 0
  echo ung: the rising transition of xinv was not measured
  let ok = 0
end
if inv_fall <= 0
  echo ung: the falling transition of xinv was not measured
  let ok = 0
end
if z_cycle1 < 0.9 * supply
  echo ung: Z did not rise in cycle 1 so the cell never evaluated
  let ok = 0
end
if z_cycle2 > 0.1 * supply
  echo ung: Z did not fall in cycle 2 so the cell is not low before the noise pulse
  let ok = 0
end

* Z is read for its quiet level at 3.1 ns, so the pulse must start after that.
let width = inv_rise
if inv_fall > inv_rise
  let width = inv_fall
end
if width > 150p
  echo ung: a pulse of $&width s would start before Z is read at 3.1 ns
  let ok = 0
end

* amplitude search, the full supply first
if ok
  alterparam width = $&width
  let rail = 0.99 * supply
  let lo = 0
  let hi = supply
  let probe = supply
  let step = 0
  let immune = 0
  while step <= steps
    alterparam amp = $&probe
    reset
    tran 5p 3.95n
    meas tran z_base find v(z) at=3.1n
    meas tran z_peak max v(z) from=3.1n to=3.95n
    set z_base = $&z_base
    set z_peak = $&z_peak
    destroy all
    let z_peak = $z_peak
    let disturbance = z_peak - $z_base
    let follows = 0
    if disturbance >= probe
      let follows = 1
    end
    if z_peak >= rail
      let follows = 1
    end
    echo ung: step $&step puts $&probe V on D0 and moves Z by $&disturbance V
    if step = 0
      if follows = 0
        let immune = 1
        break
      end
    end
    if follows
      let hi = probe
    else
      let lo = probe
    end
    let step = step + 1
    let probe = (lo + hi) / 2
  end

  let pulse_ps = 1e12 * width
  let pulse_rise_ps = 1e12 * inv_rise
  let pulse_fall_ps = 1e12 * inv_fall
  echo pulse_ps = $&pulse_ps
  echo pulse_rise_ps = $&pulse_rise_ps
  echo pulse_fall_ps = $&pulse_fall_ps
  if immune
    let sspd_mv = 1000 * supply
    echo sspd_mv = $&sspd_mv
    echo ung: camux_sspdmux8_1 is immune to this pulse as Z stays short of the amplitude up to the supply
  else
    let sspd_mv = 500 * (lo + hi)
    let lo_mv = 1000 * lo
    let hi_mv = 1000 * hi
    echo sspd_mv = $&sspd_mv
    echo ung: Z follows D0 from between $&lo_mv and $&hi_mv mV
  end
end
.endc

.end
