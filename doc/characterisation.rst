Characterisation
================

``otter char`` turns the extracted driver cells into Liberty timing models at
the PDK's corners. Every table value comes from the project's own ngspice runs
on ``build/extracted/CELL.spice``, the netlist that ``otter extract`` writes
and that ``signoff`` simulates. Header values (units, thresholds, operating
conditions) are read from the PDK's Liberty of the same corner, and areas from
the ``SIZE`` of each cell in the PDK's LEF.

Arcs and side states
--------------------

The arcs follow from each output's ``function`` in the PDK's Liberty. For an
input and an output, every assignment of the other inputs is tried, and those
under which the output follows the input are the arc's side states. The arc is
positive or negative unate when every side state gives the same sense.

An arc with one side state is characterised with it. An arc with several is
simulated in each of them at the four corners and the centre of the grid, and
for each output edge the side state with the greatest summed delay is
characterised on the whole grid and written without ``when``. Where the side
state that a ring uses differs from it, the arc is characterised a second time
in the ring's state and written with ``when`` and ``sdf_cond``.

.. list-table:: Arcs written for the sample cells
   :header-rows: 1

   * - cell
     - arc
     - sense
     - side state
     - ``when`` arcs
   * - clkinv_1
     - A to Y
     - negative unate
     - none
     - none
   * - nand2_4
     - A to Y
     - negative unate
     - B = 1
     - none (the ring state is the only side state)
   * - nand2_4
     - B to Y
     - negative unate
     - A = 1
     - none

Simulation
----------

