Effective capacitance and stage delay
=====================================

A stage is one driver cell, sensitised through its ring input with its side
inputs tied as in the ring, driving one routed net to its sinks. The method
reduces the net's RC tree to a pi model, builds the driver pin's waveform
from the driver's crossing-time tables, and applies each sink's two-pole
transfer function to that waveform. Every figure is held in SI units inside
the kit.

Receivers
---------

A receiver's input does not hold one capacitance over its edge, and how its
charge divides at the input's threshold crossing depends on the edge
(*Characterisation*). On a falling input, the charge that a sink takes
before its 50 % crossing is smaller than its Liberty pin capacitance
suggests, and the charge after it is larger except at the fastest slews. On
a rising input either part can be the larger, and the part before the
crossing exceeds the Liberty figure at slow slews. The report *Receiver
capacitance before and after the threshold crossing, 2026-12-21* gives the
figures. A tree loaded with the Liberty figure at every sink put the stage
bench's Ceff up to three times its bound off (*Design review*, R22). The
method therefore builds each net's tree three times, for the edge that
arrives at the sinks:

.. list-table::
   :header-rows: 1

   * - tree
     - sink capacitance
     - used for
   * - before
     - receiver capacitance before the threshold crossing
     - the pi model of the wave up to 50 % and the reported Ceff; sink crossings up to 50 %
   * - after
     - receiver capacitance after the threshold crossing
     - the pi model of the wave's segments above 50 %; sink crossings above 50 %
   * - liberty
     - the Liberty's ``rise_capacitance`` or ``fall_capacitance``
     - the textbook two-step figures

The receiver capacitances come from the crossing-table file beside the
Liberty (*Characterisation*).

Pi model
--------

The pi model of O'Brien and Savarino matches the first three admittance
moments of the tree at the driver, y1 = sum C_k, y2 = sum C_k m1(k) and
y3 = sum C_k m2(k), taken over every node including the sinks' pin
capacitance for the edge that arrives at them (``lib/otter/pi.tcl``).

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - C2, far capacitance
     - y2^2 / y3
   * - C1, capacitance at the driver
     - y1 - C2
   * - R
     - -y3^2 / y2^3

A net whose y2 is zero holds no resistance for the model, and a fit that
gives a negative element is an error for that net.

Driver waveform
---------------

The driver pin's waveform is piecewise linear through its crossings at 10,
20, 30, 40, 50, 60, 70, 80, 90 and 95 % of the swing, in the output's own
direction (``lib/otter/driver.tcl``). It is extended to 100 % along its last
segment. Every crossing comes from the crossing-time tables of the driver's
ring arc (``CELL.wave``) at the input slew, in three parts.

.. list-table::
   :header-rows: 1

   * - part
     - crossings
     - load seen by the driver
   * - first level
     - 10 %, and the wave's start where the lumped wave's line through its
       10 and 20 % crossings meets 0 %
     - the lumped load that matches the pi model's charge up to 10 %,
       C1 + C2 v2 / v
   * - early levels
     - 20, 30, 40 and 50 %
     - the pi model itself, driven by the driver's current (below)
   * - late levels
     - 60, 70, 80, 90 and 95 %
     - one segment a level, each at the Ceff that matches the charge over
       the segment alone, C1 + C2 dv2 / dv

**Output capacitance.** The driver charges a capacitance of its own at the
pin (drain junctions and the gate-drain overlap). Once the input has
settled the driver's current depends on its output voltage alone, so two
lumped loads C_a and C_b that take a band of levels in d_a and d_b satisfy
(C_a + C_o) / d_a = (C_b + C_o) / d_b. C_o is taken for each band between
two adjacent levels at the tables' fastest input slew, as the median over
neighbouring pairs of loads. A band that does not lengthen with load, or
that would give a negative C_o, is an error. C_o grows toward the end of the
swing, as the junctions' reverse bias falls. From the committed tables at
tt_025C_1v80 it is 6.5 fF (10 to 20 %) to 10.6 fF (90 to 95 %) for nand2_4
rising, 6.1 to 11.4 fF falling, and 1.9 to 3.2 fF for clkinv_1. On nand2_4
rising, the pairs from 5 to 80 fF gave 6.3 to 6.8 fF in the 10 to 20 %
band and 7.0 to 7.2 fF in the 50 to 60 % band (scratch runs of the
committed tables, 2026-12-21).

