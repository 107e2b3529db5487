Effective capacitance and stage delay
=====================================

A stage is one driver cell, sensitised through its ring input with its side
inputs tied as in the ring, driving one routed net to its sinks. The method
reduces the net's RC tree to a pi model, builds the driver pin's waveform
from the driver's crossing-time tables at charge-matched effective
capacitances, and applies each sink's two-pole transfer function to that
waveform. Every figure is held in SI units inside the kit.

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
direction (``lib/otter/driver.tcl``). It is extended to 0 % along its first
segment and to 100 % along its last. Each crossing is read from the
crossing-time tables of the driver's ring arc (``CELL.wave``) at
the input slew and an effective capacitance of its own:

- Up to 50 %, the crossing is the table's absolute time at the Ceff that
  matches the pi model's charge from the start of the swing to that level,
  C1 + C2 v2 / v.
- Above 50 %, the segment that ends at the level carries the charge
  Ceff dv, with the Ceff that matches the charge over that segment alone,
  C1 + C2 dv2 / dv, at the driver's current in the middle of the segment.
  The lumped waves of the tables cross the segment's two levels at Ta(C) and
  Tb(C), so their mean current over the segment, C dv / (Tb - Ta), stands
  at their middle time (Ta + Tb) / 2. The segment takes the load C* whose
  middle time is its own, start + D / 2, and lasts
  D = Ceff / C* (Tb(C*) - Ta(C*)). A segment that starts on the lumped wave
  of its Ceff takes that wave's duration, and so does any segment once the
  input ramp has ended and the current no longer changes with time. While
  the input still rises, a segment that starts later than the lumped wave of
  its Ceff meets the stronger current of that later time. C* is found by
  regula falsi (Illinois) from Ceff to 1e-9 of the duration, within the
  same limit of steps as the Ceff vector, and is the nearer end of the
  tables' loads where the middle times of all lie on one side.

The 40 and 60 % levels bound the wave's bend where the far capacitance
starts to draw current behind a resistive shield. Without them the wave
cut the bend and the charge-matching loop left the 50 % Ceff low
(*Design review*, R23).

The far node's voltage v2 follows the wave through R C2 from rest, solved
exactly on each linear piece. The levels up to 50 % read the pi model of the
tree before the receivers' crossing, and the segments above it the pi model
of the tree after it. The ten Ceffs start at C1 + C2 and are
updated by a secant step on each entry until the charge matched on the wave
differs from the Ceff it was read at by at most 0.01 % on every entry. A
secant step that would put the Ceffs up to 50 % out of rising order or the
crossings out of time order, or that follows a step on which the worst
mismatch grew, is replaced by the plain step to the matched Ceffs. More than
100 iterations is an error, and ``otter stage`` prints the most that any
stage took.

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
     - the Ceff of each table level in F, from the charge since the start
       of the swing up to 50 % and from the charge over the segment that
       ends at the level above it
   * - ``iterations``
     - the wave evaluations that the solve took

Effective capacitance and gate figures
--------------------------------------

The reported Ceff is the one of the 50 % level, which lies between C1 and
C1 + C2 by construction (``lib/otter/stage.tcl``). The wave's own 50 %
crossing is the gate delay. Because the crossing tables' 50 % entries equal
the Liberty's delay table, the Liberty delay at the input slew and Ceff is
the same figure. The Liberty's transition at the input slew and Ceff is the
driver slew.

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
50 % Ceff, the crossing tables up to 50 % at their own Ceffs, and each
sink's receiver record at its sink slew. A lookup past either end of an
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
     - the same runs for the shielded line and tree alone, from the shared
       cache
     - the same four figures
   * - ``step`` (``verify/step.tcl``)
     - an ideal step into each net's wire subcircuit, each sink on the
       capacitance that its Elmore delay used, with the edge and the largest
       time step at 1/50 of that sink's Elmore delay
     - ``elmore_ratio``, ``points``, and ``single_rc_ratio`` as a check of
       the edge

The stage bench's runs are cached under ``build/verify-cache/stage/``, keyed
on the deck text with every included file replaced by its SHA-256 and the
whole ``ngspice --version`` output, and a deck includes only the cell
netlists that it instantiates. The measured figures are in the report
*Stage, shielded and step benches, 2026-12-20*.
