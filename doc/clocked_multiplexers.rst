Clocked multiplexers: rules ahead of layout
===========================================

``camux_sspdmux8_1`` and ``camux_dynmux8_1`` are not drawn yet. This page
holds the rules that their schematics, benches, Liberty and block must
follow, so that the cells are built to them from the start. Each rule
answers a case from the reviews of the plan (see the design review table),
and each stays in ``signoff/pending`` until a test or run shows it met.

SSPD multiplexer
----------------

The SSPD cell samples at the rising CLK edge. D and S must be stable from
a setup time before the rising edge to a hold time after the falling edge,
and they may change only while CLK is low.

A path that turns on and off again while CLK is low empties DYN2, because
M5 is off and neither M1 nor M2 reaches it. At the next rising edge M5
shares DYN1 with the empty DYN2, and with no pulse (DYN1 was high) a stored
0 could flip. The ``mux`` bench pulses D0 under S0 in the low phase and
brings it back to 0 by 90 ps before the rising edge, from both values of Z.
At the committed sizes DYN1 falls no lower than 0.78 V and Z moves by under
6 mV at every corner. The same held with D0 reaching 0 at the edge itself, in
a copy of the bench run once at each corner without mismatch, so the recovery
of DYN2 sets no setup time at these sizes. The cell has no
keeper on DYN2: one from DYN1, as first drawn, drained DYN1 into every path
selected in the low phase.

A setup search judged only on the value stored after CLK falls accepts
data that arrives long after the rising edge, since Z still ends right.
The setup arcs therefore also require the CLK-to-Z delay to stay within a
stated push-out of its delay with early data, and each search starts from
both previous values of Z and keeps the worse setup.

The high phase must be long enough for M1 to raise DYN1 in Case 3 before
B is released. Minimum CLK high and low widths are characterised over the
four DYN1 cases at each Liberty corner and written as ``min_pulse_width``
in Liberty and in the datasheet.

Footless domino peer
--------------------

No path of the peer may be on while it precharges. Each select rises after
CLK rises and falls before CLK falls, and D is stable while any select is
high. A single clock gate matched to the peer's clock delay cannot keep
both edges inside the clock pulse, so in the block each select is gated by
the AND of two clock taps, one earlier and one later than the tap that
drives the peer's CLK. OpenSTA checks both edges on the routed block.

Noise match
-----------

The 600 mV unity noise gain row uses the specified pulse. When both cells
are immune to that pulse, both print VDD and their ratio says nothing, so
the match between the peer and the SSPD cell is measured with the same
pulse lengthened on both cells until both give a finite amplitude. The
ratio fails when either result is still saturated.