**Early levels.** The driver is a current source of its pin voltage and of
time, with C_o in parallel, read off the lumped waves of the tables. At
level f and time t the current is that of the lumped load C* whose wave
passes through f at t, (C* + C_o) dv / (Tb(C*) - Ta(C*)) for the band
between levels a and b that holds f, where each lumped wave is the
piecewise-linear wave through its own crossings and the tables are read
linearly between their loads. Every lumped load's own wave therefore solves
the pin's equation, and a pi model without resistance or far capacitance
gives the tables' crossings exactly. From the 10 % crossing, with the far
node where the first part left it, the pin and the far node are stepped
forward in time. Each step holds the current at its value in the middle of
the step and is exact for the pi model: the charge-weighted mean of the two
nodes rises at i / (C_a + C2), and their difference relaxes with
R C_a C2 / (C_a + C2), where C_a = C1 + C_o. A step moves the pin by at
most 0.2 % of the swing and lasts at most the time in which the lumped wave
of the driver's state moves that far, and a step that would pass the end of
a band is cut to reach it, because the current changes its slope there.
More than 100,000 steps is an error.

Behind a resistive shield the pin rises quickly on C1 while the far
capacitance still holds the wire low. The driver then reaches each level
at a lower current than a lumped load of the same charge would draw from
it, so a crossing read from the tables at the charge-matched Ceff comes
early. On nand2_4 driving 3,400 um of met1 at tt_025C_1v80 and a 28.4 ps
input slew, that rule put the pin's 50 % crossing 8.9 % early on the
rising edge (301.4 ps against 331.0 ps in ngspice), and the driver current
puts it 2.4 % early (323.0 ps), 3.9 % early falling (187.2 against
194.9 ps). The same current into the case's full RC tree, stepped by
backward Euler, gave 335.5 ps rising and 202.3 ps falling, 1.4 and 3.8 %
late (scratch runs of 2026-12-21): the pi model, which holds only C1 at
the pin, makes the pin early, the driver model's remaining error makes it
late, and on this case the two partly cancel.

**Late levels.** The segment that ends at a level carries the charge
Ceff dv at the driver's current in the middle of the segment. The lumped
waves of the tables cross the segment's two levels at Ta(C) and Tb(C), so
their mean current over the segment, (C + C_o) dv / (Tb - Ta), stands at
their middle time (Ta + Tb) / 2. The segment takes the load C* whose
middle time is its own, start + D / 2, and lasts
D = (Ceff + C_o) / (C* + C_o) (Tb(C*) - Ta(C*)). A segment that starts on
the lumped wave of its Ceff takes that wave's duration, and so does any
segment once the input ramp has ended and the current no longer changes
with time. C* is found by regula falsi (Illinois) from Ceff to 1e-9 of the
duration, within the same limit of steps as the Ceff vector, and is the
nearer end of the tables' loads where the middle times of all lie on one
side.

The far node's voltage v2 follows the wave through R C2 from rest, solved
exactly on each linear piece. The first and early levels read the pi model
of the tree before the receivers' crossing, and the late segments the pi
model of the tree after it. The first level's Ceff starts at C1 + C2 and is
updated until it moves by at most 0.01 %. The late Ceffs start at C1 + C2
and are updated by a secant step on each entry until the charge matched on
the wave differs from the Ceff it was read at by at most 0.01 % on every
entry. A secant step that would put the crossings out of time order, or
that follows a step on which the worst mismatch grew, is replaced by the
plain step to the matched Ceffs. More than 100 iterations of either is an
error, and ``otter stage`` prints the most that any stage took.

