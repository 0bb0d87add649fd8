The cell generator
==================

The generator draws a static cell from its schematic in ``cells/`` and the
rule values read from the kit, on the ``camux8t`` template. It runs inside
Magic (``gen/generate.tcl``), but everything up to painting works on a list
of shapes in nanometres, each with its layer and net, so the tests in
``tests/generator.test`` run it in plain tclsh. This page describes what it
does today for ``camux_inv_1``, ``camux_mux2_1`` and ``camux_ebufn_2``.

Before anything is drawn, the ``.subckt`` line of every requested cell is
compared with the cell's entry in ``cells/library.tcl``: inputs, outputs and
three-state outputs, then VDD and VSS, in that order. A pin that only one of
them names, a pin named twice or another order stops the generator with one
line on stderr that names the cell and the pin, for example
``generate: camux_inv_1: pin Y is in the cell list but not on the .subckt
line``. The devices are checked at the same time. A device name used twice,
a device whose drain and source are one net, and a width a finger or a length
outside the kit's range stop it in the same way, naming the device. The range
is read from the kit's PCell parameters (``nmos_minW``, ``nmos_maxL`` and so
on, 0.15 um to 10 um a finger and 0.13 um to 10 um long today). A size written
without its unit is read in metres, so ``w=0.74`` is 740000 um and fails here
in about half a second, where it once folded for minutes. The traceback of any
generator error goes to ``build/generate.log``.

The generator reaches VDD from the p band and VSS from the n band only, so an
n device with its drain or source on VDD, or a p device with one on VSS, stops
it with a line that names the device and says so. A tie cell does not need
one: the kit's ties drive their output from a p device to VDD or an n device
to VSS.

Folding
-------

A device wider than its band is split into fingers on the 5 nm grid, as
equal as the grid allows (1.60 um in three gives 0.535, 0.535 and 0.53 um).
The limits are derived from the rules, not typed: an n finger must end
Cnt.e below a gate contact on track 3 (y = 1.26 um) and a p finger Cnt.e
above one on track 4 (y = 1.68 um). With the kit's values that gives 0.77 um
for n and 1.16 um for p, measured from the band edges of the template
(0.27 um and 3.06 um). Every cell is folded to these limits, so both
channel tracks are always free for gate contacts and wires.

Placement
---------

The n fingers and the p fingers are ordered separately, as trails through
the graph whose nodes are diffusion nets and whose edges are fingers. A
trail is walked by Fleury's rule (no bridge while another edge is left)
from an odd node, a supply or the first net. Among the edges it may take,
the walk prefers the gate that comes first in the other band's gate order,
so that a band can follow its partner. Each band is walked alone from
three start rules, and again led by each sequence of the other band, in
its order and reversed, from two start rules. Every order and direction of
the trails of one walk is a sequence.

A pair of sequences is aligned into columns by the least number of
columns, as in a longest common subsequence: an n and a p finger share a
column when they have the same gate net and channel length, and otherwise
each gets a column of its own. In a column with no finger in one band that
band's diffusion either runs on underneath (the next finger continues the
net) or ends. The search counts its steps (edge choices, alignment cells)
and stops at 200,000, so its cost grows gently with the device count; a
twelve-column NAND6 with every device folded orders in 18,122 steps.

Placements are scored by whole sites first and then by the span of each
gate net's columns, since a long gate net crowds the channel. The best three
go to the router in turn. Metal2 runs only up and down, so every net that
crosses a cut between two columns needs a Metal1 track there; a placement
with more than seven nets across one cut is dropped before routing.

Columns, slots and contacts
---------------------------

A slot lies between two columns. Its width follows from what each band
needs there: 0.38 um for a shared contact (Cnt.f, Cnt.a, Cnt.f), 0.89 um
for a break with a contact on each side, and 0.35 um where the diffusion is
shared without a contact, which is Gat.b plus the overhang of a gate
contact pad on each side (review U4). A slot whose diffusion pieces still
come within Act.b of each other is widened until they do not. At the sides
of the cell, p diffusion keeps pSD.c (0.18 um) from the edge, so that its
implant stays inside the cell; a tap's pSD stops short of its n tie, and an
implant reaching into the tap left a pSD.b gap across the rail of a flipped
row (review V7).

