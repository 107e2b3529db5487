Nets and their reduction
========================

Each net case is a routed wire between one driver pin and one or more sink
pins of the kit's cells. The wire is drawn and extracted with Magic 8.3 into
two committed files from one element list: a SPEF ``*D_NET`` that feeds the
method and a SPICE subcircuit that feeds verification. The method reads the
SPEF into an RC tree rooted at the driver pin, adds the sinks' pin
capacitance from the project's Liberty, and computes moments, Elmore delays
and a two-pole response at every sink.

Net cases
---------

A case is a file ``tests/cases/nets/NAME.net``. Every line is a Tcl list, and
a line that starts with ``#`` is a comment. Coordinates are in microns on the
0.005 um grid of Magic's internal unit.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``class line|tree|shielded``
     - class of the net for the error histograms, once
   * - ``driver INSTANCE CELL PIN {X Y} ?flip?``
     - driver cell, placed so that the contact spot of its output ``PIN`` is
       centred at ``X Y``; ``flip`` mirrors the cell about its vertical axis
   * - ``sink INSTANCE CELL PIN {X Y} ?flip?``
     - a sink on an input pin, placed the same way; one line for each sink
   * - ``path met1|met2 POINT POINT ...``
     - a wire of minimum width (0.14 um) through the points, each segment
       horizontal or vertical; a point is ``{X Y}`` or ``INSTANCE/PIN``
   * - ``via {X Y}``
     - a via between met1 and met2 at a point of both a met1 and a met2 path

The contact spot of a pin is its first label on ``locali`` in the kit's mag
view (``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag``), which is where
Magic places the pin's port when it extracts the cell alone. A case is
rejected with its file and line for an unknown keyword, cell or pin, a
driver pin that is not an output or a sink pin that is not an input, a
point off the grid, a diagonal or zero-length segment, a via that does not
join met1 and met2, a pin that no path reaches, and overlapping cells.

.. list-table:: Cases
   :header-rows: 1

   * - cases
     - class
     - wire
   * - ``m1_line_20``, ``_100``, ``_500``, ``_1000``, ``_2000``
     - line
     - met1 line of the named length in um, clkinv_1 or nand2_4 at each end
   * - ``m2_line_20`` to ``m2_line_2000``
     - line
     - the same lengths on met2, with a via over the mcon at each pin
   * - ``tree_fork``
     - tree
     - clkinv_1, a 60 um trunk and two 70 um branches to two sinks
   * - ``tree_comb``
     - tree
     - nand2_4, three sinks on a 300 um trunk, two of them on taps
   * - ``tree_mixed``
     - tree
     - nand2_4, four sinks on met1 and met2 branches joined by three vias
   * - ``tree_uneven``
     - tree
     - clkinv_1, a 20 um branch beside a 300 um branch
   * - ``shielded_line``
     - shielded
     - nand2_4 driving 2,000 um of met1 to a cluster of three sinks
   * - ``shielded_tree``
     - shielded
     - nand2_4 driving a sink one section away beside a 2,000 um branch
   * - ``shielded_line_3400``
     - shielded
     - nand2_4 driving 3,400 um of met1 to one nand2_4 sink

Sinks are clkinv_1 and nand2_4 inputs. A nand2_4 sink is flipped so that its
A input faces the incoming wire.

