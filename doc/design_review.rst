Design review
=============

Each row is a case in which the design or its checks fail, with its
severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SSPD cell was modelled as a rising-edge flip-flop, but it evaluates
       for the whole high phase. A selected D0 rising 150 ps after CLK makes Z
       rise mid-cycle, and after Case 3 a late 1 fights M1 and leaves DYN1
       between the rails.
     - high
     - D and S must be stable from a setup time before the rising edge to a
       hold time after the falling edge. Constraints are judged on the value
       stored after CLK falls.
     - Not built yet: the late-data cases of the mux bench after Case 3 and
       Case 4, and signoff ``logic`` and ``arcs`` on ``camux_sspdmux8_1``.
   * - R2
     - Nothing kept the paths of the footless peer off during precharge. One
       path on against a 1 um precharge pMOS at tt leaves DYN at 0.48 V and Z
       at 1.18 V with 173 uA of crowbar current. Its Liberty also lacked the D
       and S to Z arcs.
     - high
     - No path may be on while CLK is low. Selects are return-to-zero in the
       block and in the power stimulus, and the D and S to Z arcs are
       characterised.
     - Not built yet: signoff ``logic``, ``liberty`` and ``arcs`` on
       ``camux_dynmux8_1``, and the test of the power bench stimulus.
   * - R3
     - Full constraint searches need about 4,600 transients per clocked cell
       and corner, or 18,400 at tt and ss. That is hours on two cores against
       a 15 minute share of CI.
     - high
     - Only the slowest D and S paths get a full search, started from the
       neighbouring point. The other pins get a two-run confirmation at each
       point, and one SSPD search is timed before the tables are sized.
     - Not built yet: the constraint searches of the clocked cells with their
       CI time per step, and signoff ``arcs`` on every pin.
   * - R4
     - The 0.32 um rail first planned is wide metal, so a track 1 wire needs
       M1.e's 0.22 um. A Via1 pad centred on track 1 lies 0.155 um from it,
       under M1.b's 0.18 um.
     - medium
     - Rails are 0.26 um wide. The template check at load covers M1.b, M1.e
       and a Via1 pad on tracks 1 and 7.
     - ``tests/template.test``, cases ``template-rail-0.26`` (passes),
       ``template-rail-0.28`` (Via1 pad under M1.b) and
       ``template-rail-0.31`` (track 1 wire under M1.e).
   * - R5
     - No corner had slow n and fast p, where the keeper and M1 fight the
       pull-down hardest. At sf 125 C a K of 0.8 out-drives a path and DYN1
       stalls at 0.84 V in Case 1. K was also defined without M5 in the path.
     - high
     - Corners sf_hot and sf_cold (1.08 V at 125 C and -40 C) are added for
       the function and Monte Carlo rows. K is measured against M5 in series
       with one path.
     - Not built yet: the ``sspd_cases`` and ``dyn_cases`` rows at six
       corners with 50 samples, and the keeper sweep report.
   * - R6
     - Nothing bounded M1 during the equal-delay bisection. At K = 0.3 an M1
       of 0.79 um holds DYN1 at 0.62 V in Case 2 at sf -40 C, above the
       threshold of G1, and Z ends high.
     - medium
     - Every bisection step runs Case 1 and Case 2 at sf_hot, sf_cold and ff
       and keeps the Case 2 peak 100 mV below the threshold of G1. A K with no
       such M1 is reported as infeasible.
     - Not built yet: the keeper sweep report and the unit test of the
       infeasibility rule.
   * - R7
     - The synthesis step of the flow ends in ``check -assert``, which refuses
       the shared three-state bus as conflicting drivers. The block would never
       reach routing.
     - high
     - The block netlist instantiates each cell by name and enters through
       ``SYNTH_NETLIST_FILES``, which skips Yosys.
     - Not built yet: the readport block and signoff ``routed``.
   * - R8
     - A fault that runs plain ``make`` rebuilds the library and the block in
       its copy, and a one-seed fault running the 500-sample study would run
       it twice.
     - medium
     - Each fault rebuilds only what its patch touches. The one-seed fault runs
       five samples at tt.
     - Not built yet: the three planted faults and the CI time of signoff
       ``faults``.
   * - R9
     - A corner with no Liberty (fs_hot) was said to fail the Liberty items of
       signoff for every cell.
     - rejected
     - None needed. The Liberty check of signoff only notes such a corner for
       cells, so fs_hot stays as planned.
     - None needed.
   * - S1
     - A discharged DYN2 flips a stored 0. With Z = 0, DYN1 high and CLK low, a
       D0 pulse under S0 = 1 before setup empties DYN2 while M5 is off, and a
       long low phase leaks to the same state. At the next rising edge with no
       path on, M5 shares DYN1 with DYN2 (towards VDD/3 at the specification's
       50% limit on C(DYN1)). No pulse comes because DYN1 was high, so Z rises
       and M6 latches the wrong 1.
     - high
     - A weak pMOS keeper on DYN2, gated by Z, will be added and counted in K,
       with its recovery inside the setup time. The mux bench will get the D0
       pulse and a long low phase.
     - Not built yet: ``camux_sspdmux8_1`` and the mux bench. Listed in
       ``signoff/pending`` as ``cell:camux_sspdmux8_1:dyn2_recharge``.
   * - S2
     - The setup criterion accepts data long after the clock edge. D0 rising
       300 ps after CLK still leaves Z correct with no glitch, so a search
       judged on the stored value gives a setup near -300 ps while Z arrives
       about 250 ps later than the Liberty CLK to Z delay.
     - high
     - The search will also require CLK to Z within a stated push-out of its
       delay with early data. It will start from both previous values of Z and
       keep the worse.
     - Not built yet: constraint characterisation of the clocked cells. Listed
       in ``signoff/pending`` as ``cell:camux_sspdmux8_1:setup_pushout``.
   * - S3
     - The noise-match row passes for unequal keepers when both gates are
       immune to the specified pulse. Both then print 1200 mV and
       ``dyn_over_sspd`` is 1.00 whatever the keeper of the peer, which can
       oversize it and flatter the power saving rows.
     - medium
     - The specified pulse stays for the 600 mV row. For the match, the same
       pulse will be lengthened on both cells until both give a finite result,
       and the ratio fails if either saturates.
     - Not built yet: the ung bench. Listed in ``signoff/pending`` as
       ``cell:camux_dynmux8_1:ung_saturation``.
   * - S4
     - One clock gate with a matched delay cannot keep the selects of the peer
       inside its clock pulse. The rising edge needs a gate delay g above the
       clock delay d and the falling edge needs g below d, so neither edge has
       margin (g = 100 ps and d = 120 ps turn S on 20 ps before precharge
       ends).
     - high
     - Each select will be gated by the AND of two clock taps, one earlier and
       one later than the clock tap of the peer. Both edges will be checked in
       OpenSTA on the routed block.
     - Not built yet: the readport block with ``camux_dynmux8_1``. Listed in
       ``signoff/pending`` as ``block:readport:select_window``.
   * - S5
     - No minimum clock pulse width is characterised. In Case 3 at a slow
       corner M1 needs about 350 ps to raise DYN1, so a 30% high phase at
       1 GHz releases B early, M3 and M4 pull DYN1 back, and Z stays 1 where
       OpenSTA sees no violation.
     - medium
     - Minimum CLK high and low widths will be characterised over the four
       DYN1 cases at each Liberty corner and published as
       ``min_pulse_width`` in Liberty and in the datasheets.
     - Not built yet: the Liberty of the clocked cells. Listed in
       ``signoff/pending`` as ``cell:camux_sspdmux8_1:min_pulse_width``.
   * - U2
     - Path devices of 1.0 um in a 0.82 um n band fold into two fingers each,
       so the series node between a select and a data device has four
       terminals and must be contacted and strapped, where the plan had an
       uncontacted series node.
     - high
     - A series node between two unfolded devices stays shared diffusion with
       no contact. One met in several slots, as between folded devices, gets
       a contact in each and the router straps them.
     - ``tests/generator.test``, ``gen-route-folded`` (two contacts on the
       series node of a folded NAND2, strapped with no open) and
       ``gen-pad-gap`` (no contact on a series node met once).
   * - U3
     - Fingers drawn at the full band height leave no channel track: a gate
       contact on track 3 is 0.09 um from full-height n Activ where Cnt.e asks
       0.14 um.
     - medium
     - The fold limits come from Cnt.e and the channel tracks, 0.77 um for n
       and 1.19 um for p with the kit's rules, and every device is folded to
       them.
     - ``gen-fold-limits``, and ``gen-fold-n-at``, ``gen-fold-n-over``,
       ``gen-fold-p-at`` and ``gen-fold-p-over`` (a device at each limit and
       one 0.01 um over it).
   * - U4
     - A gate contact pad overhangs its 0.13 um gate by 0.085 um on each side,
       so beside an uncontacted gap of 0.18 um it comes 0.095 um from the next
       gate, under Gat.b.
     - medium
     - A slot with no contact is 0.35 um wide, Gat.b plus the overhang of a
       pad on each side, since every column has a pad.
     - ``gen-pad-gap`` (the least poly spacing between two nets is at least
       Gat.b across a slot narrower than a contacted one), and signoff
       ``drc`` on ``camux_mux2_1`` and ``camux_ebufn_2``.
   * - V1
     - The committed ``camux_mux2_1`` LEF gave OpenROAD no access point for
       A0 (DRT-0073). Its reserved crossings lay under the Metal2 of SB,
       since a reservation held the Metal1 and via but not the Metal2 above.
     - high
     - The Metal2 at each crossing is held for its pin too, with every node
       within M2.a and M2.b of it.
     - ``gen-pin-access`` (a block-level Via1 with its pads fits at every
       crossing of four cells; it fails on the old reservation), and a run of
       OpenROAD's pin access and detailed routing on one ``camux_mux2_1``
       and one ``camux_ebufn_2`` with 0 violations.
   * - V2
     - A trial SSPD netlist of 40 devices placed in 33 columns at 37 sites
       and failed to route after 566 s, at 48 and 58 sites too: eight nets
       cross one cut, and seven Metal1 tracks are all there is across it.
     - high
     - A placement with more nets across one cut than Metal1 tracks now
       fails at once. Routing the SSPD needs horizontal Metal2 or a two-row
       cell, and is left to the SSPD layout work.
     - ``gen-crowded-at``, ``gen-crowded-over`` and ``gen-route-crowded``.
       Listed in ``signoff/pending`` as
       ``cell:camux_sspdmux8_1:routing``.
   * - V3
     - With path devices of 0.82 or 1.0 um, over the 0.77 um fold limit, the
       order search put all select fingers together and all data fingers
       about 10 um away. Each series node then needs two contacts and a long
       strap, the least width is 57 to 59 sites, and 14 nets cross one cut.
     - high
     - Not fixed yet. The order should keep each folded series pair side by
       side, or the path devices stay at or under the fold limit.
     - Listed in ``signoff/pending`` under
       ``cell:camux_sspdmux8_1:routing``.
   * - V4
     - Failed routes were slow: 155 s for ``gen_nand6``, 566 s and 33 min
       for the two trial SSPD netlists.
     - medium
     - The cut count drops a hopeless placement before routing. A failing
       route of a cell that passes it still takes about 150 s
       (``gen_nand3_folded``).
     - ``gen-route-crowded`` fails in under a second; times in the budget.
   * - V5
     - A cell that routed could still fail in the Metal1 area fill (a
       three-state inverter, an AOI22), and no other placement or width was
       tried.
     - medium
     - Drawing, fills and the final check run inside the loop over
       placements and widths.
     - ``gen-route-einvn``.
   * - V6
     - Widening hid a fault: a spread of 195 nm a slot left a 5 nm gap in
       every shared slot, the gap fix added 205 nm to each, and a NAND3
       asked two sites wider came back four sites wider.
     - medium
     - The spread is whole 10 nm steps, so shared slots stay whole.
     - ``gen-route-nand3-folded``, a listed miss since V1 made it harder to
       route at all.
   * - V7
     - Beside a tap in flipped rows, a cell with p diffusion 0.115 um from its
       side gave pSD.b in the kit's deck: its implant reached into the tap,
       whose pSD stops short of the n tie, and left a 0.18 um gap across the
       VDD rail.
     - medium
     - p diffusion keeps pSD.c from the sides of every cell.
     - ``gen-psd-margin``, and a KLayout run of taps and all three logic
       cells in normal and flipped rows with no violation.
   * - V8
     - 160 of 301 n widths from 1.00 to 4.00 um failed to fold on the 5 nm
       grid (1.60 um in three, for example), which would stop the keeper
       sweep.
     - medium
     - Fingers are as equal as the grid allows.
     - ``gen-fold-uneven`` and ``gen-fold-off-grid``.
   * - V9
     - A keeper 0.15 um wide cannot be drawn, since a contact needs 0.30 um of
       diffusion.
     - low
     - Not fixed yet. Diffusion under a contact should widen for a narrow
       finger.
     - ``gen-route-narrow``, a listed miss, and
       ``cell:camux_sspdmux8_1:narrow_keeper`` in ``signoff/pending``.
   * - V10
     - Metal2 between two of the block's Metal2 tracks closes both; in
       ``camux_ebufn_2`` five of ten tracks over the cell were closed.
     - low
     - Not fixed yet. Internal Metal2 should keep to the tracks, or count as
       two in the router.
     - ``block:readport:metal2_tracks`` in ``signoff/pending``.
   * - V11
     - The generator document named ``gen_nand6`` as a listed miss, but no
       test routed it.
     - low
     - ``gen-route-twelve`` routes it and is listed in ``tests/misses.txt``.
     - ``gen-route-twelve``.
   * - B1
     - At 13 uA/um of row, a row of inverters each driving four others every
       nanosecond, every level of the tap-column power stack is past the
       technology LEF's current limits. One Via1 cut carries 0.9 mA against
       0.4 mA.
     - medium
     - The grid is sized for a stated budget, ``CAMUX_ROW_CURRENT`` (4 uA/um),
       and the tap columns come closer where the budget asks for it. The
       Metal5 mesh is at four rows' pitch, so the stack stays the tightest
       limit.
     - ``platform-taps-current-*`` and ``platform-reach-*``; the readport's
       own bound, 1.1 uA/um, in the readport document.
   * - B2
     - With both enables high the bit lines float and ``q`` is unknown. No
       cell of the library can keep them.
     - medium
     - None yet. The port table asks for a short break-before-make gap, and
       ``q`` is not valid during it.
     - Not covered. The bench does not check ``q`` in the gap.
   * - B3
     - The contention monitor reads the enables at the drivers' inputs, which
       are the ports, so an overlap that comes only from the drivers' delays
       is out of its sight.
     - low
     - None. It checks the wiring of the enables. At tt the drivers turn off
       in 30 to 55 ps and on in 95 to 114 ps, so they break before they make
       even when the enables swap at once.
     - ``block-planted-shared-enable``.
   * - B4
     - Without the ``dont_touch`` mark, ``eliminate_dead_logic`` removes one
       bank, 16 instances, with only an INFO line. The mark was set by cell
       name.
     - medium
     - The three-state cells are taken from Liberty, and the floorplan stops
       if it loses any instance.
     - ``platform-guard-kept`` and ``platform-guard-lost``.
   * - B5
     - In rows cut around a macro, taps are centred in each segment, and the
       power grid stops because the rows' taps are not in common columns.
     - low
     - None yet. camux blocks have no macros. The grid stops with the row
       that differs rather than going on.
     - Not covered.
   * - B6
     - No cell LEF has antenna gate or diffusion areas, so the router's
       antenna check passes with nothing to judge.
     - low
     - None yet. signoff notes that antennas are not checked.
     - ``block:readport:antenna`` in ``signoff/pending``.
   * - B7
     - The wire RC from the technology LEF has no coupling, so wire loads are
       about half those of a correlated extraction.
     - low
     - None yet. The block's timing is not judged.
     - ``block:readport:timing`` in ``signoff/pending``.
   * - B8
     - Nothing stops the flow on the block's timing or electrical limits. The
       flow reads the tt Liberty only and skips every repair step.
     - low
     - None yet, until the library has a buffer.
     - ``block:readport:timing`` in ``signoff/pending``.
   * - B9
     - Once a buffer exists, ``REMOVE_ABC_BUFFERS`` would strip the buffers that
       a netlist instantiates, such as the clock buffers of the planned block.
     - low
     - The setting goes back to the flow's default when ``camux_buf_2`` is
       drawn.
     - Not covered until then.
   * - B10
     - The results in the readport document came from a build older than the
       committed platform files.
     - low
     - The figures are taken again from a build of the commit that the
       document names.
     - The CI runs named in ``doc/budget.md``.
   * - P1
     - signoff ``abutment`` passed on the library only because the fill cells
       changed its sample. With ``camux_inv_1``, ``camux_mux2_1``,
       ``camux_ebufn_2`` and ``camux_tap_1`` alone it failed pSD.b at
       ``camux_ebufn_2`` (0.132, 3.455): two logic cells that met diagonally
       across the VDD rail, with taps in the other two quadrants, touched at
       one corner point, because the tap's band stopped at 2.64 um. Every
       logic cell also had pSD.i's pSD 0.03 um past its top edge.
     - high
     - At both side edges of every cell pSD covers exactly ``psd_y`` to the
       top edge. ``diff_top`` is 3.06 um, so pSD.i stays inside the cell, and
       the tap's n tie sits in a closed hole (W1).
     - ``tests/psd.test`` on every built cell's GDS, which failed on the
       cells of 0281dd8; signoff ``abutment`` on the library and on
       ``signoff/camux_nofill.toml`` in CI, which failed on the cells of
       0281dd8; each logic cell beside the tap alone, in a scratch
       configuration, once.
   * - W1
     - A two-site tap has no room for a hole open at the top edge. The 0.30 um
       arms left beside a tie stand alone under pSD.a at the end of a row, and
       a logic cell across the rail closes the hole into one under pSD.l.
     - high
     - The n tie (0.30 by 0.64 um) sits in a closed 0.36 by 0.70 um hole with
       pSD.a of band above it, and the arms reach 0.01 um past both side
       edges. The review's tie of 0.30 by 0.66 um, 0.34 um under the top edge,
       was not copied; ours is derived from pSD.a, pSD.d1, pSD.l and two cuts.
     - signoff ``drc`` on ``camux_tap_1`` and ``abutment`` as for P1;
       ``psd-hole`` and ``psd-built``.
   * - P2
     - The tap's ``MASKHINTS_PSD`` of four rectangles was given to Magic
       8.3.629 as one word. In some sessions only its first rectangle reached
       the GDS, and the saved ``.mag`` held none of it, so a GDS written from
       the ``.mag`` had no band at all. Drawn alone the tap was right, and
       the fault showed only in a full build.
     - high
     - Each number of the hints goes to ``property`` as a word of its own.
     - ``psd-built`` after ``make``, which read a band ending at 2.35 um on
       both sides of the tap before the fix, and ``psd-mag`` (F2).
   * - W7
     - OpenSTA adds Z's own capacitance (5.0 fF rise, 4.7 fF fall) to the net
       load, so ``camux_ebufn_2`` driving a 10 fF port was looked up at 15.0
       and 14.7 fF in tables simulated with 15 fF outside Z. At a 40 ps input
       edge it gave 111.7 and 104.9 ps, where ngspice on the extracted cell at
       10 fF gives 96.5 and 94.4 ps.
     - medium
     - The tables of a three-state output are indexed by the run's load plus
       Z's rise or fall capacitance, as the kit's are, and the runs are
       unchanged. OpenSTA now gives 96.4 and 94.2 ps. signoff ``arcs``
       simulates the index as an external load and disagrees by about Z's
       capacitance; its items stay open under 'tool:' rows.
     - ``sta-ebufn-1.0``, OpenSTA against ngspice within 2%, which fails on
       the Liberty of 0281dd8.
   * - P3
     - OpenSTA's switching power also counts Z's own capacitance, which the
       internal energy of a three-state output already held. One cycle of
       ``camux_ebufn_2`` into 10 fF added up to 39.4 fJ from Liberty and
       OpenSTA (the tt Liberty built at d1c2945) against 32.4 fJ drawn in
       ngspice (the extracted cell of 6b3884a), by ``sta-ebufn-2.0``.
     - medium
     - The internal energy of a three-state output is taken less half the
       C*V² of the index, not of the run's load.
     - ``sta-ebufn-2.0`` within 5% (32.3 fJ against 32.4 fJ), and
       ``char-energy-2.0`` to ``2.2``.
   * - W8
     - The kit comparison left out input pins' own internal power (the kit
       books about 4.1 fJ of every S edge of its mux2_1 on pin S) and read the
       kit's three-state tables at the external load, though their index
       holds Z's capacitance. It showed mux2_1 at 1.34 to 1.43 times the kit's
       energy and ebufn_2 14% to 22% slower.
     - low
     - Each edge's energy adds the related input's own group for the input
       edge that causes it, three-state tables are read at the external load
       plus each library's own capacitance of the pin by edge, and the report
       states both conventions. The kit's three-state energy is taken as its
       Liberty gives it, so our ebufn_2 energy, which leaves out Z's own
       capacitance (P3), is not compared like for like.
     - ``kit-energy-1.0`` to ``1.3``, ``kit-load-1.0`` to ``1.2``, and the
       hand checks ``kit-hand-1.0`` and ``1.1`` against the kit's Liberty.
   * - F1
     - The 'tool:' rows first written for ``camux_ebufn_2`` covered every
       delay, slew and energy item of the cell, so a copy of the tt Liberty
       with the enable arc's ``cell_rise`` 30% slow still gave SIGNOFF OPEN,
       and the stand-in compared one point of A to Z alone.
     - high
     - The rows name the ten items that fail. The stand-in compares OpenSTA
       with ngspice for A to Z and for TE_B enabling Z, at tt and ss, at the
       first, a middle and the last slew and load of the tables, within 5% or
       2 ps.
     - ``sta-sweep-2.0`` and ``2.1``; ``sta-sweep-2.2`` runs the slowed copy,
       which must fail.
   * - F2
     - The saved ``.mag`` views held no pSD band (P2). A GDS written from them
       gave ``camux_fill_1`` no pSD, and 64 diagonal arrangements across the
       VDD rail failed pSD.b, the fault of P1 again.
     - medium
     - As for P2.
     - ``psd-mag`` loads every saved ``.mag`` in a fresh Magic, writes its
       GDS and checks the edge rule.
   * - F3
     - No input pin has internal power of its own, so an input edge that moves
       no output is booked nowhere. In ngspice at tt a cycle of TE_B with A
       held draws 6.2 to 6.3 fJ in ``camux_ebufn_2``, and a cycle of S with
       A0 equal to A1 draws 7.9 to 8.1 fJ in ``camux_mux2_1``, where OpenSTA
       reports no internal power. The kit books both on the input pins.
     - low
     - None yet. Input pins need ``internal_power`` for the side states in
       which they move no output or disable it.
     - Not covered. The locked list of open items has no row for it, so it
       is kept here.
   * - F4
     - The tap's hole was said to need more than pSD.l because Magic's
       ``close`` would fill it, but the kit's cifoutput adds the hints after
       ``close``. A tap drawn with a 0.36 by 0.50 um hole kept it open and
       failed pSD.l in the kit's maximal deck.
     - low
     - The comment and the template document name pSD.l itself as the
       reason. The geometry is unchanged.
     - signoff ``drc`` on ``camux_tap_1``.
   * - F5
     - The enable tables start from the operating point of a driver that has
       been disabled long enough for its inner nodes to settle. Enabled again
       shortly after A changed while disabled, ``camux_ebufn_2`` at tt into
       1 fF with a 1.28 ns edge on TE_B reached 50% 13.7 ps earlier (-6.1 ps
       against the table's 7.6 ps) with a 20% to 80% time 12.8 ps longer
       (161.1 ps against 148.3 ps). Into 40 fF and more the two agree within
       the sweep's bar.
     - low
     - None. Liberty holds one table for each enable arc. It takes the
       settled state, as signoff's re-simulation does.
     - Not covered by a test. The figures come from a first version of the
       sweep in ``tests/sta.test`` that enabled Z a few nanoseconds after
       disabling it.
   * - N1
     - A schematic width written without its unit (``w=0.74``) is read in
       metres. The generator folded it into about a million fingers and was
       still running after 11 minutes at 1.8 GB, with nothing printed.
     - high
     - Width a finger, length and finger count are checked against the kit's
       PCell ranges before anything is drawn, and the generator stops with one
       line naming the device and its width, in about 0.5 s.
     - ``pins-range-*`` and ``pins-generate-gen_pins_metres`` in
       ``tests/pins.test``.
   * - N2
     - A device name used twice and a device with drain and source on one net
       were drawn, and LVS passed on the broken inverter.
     - high
     - The schematic reader stops on either, naming the device and its line.
     - ``pins-device-*`` and ``pins-generate-*`` in ``tests/pins.test``.
   * - N3
     - An n device with its drain on VDD stopped the router with "m1 of VDD
       and A closer than its spacing", naming no device.
     - low
     - None in the router. Such a device stops the generator with a line
       naming it and saying that VDD is reached from the p band only. The
       kit's tie cells need no such device.
     - ``pins-generate-gen_pins_n_on_vdd`` in ``tests/pins.test``.
   * - N4
     - ``make block`` deleted the routed block before the flow ran, so a
       ``FLOW_HOME`` pointing nowhere left no block at all. Two ``make cells``
       at once both wrote ``build/generate.log`` and the views.
     - medium
     - ``make block`` checks ``FLOW_HOME`` and its tools first and replaces
       the ``6_final`` files only once all three are made. A second generator
       run on one build folder is refused while the first holds its lock.
     - ``make-block-*`` and ``make-cell*-locked`` in ``tests/make.test``.
   * - N5
     - A Liberty file cut short before one cell reached the flow, which read it
       with a warning and removed 16 of 41 instances in the floorplan.
     - medium
     - The platform step reads every Liberty whole before copying it and
       stops on one that is garbled or lacks a cell, naming the file.
     - The Liberty cases in ``tests/platform.test``.
   * - N6
     - The Metal4 strap pair sat 0.15 um left of its tap column (centred at
       21.93 um over a column at 22.08 um), because ``add_pdn_stripe`` takes
       ``-offset`` as the strap's centre line, not its edge.
     - low
     - The offset is the VDD strap's centre, half a strap and half a gap left
       of the column. The strap and Metal5 sizes are now worked out from the
       kit's rules in the platform template.
     - The strap test in ``tests/platform.test``, which reads the routed
       block, and signoff ``routed``.
   * - N7
     - Finding W2 of the review of the dense-cell generator: no run between
       tap columns of the 72-site readport core holds the SSPD cell (runs of
       35 sites against 40 to 58).
     - high
     - The tap step stops and names the widest cell of the netlist when no
       run holds it. The core grows when the SSPD cell joins the block.
     - The tap-run cases in ``tests/platform.test``. The core is not grown
       yet, since the cell is not drawn.
   * - U1
     - C(DYN1) may not reach 50% of C(DYN2) at sensible sizes, since DYN1
       carries the output inverter, M1, M5 and the pulse generator's inputs.
       A bench that summed the extracted netlist's capacitors would pass for
       the wrong reason, because they hold the wiring only.
     - high
     - The ``nodes`` bench measures the total charge on each node at the S1
       bias in ngspice. The pulse generator reads DYN1 through the hold
       sense inverter only, which keeps three gate loads off the node. The
       row is not eased and nothing on DYN2 is widened to meet it. The
       schematic measures 72% at tt, which stays in ``signoff/pending``.
     - ``nodes`` at six corners, and the hand sum of the devices on DYN1 in
       ``tests/nodes.test``.
   * - U2
     - Path devices of 1.0 um fold into two fingers in the 0.82 um n band,
       so each series node needs contacts and a strap, and the chain grows
       from 15 to 35 sites.
     - high
     - Path devices are 0.82 um, one finger each, and the series nodes stay
       uncontacted.
     - Not drawn yet: the SSPD layout's drc and lvs and the width of its
       pull-down chain.
   * - U3
     - Fingers at the full band height leave no channel track for a gate
       contact between the bands.
     - medium
     - The generator folds to the finger heights that leave a channel track
       wherever a column needs one.
     - Generator tests with a device just over each limit. The SSPD cell is
       not drawn yet.
   * - U4
     - A gate contact pad beside an uncontacted gap of 0.18 um comes 0.095 um
       from the next gate, under Gat.b.
     - medium
     - The gap beside a pad is at least 0.265 um, or the pads are staggered.
     - Not drawn yet: drc of the SSPD cell.
   * - U5
     - A clock stopped low leaks DYN2 empty only after 0.9 us to 2 ms, which
       no CI run can simulate 300 times.
     - low
     - The ``mux`` bench empties DYN2 with a D0 pulse while CLK is low, which
       ends where the leak ends, and says that the leak is not simulated.
       With DYN2 empty at the edge, DYN1 stays above 0.78 V at every corner,
       so the cell needs no keeper on DYN2 (see C1).
     - The S1 cycles of ``mux``, from both values of Z, at six corners and
       50 samples.
   * - C1
     - Review of the SSPD schematic. M6, a weak nMOS from DYN1 to DYN2 gated
       by H, drained DYN1 into every path selected while CLK was low, which
       is the state before each Case 1: 29 uA at tt, about 15 fJ a cycle and
       170 mV off the high level of DYN1, and a steady current with the
       clock stopped low.
     - medium
     - M6 is removed. The S1 case passes without it at every corner and
       sample, so the cell needs no refill of DYN2 at these sizes.
     - ``mux-low-phase-current`` in ``tests/mux.test``, which bounds the
       cell's current in that wait to 1 uA and shows a copy with M6 above
       it, and the S1 cycles of ``mux``.
   * - C2
     - The ``mux`` bench passes copies of the schematic without M3 and M4,
       without G1's hold leg, or with G2's H leg not gated by CLKB, at every
       corner.
     - medium
     - None found yet. Case 3 completes without the hold, because DYN1
       passes the output inverter's trip within the pulse and M2 finishes.
       M3 and M4 hold DYN1 low over a clock stopped low, which no bench case
       reaches in nanoseconds. The devices stay, as the paper's structure.
     - Three listed misses in ``tests/mux.test`` that plant each change in
       a copy and run the bench at six corners.
   * - C3
     - The cell's page said that M6 keeps DYN2 from staying empty, and the
       clocked multiplexers page that the recovery of DYN2 is part of the
       setup time. At the S1 edge DYN2 had recovered only to 0.13 V to
       0.40 V, and S1 passed even with D0 falling at the edge.
     - low
     - Both pages now give the measured S1 levels, and say that the
       recovery sets no setup time at these sizes.
     - The S1 cycles of ``mux``, and a copy of the bench with D0 reaching 0
       at the edge, run once at each corner.
   * - C4
     - The ``nodes`` bench held every select low, while at the S1 edge S0 is
       high and the series node of path 0 hangs on DYN2 (C(DYN2) 8.67 fF
       against 10.06 fF).
     - low
     - The bench holds S0 high with D0 low.
     - ``nodes`` at six corners.
   * - C5
     - Delays lacked their CLK ramp, and the cell was called immune to noise
       tested on D0 alone.
     - low
     - The documents name the 50 ps ramp and D0.
     - ``mux``, ``ung``, and a copy of ``ung`` pulsing all eight selects, run
       once at fs_hot.

For R4, the rail reasoning in the Template section of the camuxgen
architecture gives 0.30 um as if it were the spacing of M1.e. The rule reader
shows that M1.e is the 0.22 um spacing and that 0.30 um is M1.e_w, the width
above which that spacing applies, and the template check uses the two values
that way.
