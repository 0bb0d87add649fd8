Characterisation
================

The characteriser (``char/characterise.tcl``) simulates the extracted
netlist of every cell with ngspice and the kit's models, and writes one
Liberty library per corner. ``make liberty`` runs it at tt and ss::

    tclsh char/characterise.tcl -corner tt -cells "camux_inv_1 ..." -out build/lib/camux_tt_1p20V_25C.lib

The corner's process, supply and temperature are read from
``signoff/camux.limits.toml``, and the library is named after them. A
cell's pins, function and three-state condition come from
``cells/library.tcl``, and its area from its LEF. Tap and fill cells get
their area and no simulation.

Each cell of kind logic needs a number of ngspice runs. All of them are
written first, so that a missing netlist or LEF fails before anything is
simulated, and then run one per core in folders under ``build/char``. Every
run folder gets the kit's ``.spiceinit`` with ``set num_threads=1`` added,
so that several runs on one machine do not compete for its cores. A run
fails the whole library if its log holds an ngspice error or a failed
measurement, or if its results are missing or garbled.

Tables
------

Delay, transition and energy tables are indexed by input transition and
load. Every load past the first is multiplied by the drive strength, the
number at the end of the cell's name, so ``camux_ebufn_2`` is loaded with
8 fF where ``camux_inv_1`` sees 4 fF.

=================== ==========================================
index               entries
=================== ==========================================
input transition    18.6, 40, 80, 160, 320, 640 and 1280 ps
load (drive 1)      1, 4, 10, 20, 40, 80 and 160 fF
=================== ==========================================

The input is a straight ramp from 0 to VDD over the index transition
divided by 0.6, so that its 20% to 80% time is the index value. Each table
run sweeps the whole grid inside one ngspice deck.

=========== ========================
measurement thresholds
=========== ========================
delay       input 50% to output 50%
transition  output 20% to 80%
=========== ========================

Side states
-----------

For each input pin we look at every state of the other inputs and ask what
the pin does to each output there. It may switch the output (a logic arc),
enable or disable it (a three-state arc), or do nothing. Each state in which
it does something gets a table run of its own, with the other inputs held
at their levels. At most eight side states are run for each kind and sense
of arc, spread evenly over all of them, so that every arc is still
simulated.

The side states of one kind and sense make one Liberty arc. Its delay and
transition tables take the slowest side state, entry by entry, and its
energy is the mean of the side states. Where a pin switches an output in
both senses, as the select of ``camux_mux2_1`` does, each sense gets an arc
of its own with a ``when`` and an ``sdf_cond`` that list its side states.

Simulator settings
------------------

Every deck runs with ``reltol=1e-4`` and ``trtol=0.005`` (with ``klu``,
``method=gear`` and ``chgtol=1e-16``), and a largest time step of a tenth
of the input ramp, never more than 10 ps. These are tighter than signoff's
own re-simulation. ngspice holds the truncation error of a step to about
reltol times trtol, so a small trtol brings the edges in, and the 10 ps cap
brings in the energy of slow ramps. At the settings of signoff's
re-simulation (``reltol=1e-3``, ``trtol=0.15``, steps up to 20 ps) our
values were up to 1% off a converged run on transition, 3% on delay and 5%
on energy.

The converged run uses ``reltol=1e-5`` and a step of a five-hundredth of
the ramp. ``tclsh study/convergence.tcl run`` characterises both corners at
both settings and fails if any table value or index, capacitance or leakage
moves by more than 0.2%, taken against the larger value and never against
less than 0.001 in the library's units. On the code of commit a9d9e3b it
passed, with the largest moves in the switching energy of ``camux_inv_1``
at heavy loads (0.17% at tt and 0.13% at ss). Delays and transitions moved
by less than 0.03%. The run takes about 75 minutes on two workers, so CI
does not run it.

Delay and transition
--------------------

In a logic table run the pin rises 20 ps into the run and falls once the
outputs have settled. The wait after each edge is 200 ps, two input ramps
and a 40 kohm resistance (divided by the drive) times the load. Every
switched output must be within 1% of VDD of its new level at the end of
each wait. If it is not, the point is run again with the wait doubled, and
an output that has not settled after five tries fails the run. Delay and
transition of each output are measured after the rising and after the
falling edge of the pin.

Switching energy
----------------

The energy of each half of a run, from one edge of the pin to the next, is
taken from the supply sources. The current that each source carries at the
end of the half is the leakage of the state that the half ends in, so that
current times the half's length is subtracted first. What remains is the
energy that VDD gives and the charge that VSS takes, the latter multiplied
by VDD.

How this energy is split between the output's rise and fall is a
convention. Our internal energy of an edge is the mean of the VDD energy
and the VSS energy, less half of C V² of the load where the output moves.
When several outputs switch in one run, the energy is shared evenly between
them. To see why we do this, write the energy of the cell itself (short
circuit current and internal nodes) as a to d:

=============== ============== ============== ================
output edge     VDD gives      VSS takes      internal energy
=============== ============== ============== ================
rise            C V² + a       b              (a + b) / 2
fall            c              C V² + d       (c + d) / 2
=============== ============== ============== ================