``::otter::driver::wave`` returns the wave as a dict, seen in the output's
own direction as a rise from 0 to 1:

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - ``levels``
     - 0, each table level as a fraction of the swing, 1
   * - ``times``
     - the time of each level from the input's threshold crossing, in s
   * - ``far``, ``far_late``
     - the far node of the pi model before and after the receivers'
       crossing at each of those times
   * - ``ceffs``
     - the Ceff of each table level in F: up to 50 % the one that matches
       the charge since the start of the swing on the wave, above it the
       one of the segment that ends at the level
   * - ``output_caps``
     - C_o of each band, keyed by its lower level
   * - ``iterations``
     - the most evaluations that the first level or the late levels took

Effective capacitance and gate figures
--------------------------------------

The reported Ceff is the lumped load at which the Liberty's delay at the
input slew equals the wave's own 50 % crossing, found by bisection on the
delay table (``lib/otter/driver.tcl``, ``delay_ceff``). It is the effective
capacitance in the sense that the stage bench's reference uses, and the
Liberty delay at Ceff is the gate delay by construction. A wave whose 50 %
crossing lies outside the delay table's range at the input slew is an
error. The Ceff that matches the charge up to 50 % is kept in the wave's
``ceffs``. On a scan of 720 pi models both lie between C1 and C1 + C2
(``driver.test``). The wave's own 50 % crossing is the gate delay, and the
Liberty's transition at the input slew and Ceff is the driver slew.

Sink response and stage delay
-----------------------------

Each sink's transfer function from the driver pin is the two-pole fit of
*Nets and their reduction*, on the tree before the receivers' crossing for
crossings up to 50 % and on the tree after it for the crossings above. Its response to the pin wave is the sum of one
saturated ramp for each segment of the wave, in closed form, and its
crossings are found by stepping to a bracket and bisecting. The stage delay
runs from the input's 50 % crossing to the sink's 50 % crossing, and the
sink slew is the time between the kit's slew thresholds divided by
``slew_derate_from_library``. A falling edge reads its thresholds from the
top of the swing.

The textbook two-step figures are printed beside the method's: one
saturated ramp through the Liberty's delay at Ceff, with the Liberty's
transition at Ceff as its slew, applied to the sink models of the tree with
the Liberty's pin capacitance.

Tables read at each corner
--------------------------

Predictions read each cell's Liberty and crossing tables from
``lib/CORNER/`` where the cell is written at that corner, and otherwise from
``tables/CORNER/`` (both cells at ss_100C_1v60 today), so that the method is
proven at both corners. A cell in neither folder is an error that names both
paths and the command that builds them. The driver's and the receivers'
files of one stage must carry the same header but for their names.

The command
-----------

``bin/otter stage SPEF ... -corner CORNER -slew TIME[,TIME...] ?-driver
CELL? ?-edge rise|fall?`` prints one row for each net, input slew, output
edge and sink, as each stage is done. The sink cells come from the net case
beside each SPEF, and ``-driver`` replaces the case's driver cell. Lines
that start with ``#`` are comments.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - ``net``, ``driver``, ``sink``
     - the SPEF's net, the driver cell and the sink pin
   * - ``input_slew/ps``
     - input slew, as the Liberty measures it
   * - ``edge``
     - output edge at the driver pin and the sinks
   * - ``c1/fF``, ``r/ohm``, ``c2/fF``
     - the pi model of the tree before the receivers' crossing
   * - ``ceff/fF``, ``iterations``
     - the 50 % level's Ceff and the iterations of the Ceff vector
   * - ``gate/ps``, ``driver_slew/ps``
     - gate delay and driver slew
   * - ``delay/ps``, ``slew/ps``
     - stage delay and sink slew of the method
   * - ``textbook_delay/ps``, ``textbook_slew/ps``
     - the same figures by one saturated ramp at Ceff
   * - ``fit``
     - the sink's fit (``single``, ``pade`` or ``fallback``)
   * - ``range``
     - ``inside``, or ``outside`` where a lookup of the stage read a table
       outside its range

A row marked ``outside`` is followed by one ``#   outside:`` line for each
table and axis that was read outside its range, with the value and the
range. The lookups judged are the delay table at the input slew and the
reported Ceff, the 10 % crossing table at the first level's Ceff, the
crossing tables up to 50 % at the net's total capacitance, and each sink's
receiver record at its sink slew. A lookup past either end of an
axis by more than the width of the axis's end interval is an error with the
same facts, because no bench proves a prediction there.

