Design review
=============

Each finding of the design review, and each case of the second review of the
plan, with the fix and the test or run that covers it. A part that does not
exist yet is named with the row of ``signoff/pending`` that holds it. Figures
in the failing-case column are those of the design review's own runs. Figures
in the last column come from this project's runs, given in the reports
*Sample cells, 2026-12-19*, *Net cases, 2026-12-20* and *Pin capacitance and
the wave bench, 2026-12-20*, and in *Nets and their reduction*.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - On a resistively shielded net, an ideal-ramp or Thevenin driver misses stage delay and sink slew by 5 to 42 %, because the driver pin's wave has a long tail.
     - high
     - Pin wave built from charge-matched segments read from crossing-time tables. The tables (10 to 95 % crossings of every arc, slew and load) are written beside each Liberty.
     - ``tests/wave.test`` (tables equal the Liberty at 50 % and 20 to 80 %). Driver wave and shielded bench not built yet (``ceff:method:driver``, ``ceff:bench:shielded``).
   * - R2
     - The SPEF holds the wire alone, so a tree without sink pins is up to 29 % light.
     - high
     - Sink pin capacitance from the project's Liberty, per corner, edge and side state. Pin capacitance is written per pin and edge as the charge over the input edge (R14).
     - Pin capacitance per edge against a second simulation (R14). The tree builder adds each sink's ``rise_capacitance`` or ``fall_capacitance`` at its node and nowhere else (``tests/tree.test``, ``tree-branch-caps`` and ``tree-branch-total``). On every net case both edges' totals with pins equal OpenSTA's ``report_net`` of the same SPEF and Liberty (``tests/nets.test``, ``nets-sta-*``). The pi model's C1 + C2 against that total comes with the pi fit (``ceff:method:pi``).
   * - R3
     - One finger of a driver moves the shielded stage delay by under 2 %, which no bound catches.
     - high
     - The fault doubles the length of the whole device.
     - Not built yet (``ceff:fault:driver_length``).
   * - R4
     - Predictions made before ``signoff run`` hide faults that change the method.
     - high
     - Each fault has a ``build`` with relative paths, and benches call ``bin/otter`` at run time.
     - Not built yet (``ceff:bench:stage``, four fault rows).
   * - R5
     - A sink one resistor from the root has a single pole, and the two-pole fit becomes 0/0.
     - medium
     - Single-pole rule for abs(m2 - m1^2) below 1e-6 m1^2.
     - ``tests/response.test``: a sink one resistor from the root beside a 200-section branch takes the single pole with finite delay and slew and its neighbour a stable two-pole fit (``response-single-*``), and moments just inside and just past the limit take the two rules. ``tests/nets.test`` (``nets-shielded-tree-single-pole``): on the extracted shielded tree, whose near sink is one 7.0 ohm resistor from the driver beside 2,000 um of met1, the near sink takes the single pole and the first node of the long branch a stable fit.
   * - R6
     - OpenSTA stops on a SPEF without ``*L_UNIT`` or an ``*R_NET`` without ``*LOADS``.
     - medium
     - Full IEEE 1481 header and ``*LOADS`` in every written file; the reader requires the header.
     - The net cases' SPEF carries the full header with ``*L_UNIT 1 HENRY``, and OpenSTA reads every one with no warning (``tests/nets.test``, ``nets-sta-*``). The reader rejects a file without ``*L_UNIT`` with its file and line (``tests/spef.test``, ``spef-fail-no_l_unit``) and every other missing or misordered unit line. Reduced SPEF with ``*LOADS`` not built yet (``ceff:output:reduced-spef``).
   * - R7
     - The kit's tables were made with older device models, so the median error of extracted cells could miss 10 % at either corner.
     - high
     - The extracted median is measured at both corners on the first cells. A corner that misses is left out of the written library and listed with its median.
     - ``signoff run`` reference check in CI. Measured by ``signoff run`` on 2026-12-19 with both corners listed: 4.6 % at tt_025C_1v80 and 12.5 % at ss_100C_1v60, so ss_100C_1v60 is left out. After the finer time step of 2026-12-20 the figures are 4.0 % and 11.5 % (``signoff run --only reference`` on a copy of the configuration listing the ss Liberty), and the corner stands in ``signoff/pending`` as ``ceff:corner:ss_100C_1v60``.
   * - R8
     - The kit's 7 by 7 grid misses by more than 2 ps at the midpoints of the last slew intervals.
     - medium
     - Midpoint rule: every interval's midpoint is simulated and the interval is split where bilinear interpolation misses by more than a third of the bound, until none does.
     - ``tests/grid.test`` (the rule on made-up arcs, with misses just past and just inside the limit); ``signoff run`` arcs check between grid points of the written library. Grids of 12 by 12 to 18 by 16 resulted (report *Sample cells, 2026-12-19*).
   * - R9
     - CI took about 55 of 60 minutes on 2 cores.
     - medium
     - Sessions carry many points, a fixed deck size keeps cache keys stable, and the time of each CI step is printed.
     - ``.ci/run`` prints the time of each step (report *Sample cells, 2026-12-19*: 8 minutes on 2 cores then; report *Pin capacitance and the wave bench, 2026-12-20*: tests 28 s, sample characterisation 428 s and ``signoff run`` with the wave bench 22 s in a clean-clone run on 2 cores, and 438 to 499 s for the sample in three later runs).
   * - R10
     - A wave through five levels misreads 20 to 80 % slew by 4 to 13 % and cuts off a long tail.
     - high
     - Crossing tables hold 10, 20, 30, 50, 70, 80, 90 and 95 %.
     - ``tests/wave.test``. Zero-resistance test not built yet (``ceff:method:driver``).
   * - R11
     - Segment durations from lumped runs are out of step with a slow input ramp.
     - high
     - Crossings up to 50 % at their absolute table times.
     - Not built yet (``ceff:method:driver``).
   * - R12
     - buf_8's reported Ceff is 7 to 12 % low on the shielded net while its delay is within 1 %.
     - high
     - Open risk, measured when buf_8 is characterised.
     - Not built yet (``ceff:cell:sky130_fd_sc_hd__buf_8/*``).
   * - R13
     - A plain fixed-point Ceff loop needs up to 40 passes.
     - medium
     - Secant update on the vector of Ceffs, limit 100 with the count reported.
     - Not built yet (``ceff:method:ceff``).
   * - R14
     - Pin capacitance integrated from one settled state to the other is the same on both edges by charge conservation (clkinv_1 A 3.563 fF, against the kit's 3.251 fF rising and 2.903 fF falling), so the tree would load every sink 10 to 23 % heavy on one edge.
     - high
     - ``rise_capacitance`` and ``fall_capacitance`` are the charge over the input ramp, from its start to its end, over the swing, at the centre of the kit's grid. ``capacitance`` is their mean. In the characterisation run of 2026-12-20 at tt_025C_1v80, clkinv_1 A gave 3.270 and 3.103 fF, nand2_4 A 9.149 and 8.802 fF and nand2_4 B 9.539 and 8.813 fF (rising and falling).
     - ``tests/pincap.test``: each edge of clkinv_1 A and nand2_4 A and B against the lumped capacitance of equal 50 % delay when the pin is driven through 10 kohm from a step, within 20 % and with rise and fall in the same order, at tt_025C_1v80 from the committed Liberty and at ss_100C_1v60 from the characteriser's own run. A swapped or doubled attribute fails it. nand2_4 A at ss_100C_1v60 is a listed miss (``ceff:cell:pin-capacitance/ss_100C_1v60/nand2_4/A``). ``tests/char.test`` runs the measurement on a behavioural cell against hand values, and the fault ``pin_charge_doubled`` must fail it.
   * - R21
     - The crossing tables are a model that neither OpenSTA nor Yosys reads, and ``signoff`` re-simulates only the Liberty's 50 % delay and 20 to 80 % slew, so a wrong 10, 30, 70, 90 or 95 % crossing would reach every stage's driver wave unproven.
     - high
     - The ``wave`` bench plays every level of the crossing tables back against fresh ngspice runs of the extracted cells at points between the table's indices, with its own decks, table reader and interpolation and the kit's thresholds. Its first runs, on 2026-12-20, found the 10 and 95 % crossings off by up to 12 ps at the largest slews, from the characteriser's time step, so the step is now capped at 5 ps and the grid rule judges every crossing level as well as delay and slew.
     - ``signoff run`` (``wave.crossing_bound_ratio`` at most 1, ``wave.points`` at least 24) and ``tests/wavebench.test`` for the bench's reading, interpolation and selection of the worst ratio. ``tests/grid.test`` (``grid-level-only``) for the grid rule on a crossing level.
   * - S1
     - The locked limits hold no row for the method's accuracy, so bounds written in the project's own configuration could be eased, and no figure exists for ring period, timed path or step delay.
     - high
     - The locked file can only be changed by its owners. The rows are written in ``signoff/otter.toml`` with the benches that print their figures (delay, slew, Ceff, period, timed-path and step ratios at most 1, point counts from below), and a tcltest holds every such row to those bounds, so an eased row fails CI.
     - Not built yet (``ceff:bench:stage``, ``ceff:bench:ring``, ``ceff:bench:path``, ``ceff:bench:step``).
   * - S2
     - A reduced ``*D_NET`` that joins every sink to the pi model's far node gives the near and far sinks of a shielded tree the same Elmore delay, and OpenSTA applies an ``*R_NET``'s pi model to rising outputs only.
     - high
     - The reduced ``*D_NET`` is written as a small tree that keeps each sink's Elmore delay and the three admittance moments, and every sink's delay is tested in OpenSTA on both edges.
     - Not built yet (``ceff:output:reduced-spef``).