Rise and fall add up to what a whole cycle draws from the supply, less the
load's C V² and leakage, which is the sum that signoff checks. Taken from
VDD alone, the load's whole C V² would fall into the rise, and the fall
would be c alone. That is small and at some points slightly negative,
because charge coupled in through the gates can flow back into VDD. The
mean gives each edge a share of the cell's own energy. The library's header
comment states the same convention. Energy is in pJ, the library's voltage
unit times its capacitance unit.

Input capacitance
-----------------

The input source's charge over each half of a table run, less its standing
current, is divided by VDD to give the pin's rise and fall capacitance. It
is read at the 40 ps input transition, the table entry nearest signoff's
50 ps edge, into the lightest load. A pin's capacitance is the mean over
all its table runs, and Liberty's ``capacitance`` is the mean of rise and
fall. An input that switches no output has no table run, and the cell
fails.

Three-state outputs
-------------------

A three-state table run makes four edges of the enable pin at each point,
each followed by the same settling wait as a logic run.

======= =================================================================
edge    what happens
======= =================================================================
first   enables the outputs from the other rail, where a 1 kohm hold has
        kept them until just before the edge (enable delay, transition and
        energy)
second  disables them with only the load on them (disable energy)
third   enables them again, after which a hold of 0.1 ohm pins them at VDD/2
fourth  disables them against that hold (disable delay)
======= =================================================================

Enable delay and transition are measured as for a logic arc. A released
output makes no edge that a threshold could time, so the disable delay
runs from the pin's 50% until the current that the output drives into the
VDD/2 hold has fallen to 10% of its value just before the edge. That is the
time the driver takes to let go of the net, and the load barely changes it.
An output that drives no more than 1 uA into the hold while enabled, or
that still drives more than 10% at the end of the run, fails the run.

In Liberty, an output enabled towards 1 gives the enable arc's
``cell_rise``, and one disabled from 0 (0Z) the disable arc's
``cell_rise``. The disable arc's transitions are zero, which leaves the
output's transition to the arcs that drive it. The energy of a side state
is the sum of its enable half and its disable half, by the convention
above, with half of C V² taken off only in the enable half, where the
output moves. It goes into ``rise_power`` or ``fall_power`` by the level
that the output is driven to.

Off capacitance
---------------

With its driver off, a three-state output still loads the net it shares.
For each input state in which the output floats (at most eight, spread
evenly), a source drives it from 0 to VDD and back with 50 ps edges (20% to
80%). The charge of each edge, less the standing current, is divided by
VDD and averaged over the states to give the rise and fall capacitance,
and Liberty's ``capacitance`` is the mean of the two.

Load of a three-state output
----------------------------

OpenSTA adds the capacitance of every pin on a net to its load, the
driver's own included. A three-state output has its off capacitance in
Liberty, since the other drivers of its net see it, yet the extracted cell
that we simulate already holds it. The tables of a three-state output are
therefore indexed by the run's load plus the output's own capacitance, as
the kit does for its three-state cells. Rise tables (``cell_rise``,
``rise_transition`` and ``rise_power``, of every arc) add the rise
capacitance, and fall tables the fall capacitance. The runs themselves are
the same as for any other output.

For example, ``camux_ebufn_2`` driving 10 fF is looked up at 15.0 fF in
rise and 14.7 fF in fall, which is where its run at 10 fF lies. Indexed by
the run's load alone, its tables gave OpenSTA rise and fall delays about
16% and 11% above ngspice at a 40 ps input transition. ``tests/sta.test``
checks that OpenSTA and a plain ngspice run of the extracted cell now agree
within 2% at that point. Its sweep compares A to Z and TE_B enabling Z, at tt
and ss and at the first, a middle and the last slew and load of the tables,
within 5% or 2 ps. signoff's ``arcs`` loads Z with the index on top of Z's own
capacitance, so its items on these tables stay open in ``signoff/pending``
and the sweep stands in for them.

OpenSTA's switching power counts the same sum, so the internal energy of a
three-state output is taken less half the C*V² of the index, not of the
run's load. Left in, the output's own capacitance would be charged twice,
about 3.6 fJ a rise and 3.4 fJ a fall for ``camux_ebufn_2`` at tt.

``max_capacitance`` of a three-state output is its last load plus the
smaller of its rise and fall capacitance. OpenSTA checks it against the
same sum, so a net within the limit never lies past the end of either
index. Outputs that are not three-state carry no capacitance in Liberty,
and their tables keep the grid.

Leakage
-------

Leakage is an operating point for each input state, at most 64 states
spread evenly over all of them. The cell's power is what every source
delivers: VDD, each input at its level (gate leakage fed by an input at
VDD belongs to the cell), and any hold on an output. A driven output is
left free and must be within 10% of VDD of the level that its function
gives. A floating output is held through 1 ohm at each rail in turn, and
the state leaks the mean of the two. A floating output that takes more
than 1 uA from its hold is being driven, and the cell fails. Liberty gets
a ``leakage_power`` group for each state and the mean over the states as
``cell_leakage_power``, in pW.