Each point (input slew, output load) is one transient of the extracted cell
with the related input driven by a straight ramp and the output loaded by a
capacitor. The ramp's full swing lasts the slew times the slew derate divided
by the share of the swing between the PDK's slew thresholds (0.6 for 20 and
80 %). The input rises, holds, then falls, so one transient gives both output
edges. The hold after each edge depends on the point's role. The screening
points (the four corners and the centre of the PDK's grid) are held 5 ns plus
three input ramps plus 100 ns per pF of load. Every other point is held twice
its 95 % crossing time plus half an input ramp plus 100 ps, where the 95 %
crossing is interpolated bilinearly between the screening corners of the same
side state. The output must be within 0.5 % of the rail before the next edge
and at the end, or the point fails.

The largest time step of a point is a fiftieth of its longer input ramp or of
5 kohm times its load, whichever is longer, capped at 5 ps. Where the
screening points show an output edge (10 to 95 %, the shorter of the two
edges, interpolated bilinearly) longer than 250 ps, the cap is a fiftieth of
that edge instead, because ngspice's step control otherwise lets a fast
output edge under a slow input ramp drift at its 10 and 95 % crossings
(report *Pin capacitance and the wave bench, 2026-12-20*).

.. list-table:: Figures measured at every point
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - output crossing of the PDK's output threshold less the input crossing of its input threshold
   * - slew
     - time between the output's crossings of the lower and upper slew thresholds, divided by the slew derate
   * - crossings
     - output crossings of 10, 20, 30, 40, 50, 60, 70, 80, 90 and 95 % of the swing, from the input's threshold crossing
   * - pin charge
     - charge into the input while its ramp runs, from the start of the ramp to its end, for each edge

Delay and slew are taken from the crossing times after they are rounded to
the Liberty's resolution (10 fs), so that the ``.wave`` tables and the Liberty
agree exactly: the 50 % crossing is the delay and the 20 to 80 % difference is
the slew.

Pin capacitance is measured over the input edge. ``rise_capacitance`` is the
charge that the input source delivers while its ramp rises, from the start of
the ramp to its end, divided by the swing, and ``fall_capacitance`` the charge
that it draws while the ramp falls. Both come from the point at the middle
index of the PDK's slew and load axes (before the grid rule adds points), in
the side state of the pin's arc. Charge that flows after the ramp has ended,
while the output is still moving, is not counted, so the two edges can
differ. ``capacitance`` is the mean of the two, as in the PDK's Liberty. The
charge from one settled state to the other is not measured, because charge
conservation makes it equal on both edges and no model reads it.

The same ramp is split at its own input threshold crossing into a receiver
capacitance before and after the crossing, as the CCS receiver model splits
it: the charge over each part of the ramp divided by that part's share of
the swing. It is taken at every slew of the PDK's axis at the middle index
of its load axis, points that the grid holds in any case. The Miller charge
of the output's edge flows after the crossing on both edges, and it is
counted only as far as the output moves before the ramp ends, which is
little at fast slews. The pfets, the wider devices in these cells, take
most of their gate charge while the input is low, before the crossing of a
rising input and after that of a falling one. On a falling input both
effects raise the part after the crossing, and the capacitance before it is
the lower one at every slew. On a rising input the two effects oppose each
other, and which part is larger depends on the cell's pfet to nfet width
and on the slew (on clkinv_1 A, whose pfets are four times as wide as its
nfet, the part before the crossing is the larger at every slew of
tt_025C_1v80). The report *Receiver capacitance before and after the
threshold crossing, 2026-12-21* gives the parts and the runs that separate
them. The stage method loads its trees with these figures (*Effective
capacitance and stage delay*). They are written to the ``.wave`` file as
``receiver`` records, and the Liberty keeps its NLDM pin capacitance alone.

Points are simulated in decks of up to 150 that load the models once and step
through their points with ``alter``. Each point's plot is destroyed once its
figures are printed, because ngspice keeps every plot of a session and each
later command slows with their count. This cut the sample's characterisation
by about a quarter and left every figure equal (report *Characterisation
time, 2026-12-21*). The deck size is fixed, so a deck and its
cache key do not depend on the number of workers. The key is taken over the
deck, every file that it includes and the whole output of ``ngspice
--version``, and ngspice runs with ``-n``, so that no ``.spiceinit`` in the
run folder or the home folder can change a figure behind the key. The
installed ``spinit`` of ngspice, which loads its code models and sets no
simulator option, is still read and is not part of the key.

Grid rule
---------

The grid starts from the PDK's own index values of the cell (seven slews and
seven loads). After each pass the midpoint of every interval is simulated,
geometric in slew and arithmetic in load, at every grid value of the other
axis. Where bilinear interpolation of any of the four timing tables, or of
the crossing table of any level, misses the simulated midpoint by more than a
third of the arc bound (5 % or 2 ps, whichever is larger), the interval is
split at that midpoint. Passes repeat
until no midpoint misses. More than 8 passes, or more than 24 values on an
axis, is an error for the arc.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``lib/CORNER/CELL.lib``
     - Liberty of one cell written at the corner, a whole library named ``otter_hd__CELL__CORNER`` (short cell name): header, one ``lu_table_template`` per arc grid, ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``, pin capacitances, area
   * - ``lib/CORNER/CELL.wave``
     - crossing times of every arc and output edge of the cell on the arc's grid, in the Liberty's time unit, with the side state of the tables, and the receiver capacitance of every input pin (``rise_before``, ``rise_after``, ``fall_before``, ``fall_after``) in the Liberty's capacitance unit, as a Tcl list of keys and values
   * - ``tables/CORNER/CELL.lib``, ``tables/CORNER/CELL.wave``
     - the same two files for a cell left out of the written library at the corner

Every file names its generator in its first lines and is committed. A cell
is left out at a corner while its model misses a bound, by the left-out list
of ``lib/otter/kit.tcl`` (today every cell at ss_100C_1v60). Its tables are
built by the same grid rule and used by every prediction and bench, but
``tables/`` is never listed as a library for ``signoff``, OpenSTA or Yosys.
Without ``-out``, ``otter char`` writes each cell to ``lib/`` or ``tables/``
by that list. With ``-out DIR`` it writes to ``DIR/CORNER/``. CI rebuilds a
sample, clkinv_1 and nand2_4 at tt_025C_1v80 into ``build/lib`` and clkinv_1
at ss_100C_1v60 into ``build/tables``, and ``signoff`` compares each file with
its committed one. A cell's tables do not depend on the other cells of a run,
so a sample rebuilds its files exactly.

The two files of a cell are written into a folder beside their own and
moved in only when both are whole, so that a failed or interrupted run
leaves the files it would replace as they were. ``otter char`` refuses an
empty cell or corner list and an option without its value before it
simulates anything. It prints a line to stderr at the start, at each grid
pass and as each ngspice deck ends, with the decks done of the batch, the
points of the deck and the seconds since the start.