A resistively shielded net has wire resistance at least the driver's output
resistance and far capacitance at least twice the near, for the driver that
the case names, on both edges and at both corners. ``tests/nets.test``
measures both on every shielded case, corner and edge, with the driver's
resistance taken as the slope of its Liberty delay against load (ring input,
middle slew, the net's load) and C1 and C2 from the admittance moments.

.. list-table:: Shielded cases and nand2_4 (``tests/nets.test``, 2026-12-21)
   :header-rows: 1

   * - case
     - wire to the farthest sink
     - nand2_4 rise / fall, tt_025C_1v80
     - nand2_4 rise / fall, ss_100C_1v60
     - C2 / C1
   * - ``shielded_line``
     - 1.80 kohm
     - 1.87 / 1.43 kohm
     - 2.58 / 2.32 kohm
     - 5.0
   * - ``shielded_tree``
     - 1.79 kohm
     - 1.87 / 1.43 kohm
     - 2.58 / 2.32 kohm
     - 4.4
   * - ``shielded_line_3400``
     - 3.05 kohm
     - 1.87 / 1.43 kohm
     - 2.57 / 2.32 kohm
     - 5.0

The length of ``shielded_line_3400`` was set by measurement: scratch cases
of 3,000, 3,400 and 3,800 um gave 2.69, 3.05 and 3.40 kohm, against
nand2_4's largest slope of 2.57 kohm (rising at ss_100C_1v60), and 3,400 um
keeps 18 % in hand. The two older cases shield on the falling edge at
tt_025C_1v80 alone, so their class checks are listed misses that stand in
``signoff/pending``. The figures of the first cases are given in the report
*Net cases, 2026-12-20*.

Drawing and extraction
----------------------

``bin/otter wire NAME ...`` (or ``-all``) draws and extracts each case and
writes ``tests/cases/nets/NAME.spef`` and ``NAME.spice``; ``-out FOLDER``
writes them elsewhere. Both files name their generator in their first lines.

``magic/draw_wire.tcl`` places the kit cells from their mag views, flattens
them into one layout, and erases the cells' own labels, which name each pin
several times. It then paints an mcon with a 0.29 um met1 pad at each pin, a
via1 with 0.32 um met1 and met2 pads where met2 reaches a pin and at each
``via`` line, and the segments. Each pin contact is labelled with its
instance-qualified name (``x0:Y``), and breakpoint labels (``bp_N``) are
placed along every segment at its ends and at most 10 um apart, because
``extresist`` gives an unbroken wire a single node. The
layout is saved as ``build/layout/NAME.mag``, and the wire alone as
``build/layout/NAME_wire.mag``.

``magic/extract_wire.tcl`` extracts the flat layout with ``extract do
resistance``, ``ext2sim labels on`` and ``extresist`` (tolerance 0.001 ohm,
so that no wire resistor is merged), and extracts the wire alone without
resistance. The element list is then read by ``lib/otter/wire.tcl``:

* **Resistors** come from the ``resist`` lines of the flat layout's
  ``.res.ext`` file, in ohm. ``ext2spice`` is not used, because it merges
  every label of a net into one node.
* **Wire and cell** are told apart by the network itself. With the pin nodes
  removed, the net falls into parts. A part that holds a transistor terminal
  (a node that Magic names ``NET.tN``) lies behind a pin and belongs to the
  cell's own netlist. Every other part is wire. A breakpoint on the cell side
  of a pin, or a cell part that touches two pins, is an error, so a wire
  shorted to a cell's rail or pin fails.
* **Capacitance.** The ``rnode`` lines of this Magic (8.3.629) carry each
  node's share of the net's coupling capacitance only (the trial is in the
  report *Net cases, 2026-12-20*). ``extresist`` shares the capacitance in
  proportion to each node's area, so the shares are used as weights. The
  total is the capacitance of the wire extracted alone, which has no
  coupling, and each wire node takes its weighted part of it.

The pin node is the label on the pin contact, which Magic puts on the
contact's metal side. The mcon cut (9.3 ohm in the technology file) and the
cell's li between the contact and the devices are therefore neither in the
wire nor in the cell's netlist. Coupling capacitance between the wire and
the cells' nets (their rails and pins) is left out of both files too. Wire
parasitics are extracted once, at the technology file's nominal values, and
used at both corners.

Output files
~~~~~~~~~~~~

The SPEF holds one ``*D_NET`` under the full IEEE 1481 header, in the order
``*SPEF`` to ``*BUS_DELIMITER``, then ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``,
``*R_UNIT 1 KOHM`` and ``*L_UNIT 1 HENRY``. ``*DESIGN_FLOW "PIN_CAP NONE"``
states that the file holds the wire alone. The net name is mapped to ``*1``.
Pins are ``INSTANCE:PIN`` (the driver ``O`` with ``*D`` its cell, the sinks
``I``), other nodes are numbered from the driver outward. The ``*D_NET``
total is the sum of the ``*CAP`` entries.

The subcircuit ``NAME`` has the pins as ports, in the case's order (driver
first), with ``:`` written as ``_`` (``x0_Y``), and the same resistors and
capacitors to ground.

