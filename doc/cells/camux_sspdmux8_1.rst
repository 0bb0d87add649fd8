camux_sspdmux8_1
================

``camux_sspdmux8_1`` is the library's 8-input static-switching pulse domino
(SSPD) multiplexer, the circuit of Sections 3.1 and 3.2 of "Static-switching
pulse domino: A switching-aware design technique for wide fan-in dynamic
multiplexers", re-sized for SG13G2. It computes Z = OR of (Si and Di) for
one-hot or all-zero selects, samples at the rising CLK edge and holds Z for the
whole cycle. D and S must be stable from a setup time before the rising edge to
a hold time after the falling edge (see the clocked multiplexers page). The
cell is not drawn yet, so everything below is measured on the schematic,
``cells/camux_sspdmux8_1.spice``.

Circuit
-------

Eight paths, each a select device on DYN2 in series with a data device to VSS,
discharge DYN2. The isolation device M5, gated by CLK, joins DYN2 to DYN1, and
DYN1 drives the output inverter. The pull-up M1 is gated by the pulse B and the
keeper M2 by Z. M1 is on only in Cases 2 and 3 and M2 only while Z is low, so
M1 sets the fall of Z and M2 the rise, and they never pull against each other. M3 and M4 drain DYN1 while CLK is low and Z is high, which
removes the charge that CLK couples through M5 at its falling edge. Nothing
refills DYN2 while CLK is low, so a path pulsed in the low phase leaves DYN2
empty at the next edge (case S1). DYN1 then shares its charge with DYN2
through M5, but at these sizes it stays above 0.78 V at every corner and Z
moves by under 6 mV. The paper's M6, a weak keeper on DYN2, is left out (see
below).

The pulse generator reads DYN1 through one node only, H, which is DYN1 through
a pair of inverters whose first stage (HB) trips near mid-rail. That keeps the
generator's gate loads off DYN1 and gives the hold leg of G1 one sharp trip
point instead of the threshold of an nMOS in a stack.

.. list-table::
   :header-rows: 1

   * - Signal
     - Logic
   * - CLKB
     - not CLK
   * - N1
     - NOR(CLK, H)
   * - CCLK_I
     - N1 through two inverters, the delayed inverse phase
   * - CCLK_D (G2)
     - rises while CLK is high and H is low, falls with CLKB (or with N1), and
       otherwise holds, so it falls only at the falling CLK edge
   * - B (G1)
     - not (CLK and CCLK_I or H and CCLK_D)

G2 is a NOR of N1 and H whose H leg in the pull-down is gated by CLKB. It has
no pull-up leg for CLKB, so CCLK_D holds its value while CLK is high. Equation
(4) in our copy of the paper carries the bar over its first term only; only the
form above, with the bar over both terms, matches the text of Case 3.

The four DYN1 cases of the paper are these:

.. list-table::
   :header-rows: 1

   * - Case
     - DYN1 at the edge
     - What happens
   * - 1, fall
     - high
     - no pulse (CCLK_I is low); the path and M5 pull DYN1 down against M2
   * - 2, hold low
     - low
     - B pulses low for the delay of the NOR and the two inverters; M1 fights
       the path, DYN1 stays below the trip of HB, so H stays low and B returns
       high
   * - 3, rise
     - low
     - B pulses low, M1 raises DYN1 and DYN2; once H rises the hold leg keeps B
       low until CCLK_D falls with CLK, and M2 takes over as Z falls
   * - 4, hold high
     - high
     - no pulse; only CLKB and the gates on CLK switch

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W (um, n then p)
     - L (um)
     - Fingers
   * - XSEL0 to XSEL7
     - select device of each path, on DYN2
     - 0.82
     - 0.13
     - 1
   * - XDAT0 to XDAT7
     - data device of each path, to VSS
     - 0.82
     - 0.13
     - 1
   * - XM5
     - isolation, DYN1 to DYN2, gate CLK
     - 1.50
     - 0.13
     - 2
   * - XM1
     - pull-up, gate B
     - 0.535
     - 0.13
     - 1
   * - XM2
     - keeper, gate Z
     - 0.39
     - 0.13
     - 1
   * - XM3, XM4
     - feedthrough drain, gates Z and CLKB
     - 0.30
     - 0.13
     - 1
   * - XOUTN, XOUTP
     - output inverter
     - 1.27, 0.64
     - 0.13
     - 2, 1
   * - XHBN, XHBP
     - hold sense, DYN1 to HB
     - 0.56, 0.90
     - 0.13
     - 1
   * - XHN, XHP
     - HB to H
     - 0.80, 1.50
     - 0.13
     - 1, 2
   * - XCKN, XCKP
     - clock inverter, CLK to CLKB
     - 0.50, 0.80
     - 0.13
     - 1
   * - XNORN1, XNORN2, XNORP1, XNORP2
     - NOR of CLK and H to N1
     - 0.30, 0.60
     - 0.13
     - 1
   * - XINV1N, XINV1P, XINV2N, XINV2P
     - N1 to N2 to CCLK_I
     - 0.30, 0.45
     - 0.13
     - 1
   * - XG2N1 to XG2N3, XG2P1, XG2P2
     - G2, to CCLK_D
     - 0.30, 0.40
     - 0.13
     - 1
   * - XG1N1 to XG1N4
     - G1 pull-down, to B
     - 1.00
     - 0.13
     - 2
   * - XG1P1 to XG1P4
     - G1 pull-up
     - 0.25
     - 0.13
     - 1

