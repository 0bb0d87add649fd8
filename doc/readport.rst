The readport block
==================

``readport`` is a small read-port slice that puts every row cell of the
library through placement, routing and the kit's DRC and LVS. It holds eight
words of four bits in two banks. Each bank selects one of its four words with
a two-level tree of ``camux_mux2_1``, and the two banks drive four shared bit
lines through ``camux_ebufn_2``. Two ``camux_inv_1`` in series take each bit
line to its output, and one more inverts ``addr[0]`` for the first level of the
trees, whose data inputs are swapped to match.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Use
   * - ``d``
     - 32
     - word w on ``d[4w+3:4w]``
   * - ``addr``
     - 2
     - word within the bank
   * - ``oe_b``
     - 2
     - bank enables, active low and one-hot; both high leaves the bit lines
       floating
   * - ``q``
     - 4
     - the selected word

The enables come from the register file's decoder, which lies outside the
slice, and must change break before make: the enabled bank is turned off before
the other is turned on. The bit lines have no keeper, so the gap with both
enables high must stay short and ``q`` is not valid during it. The slice has no registers, so the SDC times its ports
against a virtual clock of 2 ns.

The netlist ``blocks/readport/readport.v`` instantiates the cells by name and
goes to the flow through ``SYNTH_NETLIST_FILES``, which skips Yosys. Yosys's
check would refuse the bit lines as nets with conflicting drivers. Each new
row cell joins this netlist when it is drawn.

Platform
--------

``make platform`` assembles ``build/platform`` with
``blocks/platform/assemble.tcl``. It copies the kit's technology LEF, its
KLayout technology, layer properties and map files and its OpenRCX rules, our
GDS, Liberty at tt and ss, and one LEF that holds the ``camux8t`` site and
every cell. The platform's
own scripts come from ``blocks/platform``, and ``template.tcl`` is written
from ``tech/template.tcl``, so the site, rail width, track pitches and tap
pitch are never typed twice. Another design can use the folder by setting
``PLATFORM = camux`` and ``PLATFORM_DIR`` to it.