Magic prints its node weights to six digits and sums its coupling
capacitance in a different order on each run, so a fresh extraction can
differ from the committed files in the last digit of a capacitance.

Hand check
----------

``tests/nets.test`` checks every committed SPEF, read by the SPEF reader,
against figures worked from the case and the Magic technology file
(``::otter::wire::hand_figures``):

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - bound
   * - total resistance
     - sheet resistance (met1 and met2 0.125 ohm) times the squares of every
       segment's centre line, plus 4.5 ohm for each via cut
     - 5 %
   * - total capacitance
     - area and perimeter capacitance (met1 25.78 aF/um^2 and 40.57 aF/um,
       met2 17.5 and 37.76, li 36.99 and 40.70) of the union of the drawn
       shapes of each layer
     - 10 %
   * - largest node
     - a quarter of the total capacitance, on nets longer than 50 um
     - 25 %

The values are read from the default extraction style of
``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` (variant ``()``). The
wire alone is extracted with the same area and perimeter rules as the hand
figure, so the capacitance check mainly guards the units and the sharing of
the total among the nodes. The figures of every committed case are given in
the report *Net cases, 2026-12-20*.

Reduction
---------

SPEF reader
~~~~~~~~~~~

``::otter::spef::read FILE`` takes the header in its order, the name map,
``*D_NET``, ``*CONN``, ``*CAP`` and ``*RES``, and converts every value to
SI units from the file's unit lines. A file is rejected, with its file and
line, for a missing or misordered unit line (a file without ``*L_UNIT``
too), an unknown unit, a coupling capacitor, an inductor, an unknown keyword
inside a net, a duplicate resistor (the same id or the same two nodes), a
zero or negative resistance, a negative capacitance, a name-map reference
that is not defined, a garbled entry and a truncated file.

Tree builder
~~~~~~~~~~~~

``::otter::tree::build NET -edge EDGE -cells CELLS -corner CORNER`` roots the
net at its driver pin and orients every resistor away from it. A resistor
that closes a loop and a node that the driver does not reach are errors with
their file and line. So is a ``*D_NET`` total that differs from the sum of
the ``*CAP`` entries by more than writers' rounding allows: half a unit in
the last printed digit of the total, plus half a unit in the last printed
digit of each entry (30.0178 fF is accepted for entries that sum to
30.017759 fF). Each sink node gains the pin capacitance of its cell for
the edge that arrives at it (``rise_capacitance`` or ``fall_capacitance``),
read from the project's Liberty of the sink's cell at the corner
(``lib/CORNER/CELL.lib`` where the cell is written there,
``tables/CORNER/CELL.lib`` where it is left out). The Liberty
holds one figure a pin and edge, measured with the side state of the pin's
arc. The instances' cells come from the case file beside the SPEF. The
total net capacitance is the wire's plus the pins'.

Moments and Elmore delay
~~~~~~~~~~~~~~~~~~~~~~~~

``::otter::moments::compute`` gives m1 to m3 of the voltage transfer
function from the driver pin at every node by path tracing, one upward and
one downward pass for each order. ``::otter::moments::elmore`` computes the
Elmore delay separately as the sum of R_ik C_k, with R_ik the resistance
common to the paths from the driver to nodes i and k, taken at their lowest
common ancestor. ``::otter::moments::admittance`` gives y1 to y3 at the
driver.

Two-pole response
~~~~~~~~~~~~~~~~~

``::otter::response::fit`` matches a sink's moments in this order:

.. list-table::
   :header-rows: 1

   * - fit
     - taken when
     - model
   * - single
     - abs(m2 - m1^2) < 1e-6 m1^2, as at a sink one resistor from the driver
     - 1 / (1 + tau s), tau = -m1
   * - pade
     - otherwise, when both poles are real and negative
     - (1 + a1 s) / (1 + b1 s + b2 s^2), matched to m1, m2 and m3
   * - fallback
     - the Pade poles are not both real and negative
     - 1 / (1 + b1 s + b2 s^2), matched to m1 and m2
   * - error
     - the fallback's poles are not both real and negative either
     -

The response to a saturated ramp is evaluated in closed form from the poles
and residues, and the threshold crossings are found by bracketing and
bisection to 1e-4 of their time.

``otter reduce``
~~~~~~~~~~~~~~~~

``bin/otter reduce SPEF -corner CORNER -slew TIME|-ramp TIME ?-edge
rise|fall? ?-case NET?`` checks its inputs, then prints one row per sink and
edge in aligned columns:

.. list-table::
   :header-rows: 1

   * - column
     - contents
   * - ``m1/s``, ``m2/s2``, ``m3/s3``
     - moments at the sink (m0 = 1 everywhere)
   * - ``elmore/ps``
     - Elmore delay from the driver pin
   * - ``pin/fF``
     - the sink's pin capacitance for the edge, as the tree holds it
   * - ``delay/ps``
     - two-pole delay from the driver pin ramp's input threshold to the
       sink's output threshold
   * - ``slew/ps``
     - sink slew between the kit's slew thresholds, divided by
       ``slew_derate_from_library``
   * - ``fit``
     - ``single``, ``pade`` or ``fallback``

The ramp at the driver pin is given by its slew at the kit's slew
thresholds, divided by ``slew_derate_from_library`` as the Liberty measures
it (``-slew``), or by its 0 to 100 % time (``-ramp``), with its unit
(``100ps``); ``-ramp 0ps`` is a step. Both edges are printed unless
``-edge`` names one. The case file defaults to the SPEF's name with
``.net``, and is read as ``otter wire`` reads it. Notes follow the rows as
lines that start with ``#``: one per net and edge with the total capacitance
with pins, the wire's alone and y1 to y3, and a last line with the corner,
the ramp of each edge and the number of rows on the fallback fit.

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - checks
   * - ``tests/wire.test``
     - case errors, placement, breakpoint pitch on every case, technology
       values, union area and perimeter by hand, the wire and cell split,
       and a fresh extraction of three cases against the committed files
   * - ``tests/nets.test``
     - hand check of every case; the subcircuit against the SPEF; at every
       node of every case on both edges m1 < 0 < m2, m3 < 0 and
       y1 > 0 > y2, y3 > 0; T_D = -m1 to 1e-9 relative at every node; the
       single-pole sink of the shielded tree and its neighbour; an ideal step
       into each wire subcircuit in ngspice reaching 50 % at every sink no
       later than its Elmore delay
   * - ``tests/spef.test``, ``tests/tree.test``
     - every rejection of the reader and builder with its file and line,
       values in SI units, pin capacitance per edge
   * - ``tests/moments.test``, ``tests/response.test``
     - moments, Elmore delay and admittance of a three-node tree by hand;
       the 50 % delay of a single RC (ln 2 RC) and of a two-section ladder
       against its exact solution; a ramp response against ngspice; the
       single-pole rule and the fallback at their limits
   * - ``tests/reduce.test``
     - ``otter reduce`` on one RC section by hand, both edges, step and ramp;
       ``-slew`` against ``-ramp``; a missing SPEF and a case with a pin that
       its cell lacks, refused before any output; aligned columns and the
       fallback count

In the step check each sink has its own transient, whose edge and largest
time step are a fiftieth of the sink's Elmore delay, and the source's edge
is a fiftieth of the least Elmore delay of the net. A single RC section in
the same deck must give 0.693 (ln 2) of its Elmore delay. The ratio of the
ngspice step delay to the Elmore delay at every case and sink is given in the
report *Net cases, 2026-12-20*.