Benches
-------

Three benches under ``signoff run`` prove the method. They share no code
with the package and call ``bin/otter`` at run time, so a fault planted in a
copy of the project reaches their predictions. With the wave bench they
share ``verify/common.tcl``: reading files, one ngspice run and the figures
it prints, the ngspice version, the kit Liberty's groups and ports, each
cell's written files (``lib/`` before ``tables/``, by their own lookup) and
the subcircuits that the bench's netlist defines. The wave bench plays back
the tables of exactly those cells.

.. list-table::
   :header-rows: 1

   * - bench
     - reference
     - figures
   * - ``stage`` (``verify/stage.tcl``)
     - every net case driven by the extracted clkinv_1 and nand2_4 through
       their ring inputs into the extracted receivers, each receiver's output
       on the kit's centre load of its cell, at three off-grid input slews;
       Ceff from one sweep of 12 lumped loads per driver, slew and corner
     - ``delay_bound_ratio``, ``slew_bound_ratio``, ``ceff_bound_ratio``,
       ``points``
   * - ``shielded`` (``verify/stage.tcl -class shielded``)
     - the same runs for the shielded cases alone, each with the driver that
       its case names, from the shared cache
     - the same four figures
   * - ``step`` (``verify/step.tcl``)
     - an ideal step into each net's wire subcircuit, each sink on the
       capacitance that its Elmore delay used, with the edge and the largest
       time step at 1/50 of that sink's Elmore delay
     - ``elmore_ratio``, ``points``, and ``single_rc_ratio`` as a check of
       the edge

A driver is judged on a net whose wire and kit pin capacitance stay within
the ``max_capacitance`` of the driver's output in its own Liberty at the
corner, because its tables end there. The bench prints each pair that it
leaves out with both figures. At tt_025C_1v80 clkinv_1 (190.4 fF) does not
drive shielded_line (193.1 fF) or shielded_line_3400 (297.7 fF).

Every bench command takes ``-sample ci`` or ``-sample full``. ``full``
judges every point. ``ci`` judges the points of the committed list
``verify/sample/BENCH.ci`` at the bench's corner (``verify/sample.tcl``), one
point a line: corner, driver, net case, index of the driver's off-grid slew
and output edge for the stage and shielded benches; corner, cell, related
pin, side state, output edge and the slew and load intervals for the wave
bench; corner and net case for the step bench. A line that names an unknown
field, a point that the full run does not have, a second copy of a point or
a list without a point at the corner fails with the file and line. Each list
holds fixed coverage points and at most four points a corner taken from full
runs, marked ``worst``, oldest first. ``tclsh verify/sample.tcl update
build/signoff/otter NOTE`` adds the worst point that each bench printed in
a full run to its list, where the list does not hold it already, and drops
the oldest ``worst`` line of a corner that has four. It refuses the logs of
a run that was not full.

.. list-table::
   :header-rows: 1

   * - bench
     - fixed coverage points of the CI list
   * - wave
     - every arc edge whose tables the benches read at the corner, every
       level, at the last interval of both axes and at the middle ones
   * - stage
     - every net case with every driver whose tables are present at the
       corner and whose limit the net meets, both edges, at one slew
       rotated over the nets
   * - shielded
     - each shielded case with its driver, every slew and edge (the full
       run)
   * - step
     - every net case (the full run)

A stage deck holds one driver, one input slew and the nets judged there,
with the shielded cases in decks of their own, so that a CI sample
simulates only what its points need and the shielded bench takes the stage
bench's decks from the cache where their points meet.

The stage bench's runs are cached under ``build/verify-cache/stage/``, keyed
on the deck text with every included file replaced by its SHA-256 and the
whole ``ngspice --version`` output, and a deck includes only the cell
netlists that it instantiates. The figures of the first full run of this
method are in the report *Full verification run, 2026-12-21*, and those of
the earlier method in *Stage, shielded and step benches, 2026-12-20*.