Each Liberty file is read whole before it is copied, and one that is cut short
or lacks a cell of the library stops the step with its name. OpenROAD reads
such a file with only a warning in ``flow.log``, so a Liberty cut short before
one cell once stopped the block in the floorplan ("removed 16 of 41
instances") with the cause out of sight.

Tracks
   The horizontal layers (Metal1, Metal3, Metal5) have a track every 0.42 um
   from the core's lower edge, which are the cells' Metal1 pin tracks in both
   row orientations. The vertical layers (Metal2, Metal4) have a track every
   0.48 um, half a site in from each site edge, which are the cells' Metal2
   pin tracks. The offsets are taken from the core area, so a die whose core
   does not start at a whole site still gets aligned tracks.

Taps
   ``tapcell.tcl`` places ``camux_tap_1`` itself, because OpenROAD's
   ``tapcell`` fills every other row only. Every row gets taps in columns that
   line up from row to row, at most the tap pitch apart (39.84 um, from LU.a
   and LU.b of 20 um), with each point of the row within half that pitch of a
   tap centre. signoff's ``routed`` check runs the kit's full deck, LU.a and
   LU.b included, on the final GDS.

   The widest core cell among the netlist's instances must fit in one run of
   free sites, between two tap columns or between a column and the row's end,
   or the step stops and names the cell. This block's 72-site rows with one
   column in the middle leave runs of 35 sites, which hold ``camux_ebufn_2``
   (10 sites) but not the SSPD cell (40 to 58 sites), so the core must grow
   when that cell joins the netlist.

Power
   The Metal1 rails of the cells (0.26 um) are the follow-pins. A pair of
   Metal4 straps, VDD on the left and VSS on the right, is centred over each
   tap column and drops a via stack onto every rail of its net. The straps
   stand only over taps because the tap cell is the one cell without Metal2,
   which a via stack would otherwise meet. A Metal5 mesh at a pitch of four
   rows ties the straps together and carries the block's supply pins. Its
   first pair lies one row above the core's lower edge, inside the core.
   The widths and gaps are worked out from the kit's rules when the platform
   is assembled (see Grid sizes below).

RC
   ``setRC.tcl`` takes each layer's resistance and capacitance per um of a
   minimum-width wire from the kit's technology LEF (see Wire RC below).

Grid sizes
~~~~~~~~~~

``assemble.tcl`` writes these values into the platform's ``template.tcl``
from the rules that ``tech/rules.tcl`` reads, so ``pdn.tcl`` types none of
them.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Worked out from
   * - Metal4 strap width
     - 0.29 um
     - one cut of each via of the stack with the end enclosure across the
       strap, V1.a + 2 V1.c1 and Vn.a + 2 Vn.c1, because the 0.26 um rail
       leaves only 0.035 um of enclosure along it
   * - gap between the two straps
     - 0.21 um
     - M4.b (M4.e if the strap were wider than Mn.e_w)
   * - Metal5 strap width
     - 0.70 um
     - a column of Via4 cuts for the current of two stacks at 0.4 mA each,
       which at 0.4 mA a cut is two cuts, 2 Vn.a + Vn.b + 2 Vn.c1
   * - gap between the two Metal5 straps
     - 0.24 um
     - M5.e, since the strap is wider than Mn.e_w (0.39 um)
   * - Metal5 pitch
     - four rows, 13.44 um
     - our choice, which puts two rails of each net, and so two stacks,
       between crossings

OpenROAD's ``add_pdn_stripe`` takes ``-offset`` as the centre line of the
first strap, so ``pdn.tcl`` puts the VDD strap's centre half a strap and half
a gap left of the tap column. An earlier version passed the strap's left edge
there, and the pair sat 0.15 um left of the column (centred at 21.93 um over
a tap column at 22.08 um). ``tests/platform.test`` reads the straps and taps
of the routed block and fails when a pair's centre is more than half a
database unit off its column.

Current budget
~~~~~~~~~~~~~~

The platform's grid is sized for ``CAMUX_ROW_CURRENT``, the current that a row
draws from each supply per um of its length, 4 uA/um unless a design sets
another. As a scale, a row packed with ``camux_inv_1`` (1.44 um each) that each
drive four others (about 15 fF with wire) through a full cycle every
nanosecond draws 15 fF × 1.2 V × 1 GHz = 18 uA a cell, or about 13 uA/um. The
readport block stays well under the budget: even if each of its 41 logic cells
charged 15 fF once every 2 ns period, it would draw 41 × 15 fF × 1.2 V / 2 ns =
0.37 mA over its 346 um of row, or 1.1 uA/um.

Each via stack under a strap has one cut on each of Via1 to Via3 (a 0.29 um
strap over a 0.26 um rail), and each rail serves the two rows that share it.
A tap column that serves a stretch P of each row puts 2 J P through one cut,
and J P through the rail on each side of the stack. The technology LEF allows
0.4 mA a cut and 1 mA/um of Metal1 (0.26 mA on the rail), so at J = 4 uA/um a
column may serve 50 um, and the latch-up pitch of 39.84 um is the closer limit.
``tap_columns.tcl`` adds columns where the budget asks for more. The Metal5
mesh is at four rows' pitch, so two rails of each net lie between crossings.
A crossing then carries at most two stacks' current, within its two Via4
cuts (0.8 mA), and a strap between crossings about one stack's, within
0.29 um of Metal4 (0.58 mA). A Metal5 strap carries at most the current of its
four rows along the whole core, which in this block is
4 × 4 uA/um × 34.56 um = 0.55 mA against the 1.4 mA of 0.70 um of Metal5.
``pdn.tcl`` stops where a wider core would take more than that.

The IR drop at the budget is small beside these limits. A rail of
0.135 ohm/square and 0.26 um has r = 0.52 ohm/um, and a rail shared by two
rows draws 2J per um of its length. With the one column in the middle of this
block's 34.56 um rows, the far end of a rail drops
2J r L² / 2 = 8 uA/um × 0.52 ohm/um × (17.3 um)² / 2 = 0.6 mV.

Wire RC
~~~~~~~

The block's wire estimates use a minimum-width wire on each layer from the
kit's technology LEF: the sheet resistance over the width, and the area
capacitance plus both edges. The flow's own ``ihp-sg13g2`` platform uses
values that were fitted to OpenRCX extractions of five designs (aes, gcd,
ibex, riscv32i and spi) routed with the kit's cells. The two sets, per um of
wire and per via cut:

.. list-table::
   :header-rows: 1

   * - Layer
     - LEF, ohm/um
     - LEF, fF/um
     - fitted, ohm/um
     - fitted, fF/um
   * - Metal1
     - 0.844
     - 0.069
     - 8.55
     - 0 (a negative fit, clamped)
   * - Metal2
     - 0.515
     - 0.093
     - 2.54
     - 0.169
   * - Metal3
     - 0.515
     - 0.092
     - 1.54
     - 0.183
   * - Metal4
     - 0.515
     - 0.092
     - 0.631
     - 0.166
   * - Metal5
     - 0.515
     - 0.089
     - 0.684
     - 0.086
   * - signal wire
     - as Metal2
     - as Metal2
     - 2.07
     - 0.173
   * - clock wire
     - as Metal3
     - as Metal3
     - 2.49
     - 0.145
   * - Via1 to Via4
     - 20 ohm
     -
     - 2 ohm
     -

We keep the LEF set. The fitted values are regression parameters rather than
wire properties (Metal1 has ten times the LEF resistance and no capacitance),
and they describe how the kit's cells were routed in those five designs. Our
cells reach their pins differently, with Metal2 pads on dense cells and
closed Metal2 tracks above them, so the fit does not carry over. The LEF set
has no coupling, so its wire loads come out at about half of the fitted
ones, and the block's reported wire delays are optimistic. Nothing
in the block acts on them today, since timing-driven placement and every
repair step are off and its only clock is virtual. When ``camux_buf_2``
brings repair back, we fit our own set to extractions of our own routed
blocks, as the flow did for its platform, rather than take its numbers. The
final report already makes one: it extracts the routed block with OpenRCX and
the kit's rules into ``6_final.spef``.

Flow settings left out
~~~~~~~~~~~~~~~~~~~~~~

The flow's own ``ihp-sg13g2`` platform sets five files that the steps of our
flow can take. The platform sets ``RCX_RULES`` to the kit's OpenRCX rules
(``libs.tech/librelane/openrcx/IHP_rcx_patterns.rules``, the same file that the
flow's platform carries), so the final report extracts the routed block and
runs its IR drop analysis, which found at most 0.78 mV on either supply. The
other four are left out.

.. list-table::
   :header-rows: 1

   * - Setting
     - Used by
     - Why it is not set
   * - ``FAST_LIB_FILES``
     - fast-corner timing
     - We have Liberty at tt and ss only. The ff corner is characterised
       once tt and ss pass, and its file is set then.
   * - ``KLAYOUT_DRC_FILE``
     - ``make drc``
     - signoff's ``routed`` check runs the kit's full deck on the final GDS.
       The kit's deck reads its layout and report as ``input`` and
       ``report``, where ``make drc`` passes ``in_gds`` and ``report_file``,
       and the flow's own file is one of its platform files.
   * - ``CDL_FILE``
     - ``make lvs``, which joins it to the block's ``6_final.cdl``
     - signoff's ``routed`` check takes LVS, and the flow's ``make lvs``
       fails as installed. Our schematics in ``cells/`` call the kit's
       devices as subcircuits (``XN0 ... sg13_lv_nmos``), as ngspice needs
       with the kit's PSP models. The kit's LVS deck builds devices from
       ``M`` lines and would take those as calls of a missing subcircuit, so
       the schematics cannot serve as a CDL, and we have no CDL writer.
   * - ``FILL_CONFIG``
     - metal fill in ``6_1_fill`` and the GDS merge
     - Metal density is not checked on this block. The kit's fill is a
       KLayout script (``filler.py``), not a rule file for OpenROAD's
       ``density_fill``, and fill shapes would enter signoff's DRC and LVS
       of the routed GDS.

Flow steps without a buffer
---------------------------

The library has no buffer, clock buffer, tie cell or antenna diode yet, and
several flow steps stop on a library without them. The platform skips those
steps, and each comes back when its cell is drawn.

.. list-table::
   :header-rows: 1

   * - Step
     - Setting
     - Comes back with
   * - tie cell fan-out repair
     - ``SKIP_REPAIR_TIE_FANOUT``
     - ``camux_tie_1``
   * - timing repair in the floorplan, port buffers, timing-driven placement,
       placement repair, repair after CTS and global routing
     - ``REMOVE_ABC_BUFFERS``, ``DONT_BUFFER_PORTS``, ``GPL_TIMING_DRIVEN``,
       ``no_buffer.tcl``, ``SKIP_CTS_REPAIR_TIMING``,
       ``SKIP_INCREMENTAL_REPAIR``
     - ``camux_buf_2``
   * - clock tree synthesis
     - ``no_clock_tree.tcl``, which stops the flow if any clock is not virtual
     - ``camux_buf_2``
   * - antenna repair
     - ``SKIP_ANTENNA_REPAIR``
     - an antenna diode cell

The floorplan's ``eliminate_dead_logic`` keeps only one driver of a net with
several, so it removed one whole bank, its drivers and the trees behind them.
``keep_three_state.tcl`` marks every instance of a cell with a three-state
output in Liberty ``dont_touch`` before it, and ``release_three_state.tcl``
clears the mark after the floorplan, because ``global_connect`` leaves the
supply pins of a ``dont_touch`` instance unconnected. A lone three-state driver
needs the mark as well. With a keeper on its bit line, ``eliminate_dead_logic``
takes the keeper's inverter as the line's driver and removes the three-state
one, which ``tests/platform.test`` checks on a four-cell netlist. signoff's LVS found those
floating supplies in a run that kept the mark. The release step also stops the
flow if the floorplan lost any instance, since a cell netlist has no dead
logic.

The flow looks for the KLayout layer map among its own platforms only, so the
platform's copy of the kit's technology file names its map by full path.

Gate-level test
---------------

``blocks/readport/readport_tb.v`` simulates the routed netlist
(``build/block/6_final.v``) with our Verilog models and their specify delays in
Icarus Verilog, and ``blocks/readport/simulate.tcl`` runs and judges it. For
four data patterns (all zeros, all ones and two fixed pseudo-random words), the
bench reads every word, flips each bit of the selected word, which must reach
``q``, and each bit of the other seven words, which must not. That makes 1,056
checks. A monitor counts every moment at which both drivers of a bit line have
their enables low. The run fails on any error, on a check count other than
1,056, or on any line that it cannot read. The monitor sees the enables at the
drivers' inputs, which here are the ports themselves, so it checks the netlist's
wiring of the enables rather than the timing of the drivers. An overlap that
comes only from the drivers' own delays is out of its sight. At tt a driver
turns off in 30 to 55 ps and on in 95 to 114 ps, so the drivers themselves
break before they make even when the enables swap at once.

``tests/block.test`` runs the bench on the routed and the hand netlists, on
three copies of the hand netlist with planted bugs (two data inputs swapped,
two drivers of one bit line on one enable, one select taken from ``addr[0]``
rather than its inverse), and on inputs that cannot run.

Results
-------

From ``make block`` in the CI runs of commit 7c63edd on two and six cores,
which gave the same figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 44.16 um by 47.04 um
   * - core
     - 34.56 um by 33.60 um (72 sites, 10 rows), 1161.2 um²
   * - logic cells
     - 41: 24 ``camux_mux2_1``, 8 ``camux_ebufn_2``, 9 ``camux_inv_1``
   * - taps and fill
     - 10 ``camux_tap_1``, 21 ``camux_fill_1``, 178 ``camux_fill_2``
   * - utilisation
     - 47.6%: logic 520.9 um² and taps 32.3 um² in the core
   * - detailed routing
     - no violation after three or four rounds

The utilisation is the sum of the cells' sizes over the core area, and it
matches the 48% that the flow's report gives. A rebuild on three cores with
the centred straps and the 0.70 um Metal5 mesh gave the same figures. The flow's time on two and six
cores is in the CI time budget.

Not checked here: the block's timing and electrical limits (the cells kind of
signoff judges the block only by DRC and LVS, and the SDC has only a virtual
clock), antennas, and metal density.
