The camux8t template
====================

Every camux cell is drawn on one row template, ``camux8t``, which is eight
Metal1 tracks high. The n devices sit in a band above the VSS rail and the p
devices in a band below the VDD rail, and every cell uses the same NWell and
pSD edges, so cells abut in any order and a flipped row shares its NWell
across the VDD rail. The numbers are set once in ``tech/template.tcl``, and
the table gives the same values. Rule values are read from the kit at run
time, and those quoted here are the kit's.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Value
     - Follows from
   * - Height
     - 3.36 um, eight tracks of 0.42 um
     - Metal1 PITCH in the technology LEF
   * - Site
     - ``camux8t``, 0.48 um by 3.36 um, CLASS CORE, SYMMETRY Y
     - Metal2 PITCH 0.48
   * - Cell width
     - a whole number of sites
     -
   * - Rails
     - Metal1, 0.26 um wide, centred on y = 0 (VSS) and y = 3.36 (VDD)
     - M1.b and M1.e, see below
   * - Metal1 pin tracks
     - y = 0.42 k for k = 1 to 7
     -
   * - Metal2 pin tracks
     - x = 0.24 + 0.48 i
     - one track centred in each site
   * - NWell edge (``nwell_y``)
     - 1.40 um, NWell from there to the top
     -
   * - pSD edge (``psd_y``)
     - 1.40 um, pSD from there to the top
     -
   * - Lowest diffusion edge (``diff_bottom``)
     - 0.27 um
     - Gat.b between gate ends across the VSS rail
   * - Highest diffusion edge (``diff_top``)
     - 3.06 um
     - pSD.i around a p gate stays inside the cell
   * - n device band
     - 0.27 to 1.09 um
     - ``diff_bottom`` to ``nwell_y`` less NW.d (0.31 um)
   * - p device band
     - 1.71 to 3.06 um
     - ``nwell_y`` plus NW.c (0.31 um) to ``diff_top``
   * - Tap cell
     - ``camux_tap_1``, two sites
     - logic cells are tapless
   * - Tap pitch in a row
     - 39.84 um (83 sites)
     - whole sites within twice the smaller of LU.a and LU.b (20 um each)

The n diffusion is drawn against the bottom of its band and the p diffusion
against the top of its band. The pSD rules (pSD.d and pSD.c, 0.18 um each)
are looser than the NWell rules at the same edge, so the NWell sets both
bands. Every signal pin covers at least two crossings of a Metal1 pin track
and a Metal2 track.

Rails
-----

The rails are 0.26 um wide because that keeps both neighbours of track 1 clear
of M1.b (0.18 um). A minimum wire on track 1 is then 0.21 um from the rail and
a Via1 pad centred on track 1 is 0.185 um from it. A 0.28 um rail leaves the
Via1 pad at 0.175 um, under M1.b. A 0.31 um rail is wider than M1.e_w
(0.30 um), so it counts as wide metal and the track 1 wire at 0.185 um falls
under M1.e (0.22 um). The rails are thin, so the power grid of a block must
strap them often.

Wells and implants
------------------

The NWell of a cell reaches past both sides by NW.c less half of Act.b
(0.205 um), because diffusion may sit half of Act.b from the cell edge and
still needs NW.c of well around it. At the top it reaches ``diff_top`` plus
NW.c (3.37 um), just past the cell. The wells of neighbours therefore overlap,
and so do those of a row and the flipped row above it.

Every cell, tap and fill included, carries pSD from ``psd_y`` to the top edge
along the whole of both side edges. Abutted cells then meet along a full edge
and never at a single corner point, whatever their order, flip or the taps
around them. No pSD reaches past the top or bottom edge, and past a side edge
only between ``psd_y`` and the top. The band is not painted as a Magic type
but kept in the cell's ``MASKHINTS_PSD`` property, which Magic saves in the
``.mag`` and writes to the pSD layer of the GDS. The property must be given
each number as a word of its own. Given as one word, Magic 8.3.629 wrote only
the first rectangle of the tap's band in some sessions and saved none of it
to the ``.mag``.

The rule came from a fault in the first tap, whose band stopped pSD.d short
of its n tie at 2.64 um. Two logic cells that met diagonally across the VDD
rail, with taps in the other two quadrants, touched at one corner point and
failed pSD.a and pSD.b. The readport block passed only because its taps stand
in one column.

Magic also grows pSD by pSD.i (0.30 um) around every p gate. With the p
diffusion up to 3.09 um, that pSD stood 0.03 um past the top edge of every
logic cell. ``diff_top`` is therefore 3.06 um, and the template check holds
``diff_top`` plus pSD.i to the cell height. The gate ends across the VDD rail
are then 0.24 um apart, against Gat.b of 0.18 um.

The tap cell ``camux_tap_1`` carries the n tie in a closed hole of the pSD
band and the p tie above the VSS rail. The n tie is one contact wide (Cnt.a
plus twice Cnt.c, 0.30 um) and centred in the cell, and the hole clears it by
pSD.d1 (0.03 um) on every side. The band keeps pSD.a (0.31 um) above the hole,
so the tie runs from 2.38 to 3.02 um and the hole from 2.35 to 3.05 um. A hole
open at the top edge fails: a logic cell across the rail closes it into a hole
under pSD.l, and its arms stand alone under pSD.a at the end of a row. The hole
must also be larger than pSD.l (0.25 um²), the least area that pSD may
enclose. At 0.36 by 0.70 um it is 0.252 um², and the tie is tall enough for
two cuts. The band comes from the hints, which Magic adds after its own
``close`` of small holes, so that step cannot fill the hole. The arms beside the hole are 0.30 um wide inside
the cell, so they are drawn 0.01 um past both side edges to meet pSD.a at the
end of a row. The tap stays two sites wide. The p tie starts at
``diff_bottom``, stays NW.f clear of the NWell, and is tall enough that its
pSD meets the pSD.k area.

Logic cells carry no ties. With a tap at every 39.84 um in every row, no
diffusion lies further than LU.a or LU.b from a tie. The latch-up rules depend
on the row, so the Magic DRC that the generator runs on each cell leaves them
out.

Checks at load
--------------

``template::check`` runs when the template loads, and the generator draws no
cell if it returns a problem. The checks are:

* the height against eight Metal1 pitches of the technology LEF, and the site
  width against its Metal2 pitch
* a minimum wire on track 1 against M1.b, or against M1.e when the rail is
  wider than M1.e_w
* a Via1 pad centred on tracks 1 and 7 against M1.b
* the gate ends of mirrored rows, which reach Gat.c past the diffusion,
  against Gat.b across each rail
* the diffusion of mirrored rows against Act.b across each rail
* the width of both device bands against Act.a, and the NWell and pSD above
  their edges against NW.a and pSD.a
* ``diff_top`` plus pSD.i against the cell height

The gate-end check has no slack. Diffusion ends 0.27 um from the rail centre
in both mirrored rows and the gates reach 0.18 um further, which leaves
exactly Gat.b (0.18 um) between the gate ends, so ``diff_bottom`` cannot move
closer to VSS. The cases in ``tests/template.test`` try the check with rails
of 0.26, 0.28 and 0.31 um, with diffusion moved towards each rail, and with
each device band exactly Act.a (0.15 um) wide and 5 nm narrower.

``tests/psd.test`` reads the pSD layer of every built cell's GDS with
KLayout and checks the edge rule of the section above, both as the generator
wrote it and as Magic writes it again from the saved ``.mag``. Its cases
include a tab one grid step past the top edge and a band one grid step late at
one side.