K is M2's drain current over that of one evaluation path as DYN1 sees it (M5
in series with a select and a data device), every gate fully on and the drain
at VDD/2, at tt. M2 is sized for K by ``study/sizing.tcl``, which then bisects
M1 until the CLK to Z rise and fall delays at tt agree within 2%, accepting only
widths that pass every case of the ``mux`` bench at sf_hot and sf_cold.

The committed sizes come from this run, with the extracted ``camux_inv_1``
as the 2FO4 load, which is what signoff simulates around the cell::

    tclsh study/sizing.tcl -netlist cells/camux_sspdmux8_1.spice -k 0.55 \
        -load build/extracted/camux_inv_1.spice -out cells/camux_sspdmux8_1.spice

It gave K = 0.547 with M2 at 0.39 um, and M1 = 0.535 um, with CLK to Z at
167.6 ps rising and 166.2 ps falling at tt (0.82% apart). K = 0.50 balanced
too, at M1 = 0.575 um, and passed 50 samples at sf_hot and at sf_cold, but
its closest sample kept only 1.2% of the rail in Case 2 at sf_hot against
5.6% for K = 0.55. Above K = 0.6 the keeper is too strong for a slow path at
sf_cold, where one sample of K = 0.60 missed Case 1.

M6 was in the first sizing of this schematic, as a 0.15/0.50 um nMOS from
DYN1 to DYN2 gated by H. A review showed that it drains DYN1 into a selected
path for the whole low phase before every Case 1 (29 uA at tt, about 15 fJ a
cycle, and 170 mV off the high level of DYN1), and that the S1 case passes
without it at every corner. The same wait draws 0.012 uA from the cell without
M6 and 29 uA with it, and ``tests/mux.test`` bounds it at 1 uA.

How the design escapes the trip-point squeeze
---------------------------------------------

A first probe of the cell gated G1's hold leg with DYN1 itself, so the
threshold of one nMOS had to lie both above the DYN1 level of the Case 2 fight
and below what M1 reaches within the pulse, and at sf_cold with mismatch no
such point was left. Here three choices make room:

* M1 is kept weaker than one path with M5 (about three quarters of its current
  at tt), so in Case 2 DYN1 settles well below mid-rail (0.32 V at tt and
  0.30 V at ss).
* The hold leg reads H, whose trip is set by the ratio of HB alone, and which
  rises with the pMOS strength at sf just as the Case 2 level does.
* The pulse is short, so the Case 2 fight and its energy last only the delay
  of the NOR and two inverters. Case 3 does not depend on the hold leg being
  in time: once DYN1 passes the output inverter's trip, Z falls and M2 pulls
  DYN1 the rest of the way.

The output inverter is skewed towards its nMOS (1.27 um against 0.64 um). That
lowers its trip, which speeds the fall and slows the rise towards balance
without a keeper so strong that Case 1 stalls at sf_cold.

Results on the schematic
------------------------

Measured with ``signoff sim signoff/camux.toml mux``, ``nodes`` and ``ung``
on the committed schematic, with CLK driven by a linear 50 ps ramp (an ideal
source from 0 V to VDD in ``mux`` and ``ung``; ``nodes`` holds CLK low) and
the extracted ``camux_inv_1`` as load (50 samples at each of six corners for
the cases), and with ``study/bench.tcl`` for the pulse and the ss delays. CLK
to Z grows with a slower CLK edge, so these delays and spreads hold for that
ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - CLK to Z, rise (Case 1)
     - 167.6 ps
     - 269.1 ps
   * - CLK to Z, fall (Case 3)
     - 166.2 ps
     - 255.7 ps
   * - pulse on B in Case 2 (below VDD/2)
     - 239.0 ps
     - 390.8 ps
   * - DYN1 peak in Case 2
     - 0.32 V
     - 0.30 V
   * - energy of the cell per Case 2 cycle
     - 53.9 fJ
     - 43.3 fJ
   * - energy of the cell per Case 4 cycle
     - 5.2 fJ
     - 4.6 fJ
   * - C(DYN1), C(DYN2), share
     - 6.78 fF, 9.45 fF, 71.7%
     -

All 300 samples pass the four cases and both S1 cases. The closest was sample
3 at ss, whose Case 1 output was still 5.0% of the rail inside its 10% band at
the falling CLK edge. The spread of the delay is largest at sf_cold, where
sigma over mean is 0.031 against the specification's 0.05. At fs_hot the
``ung`` bench pulses D0 alone under S0, and the cell is immune to that pulse
(87.8 ps, the rising 20% to 80% transition of ``camux_inv_1`` driving four): a
full 1.2 V pulse on D0 moves Z by 8 mV, so it prints 1200 mV. The same pulse
on all eight selects at once, with every D high, flips Z below the supply.

C(DYN1) is 72% of C(DYN2) at tt (68% to 75% over the six corners), against
the specification's 50%. The row is not met and stays in ``signoff/pending``.
The bench holds S0 high with D0 low, as at the S1 edge, so the series node of
path 0 counts on DYN2. DYN1 carries the output inverter (2.9 fF of the 7.3 fF
that its devices add up to at tt), the hold sense inverter, and the drains of
M1, M2, M3 and M5. Meeting the row on the schematic would
take a pull-down with much more drain capacitance, which the design must not
be given to pass it.