A diffusion net gets contacts unless it is a series node met once between
exactly two fingers, where it stays shared diffusion with no contact. A
series node between folded devices is met in several slots, so each gets a
contact and the router straps them (review U2). A contact's Metal1 takes
its M1.c1 end caps on the sides, and its cut is trimmed to cover as few
tracks as it can: a signal contact covers one middle track of its band (2
for n, 6 for p), a supply contact only the track next to its rail. The
other band tracks stay free for wiring.

Each run of neighbouring columns on one gate net gets one poly bar on the
channel track of its contact, and each run gets exactly one gate contact.
Channels longer than the minimum are drawn as long as the schematic asks,
in 10 nm steps.

Routing
-------

The router works on a grid of nodes at each contact, column middle and
Metal2 track x, on each of the seven Metal1 tracks. A node can be Metal1, a
via, Metal2 (at Metal2 tracks and at contacts), or a gate contact (at a
column middle, on tracks 3 and 4). Each node lists the nodes that another
net may not use at the same time, from the sizes of what can be drawn there
(a wire, a 0.29 um via pad, a 0.26 um contact pad) and M1.b, and from M2.a
and M2.b between Metal2 columns. Contacts are fixed to their nets.

Each signal pin first reserves two Metal2 track crossings, a pair along a
Metal1 track or a pair of tracks on one Metal2 column, chosen near the pin's
terminals and away from the channel and from other nets' terminals. The
Metal1, the via and the Metal2 at both crossings are held for the pin, so
that no other net's Metal2 keeps the block's router from dropping a via
there (review V1). A pair is taken only if every net can still reach all of
its terminals around the fixed nodes. The nets are then routed by negotiated congestion, in the
manner of PathFinder: every net is routed alone by Dijkstra from its tree
to its nearest terminal, nodes that two nets want get dearer each round,
and the rounds stop when no node is shared, or after 30. A failed round
moves the reservation of the pin nearest the failing nets, up to twelve times.
A cell that does not route at its least width is tried one and two sites
wider, with the extra width spread over its inner slots in 10 nm steps. A
cell that still does not route fails the build and names its nets.

Two vias of one net on one track closer than Via1 spacing are drawn as one,
with a Metal2 bar to the other's Metal2.

Checks before writing
---------------------

Same-net pieces of Metal1 or Metal2 closer than their spacing are filled,
and pieces under M1.d or M2.d grow along their longer side. Then the whole
shape list is checked: every net is in one piece (contacts join the layers
they sit between, and diffusion joins nothing), no two nets touch, and
Metal1, Metal2, poly and Via1 keep their spacing between any two shapes that
are not one piece. A placement or width whose drawing fails any of these is
dropped and the next is tried, and a cell that fails them all is never
written. Magic's own full DRC
then runs on the painted cell, leaving out only the latch-up rules, which
depend on the row.

LEF
---

The LEF has each port's Metal1 and Metal2 as merged rectangles, and every
other net's metal and every via as obstruction. CLASS and pin directions
come from the cell's kind and pin lists in ``cells/library.tcl``, so that
the three-state Z of ``camux_ebufn_2`` is ``OUTPUT TRISTATE``.

Limits today
------------

The router fails on dense cells whose folded series stacks need a strap
for every node: ``gen_nand6`` puts eleven nets across one cut, and
``gen_nand3_folded`` does not route within two extra sites. A finger
narrower than a contact and its enclosure (0.30 um) cannot be drawn. All
three are listed in ``tests/misses.txt``. Metal2 inside a cell is not kept
to the block's Metal2 tracks, so a wire between two tracks closes both. The
SSPD multiplexer's net classes are read but do not steer the order yet, and
with seven Metal1 tracks its pull-down chain and pulse generator do not
route as one row (review V2 and V3).
