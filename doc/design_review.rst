Design review
=============

Each finding of the design review, and each case of the second review of the
plan, with the fix and the test or run that covers it. A part that does not
exist yet is named with the row of ``signoff/pending`` that holds it. Figures
in the failing-case column are those of the design review's own runs, except
in the rows that this project's runs added (R22, R23, R29). Figures in the
last column come from this project's runs, given in the reports *Sample
cells, 2026-12-19*, *Net cases, 2026-12-20*, *Pin capacitance and the wave
bench, 2026-12-20*, *Stage, shielded and step benches, 2026-12-20*,
*Characterisation time, 2026-12-21* and *Full verification run,
2026-12-21*, and in *Nets and their reduction*.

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
     - ``tests/wave.test`` (tables equal the Liberty at 50 % and 20 to 80 %). The shielded bench under ``signoff run`` at both corners (``shielded.*`` rows). Worst ratios of the method at tt_025C_1v80: delay 0.647, slew 0.591, Ceff 0.847; at ss_100C_1v60: 0.405, 0.740, 0.501. The textbook two-step figures on the same points: delay 1.823 and slew 8.767 at tt_025C_1v80, 0.737 and 6.804 at ss_100C_1v60 (``signoff run`` in the clean-clone CI run of commit 45cd118, after R23). With the wave of R29, each case with its named driver and ``shielded_line_3400`` added, full run of commit aac1a3d: method 0.156, 0.369, 0.881 at tt_025C_1v80 and 0.178, 0.560, 0.256 at ss_100C_1v60; textbook delay 3.611 and slew 8.573, and 1.457 and 8.118.
   * - R2
     - The SPEF holds the wire alone, so a tree without sink pins is up to 29 % light.
     - high
     - Sink pin capacitance from the project's Liberty, per corner, edge and side state. Pin capacitance is written per pin and edge as the charge over the input edge (R14).
     - Pin capacitance per edge against a second simulation (R14). The tree builder adds each sink's ``rise_capacitance`` or ``fall_capacitance`` at its node and nowhere else (``tests/tree.test``, ``tree-branch-caps`` and ``tree-branch-total``). On every net case both edges' totals with pins equal OpenSTA's ``report_net`` of the same SPEF and Liberty (``tests/nets.test``, ``nets-sta-*``). The pi model's C1 + C2 against that total comes with the pi fit (``ceff:method:pi``).
   * - R3
     - One finger of a driver moves the shielded stage delay by under 2 %, which no bound catches.
     - high
     - The fault doubles the length of the whole device: every finger of nand2_4's input-A pull-down (``MMN0``, m = 4, in the kit's CDL), 0.15 to 0.30 um. Measured with ngspice on 2026-12-20: +21.3 % falling delay into 170 fF, +16.4 % falling stage delay on the shielded line with the driver alone changed.
     - ``[[fault]]`` ``driver_length`` in ``signoff run``, whose ``build`` re-extracts nand2_4 in the copy and which must fail ``shielded.delay_bound_ratio``.
   * - R4
     - Predictions made before ``signoff run`` hide faults that change the method.
     - high
     - Each fault has a ``build`` with relative paths, and benches call ``bin/otter`` at run time.
     - The stage and shielded benches call ``bin/otter stage`` and the step bench ``bin/otter reduce`` in the copy under test. ``[[fault]]`` entries ``pi_swap_shielded`` and ``kohm_as_ohm_shielded`` fail ``shielded.delay_bound_ratio`` through the method alone, with the reference runs from the shared cache, and ``driver_length`` through a re-extracted netlist.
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
     - ``.ci/run`` prints the time of each step (report *Sample cells, 2026-12-19*: 8 minutes on 2 cores then; report *Pin capacitance and the wave bench, 2026-12-20*: tests 28 s, sample characterisation 428 s and ``signoff run`` with the wave bench 22 s in a clean-clone run on 2 cores, and 438 to 499 s for the sample in three later runs). The stage bench reads its Ceff reference from one sweep of 12 lumped loads per driver, slew and corner, shared by all nets, and caches its runs under ``build/verify-cache/``; the shielded bench and the method faults take every reference run from that cache (report *Stage, shielded and step benches, 2026-12-20*).
   * - R10
     - A wave through five levels misreads 20 to 80 % slew by 4 to 13 % and cuts off a long tail.
     - high
     - Crossing tables hold 10, 20, 30, 40, 50, 60, 70, 80, 90 and 95 % (40 and 60 % since R23).
     - ``tests/wave.test``. ``tests/driver.test`` (``driver-zero-resistance-*``): a net of zero resistance gives back the Liberty's delay and slew to 1e-9 at every grid point of both ring arcs and edges, with the load at the driver or behind R = 0.
   * - R11
     - Segment durations from lumped runs are out of step with a slow input ramp.
     - high
     - The 10 % crossing at its absolute table time. From there to 50 % the pin is stepped under the current of the lumped wave that passes through its own level and time, which follows the input ramp by construction (R29). Each segment above 50 % carries its charge at the driver's current of its own middle time, read from the lumped wave whose middle time of that segment is the same (R23).
     - Stage bench at the midpoints of the last slew intervals (1,351.3 ps at tt_025C_1v80, 4,392.8 and 4,686.6 ps at ss_100C_1v60). On nand2_4 and the shielded line at tt_025C_1v80 and 1,351.3 ps, the far sink's stage delay was -1.8 % (falling) against ngspice with segment durations read at their Ceff alone. ``tests/driver.test`` (``driver-duration-*``): the middle-time rule against hand values on made-up tables, a start on the lumped wave, a current that time does not change, the clamp at both ends of the loads, a segment that does not rise and the step limit.
   * - R12
     - buf_8's reported Ceff is 7 to 12 % low on the shielded net while its delay is within 1 %.
     - high
     - Open risk, measured when buf_8 is characterised.
     - Not built yet (``ceff:cell:sky130_fd_sc_hd__buf_8/*``).
   * - R13
     - A plain fixed-point Ceff loop needs up to 40 passes.
     - medium
     - Secant update on each entry of the vector of Ceffs, limit 100 with the count reported. A secant step that would put the crossings out of order, or that follows a step on which the worst mismatch grew, is replaced by the plain step: without that guard 13 of a scan of 720 pi models failed (crossings out of order or no settling within 100) in a scratch run of 2026-12-20 with the eight-level wave; that run was not repeated with the ten-level wave.
     - ``tests/driver.test``: a scan of 720 pi models (both ring drivers and edges, three slews, C1 1 and 10 fF, R 10 ohm to 10 kohm, C2 1 to 150 fF) settles within 46 iterations (34 with the eight-level wave before R23), and its slowest model fails with the limit one below its count (``driver-scan-limit``, ``driver-past-limit``). ``otter stage`` prints the most iterations of a run.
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
   * - R16
     - A step that ngspice rounds to its time step makes a short line's 50 % delay equal its Elmore delay, so an edge error decides the step bench's row.
     - high
     - Each sink has its own run, with the step's edge and the maximum time step at 1/50 of that sink's Elmore delay, and each sink's capacitance exactly the figure and edge that ``otter reduce`` printed for its Elmore delay. A single RC is run with the same rule and must give ln 2.
     - Step bench under ``signoff run``: ``step.elmore_ratio`` 0.7578 at tt_025C_1v80 and 0.7577 at ss_100C_1v60, 52 points each, single-RC ratio 0.6931 (runs of 2026-12-20). ``tests/stepbench.test`` for the edge rule, the ln 2 check and the selection of the worst ratio.
   * - R17
     - At a written corner CI builds only the sample, so a bench that reads ``build/lib`` there finds arcs missing.
     - high
     - Predictions read the committed files of each cell and corner, refined by R24.
     - As R24.
   * - R19
     - More arcs at a left-out corner and the benches could push CI past its budget.
     - medium
     - Every CI step is timed on 2 cores against the budget table.
     - CI step times in the report *Stage, shielded and step benches, 2026-12-20*: tests 217 s, extraction 7 s, sample characterisation 1,020 s, ``signoff run`` 1,261 s, 2,510 s in all, on 2 cores (clean-clone run of commit 45cd118). The sample characterisation stays over its 8 minutes (``ceff:ci:characterisation-time``).
   * - R22
     - A receiver's input charge divides unevenly at its threshold crossing, so its Liberty pin capacitance misloads the tree on both sides of it. On a falling input much less charge comes before the crossing and more after it (Miller charge and the pfets' gate charge), and on a rising input either part can be the larger (report *Receiver capacitance before and after the threshold crossing, 2026-12-21*). With the Liberty's figure at every sink, the stage bench's Ceff missed by up to 3.0 times the bound on 20 um lines into nand2_4 (10.49 fF against a delay-matched 9.13 fF), and a receiver with an open output gave a sink slew of 95.8 ps where one loaded as characterised gave 79.5 ps.
     - high
     - The characteriser splits each pin's input charge at the ramp's threshold crossing into a receiver capacitance before and after it, at every slew of the kit's axis and the centre load, as the CCS receiver model does, and writes it to the ``.wave`` file. The method loads the tree of the wave up to 50 % and of the sink crossings up to 50 % with the capacitance before, the rest with the capacitance after, each at the sink's own slew, repeating until no sink slew moves by 0.1 %. The stage bench loads each receiver's output with the kit's centre load of that cell.
     - ``tests/char.test`` (``char-receiver-caps``) against hand values of the behavioural cell at two slews; ``tests/stage.test`` (``stage-receiver-*``, ``stage-slew-passes``). Stage bench at tt_025C_1v80: worst delay, slew and Ceff ratios 1.310, 1.339 and 2.724 with the Liberty's pin capacitance and loaded receivers, 0.764, 1.055 and 1.176 with the receiver model, and 0.647, 0.734 and 0.847 with the wave of R23 (runs of 2026-12-20, the last in the clean-clone CI run of commit 45cd118).
   * - R23
     - nand2_4 driving 2,000 um of met1 or met2 at tt_025C_1v80, falling output. At 150.9 ps input slew, Ceff was 5.1 to 5.9 % below the delay-matched reference (shielded line 104.6 against 111.1 fF), because the straight segment from 30 to 50 % cuts the bend where the far capacitance starts to draw current: the pi model took 108.2 fF of charge to 50 % on the piecewise wave through ngspice's own crossings and 109.4 fF on ngspice's dense wave, and the charge-matching loop about doubles that shortfall. At 1,351.3 ps on the shielded tree, the near sink's slew was 5.3 % short, because each segment above 50 % took the duration of the lumped wave of its Ceff, which runs through the segment later in the input ramp, at a stronger current.
     - high
     - Fixed. The crossing tables gained the 40 and 60 % levels (with them the pi model takes 109.1 fF to 50 % on ngspice's crossings). Each segment above 50 % carries its charge Ceff dv at the lumped waves' current of its own middle time (*Effective capacitance and stage delay*, section Driver waveform). The shielded line's Ceff is now 107.1 fF (-3.6 %), and the shielded tree's near sink slew 592.5 against 597.3 ps (-0.8 %). Reading each segment at the load whose lumped wave crosses its first level at the same time, scaled by Ceff over that load, was tried first and not kept: it missed by 6.5 % on 20 um of met2 at ss_100C_1v60 and 4,686.6 ps, where crossing times hardly move with load; the middle-time rule gives +4.2 % there.
     - Stage and shielded benches under ``signoff run`` at both corners (clean-clone CI run of commit 45cd118): worst ratios at tt_025C_1v80 delay 0.647, slew 0.734, Ceff 0.847 (stage) and 0.647, 0.591, 0.847 (shielded); at ss_100C_1v60 0.405, 0.848, 0.501 and 0.405, 0.740, 0.501. The charge figures come from scratch ngspice runs of the true pin wave on 2026-12-20. ``tests/driver.test`` (``driver-duration-*``).
   * - R24
     - Tables were chosen per corner, but cells are left out per cell: with one cell left out at a written corner, CI would build only the sample there and a prediction would find no arc of that cell; with ss_100C_1v60 written, the other cells would no longer be extracted as a side effect of its runs, and ``signoff``'s logic and arcs checks would find no netlist.
     - high
     - Each cell's files are written and read per cell and corner: ``lib/CORNER/CELL.lib`` and ``.wave`` where the cell is written at the corner, otherwise the committed ``tables/CORNER/`` pair, which is never a library for ``signoff``, OpenSTA or Yosys. CI extracts every cell of ``[library] cells`` as its own step.
     - ``tests/stage.test`` (``stage-tables-*``: lib/ before tables/, tables/ alone, neither with both paths named, a lone file, the left-out list per cell), ``tests/cli.test`` (``cli-left-out-tables``), ``tests/sta.test`` and ``tests/synth.test`` (every written file read by OpenSTA with no warning and mapped by Yosys behind the guard library; a ``tables/`` file refused), the bench tests for the benches' own lookup; stage, shielded and wave benches at ss_100C_1v60 from ``tables/``.
   * - R25
     - At 136 to 170 s an arc and corner, six cells with ss_100C_1v60 left out would come to 48 to 59 min on 2 cores before the path bench: the ss half of the sample sat on no budget line, and fewer bench points cannot shorten characterisation, whose files must equal the committed ones.
     - high
     - Left-out tables are committed apart (R24), so CI rebuilds clkinv_1 and nand2_4 at tt_025C_1v80 and clkinv_1 alone at ss_100C_1v60, and holds each file equal to its committed one. Each deck destroys a point's plot once its figures are printed, which cut a transient's time and changed no figure.
     - Clean-clone CI run of commit d512b55 on 2 cores: tests 261 s, extraction 5 and 6 s, tt_025C_1v80 sample 329 s (line 8 min), ss_100C_1v60 sample 61 s (line 3 min), ``signoff run`` 873 s, 1,540 s in all; at commit d0b95e7 the samples took 242 and 55 s. A rebuild of all 49 decks of both cells at both corners gave the committed files byte for byte, and ``tests/session.test`` compares every figure of two points of each arc with and without the line (report *Characterisation time, 2026-12-21*).
   * - R26
     - The crossing tables that CI builds at ss for four more cells feed every ss prediction, but the wave sample was "the CI characterisation cells" and the full run "every written cell", so at ss nothing would play them back (R21 reopened).
     - medium
     - The wave bench's CI list (``verify/sample/wave.ci``) holds every arc edge whose tables the benches read at each corner, every level, at the last interval of both axes and at the middle ones, and the full run plays every arc read at each corner.
     - ``tests/wavebench.test``: the committed list covers every arc edge of the tables read at each corner, every line is a point of the full run, and each corner holds at least a quarter above the locked 24 (120 crossings a corner with the two cells today). Full run of commit aac1a3d: ``wave.crossing_bound_ratio`` 0.2776 and 0.5626, 300 points a corner.
   * - R27
     - At ss no driver is written, so "every written driver" samples no stage point (``stage.points`` min 40 fails). nand2_4's output resistance at ss (about 2.4 to 3.1 kohm) exceeds the 1.80 kohm shielded wire, so no driver shields at ss, and at tt nand2_4 shields on the falling edge only.
     - medium
     - The stage sample takes every driver whose tables are present at the corner, within the ``max_capacitance`` of its own Liberty. Each shielded case names its driver, and the shielded bench runs each case with that driver alone. ``shielded_line_3400`` (3,400 um of minimum-width met1, 3.05 kohm) is shielded by nand2_4 on both edges at both corners; its length was set by measurement against nand2_4's largest slope of 2.57 kohm. buf_8 is to be named for the older cases once it is written.
     - ``tests/nets.test`` (``nets-shielded-class-*``): the class per case, corner and edge for the named driver; ``shielded_line_3400`` meets it everywhere, the older two are listed misses with their figures in ``signoff/pending``. ``tests/stagebench.test`` (``stagebench-candidates-*``, ``stagebench-sample-*``). Shielded bench at both corners, 36 points each in CI and in the full run of commit aac1a3d: delay, slew and Ceff ratios 0.156, 0.369, 0.881 at tt_025C_1v80 and 0.178, 0.560, 0.256 at ss_100C_1v60.
   * - R28
     - "The list only grows" while full runs add their worst points, yet the only cut for a step over budget was fewer points, so a step that ran over could not be brought back.
     - medium
     - Each list holds fixed coverage points and at most four points a corner from full runs, marked ``worst``, the newest replacing the oldest of its corner (``tclsh verify/sample.tcl update``). A step over budget is cut first by faster runs shown equal on the same points, never below a locked floor.
     - ``tests/sample.test``: a newer worst after the others, the oldest of four replaced at its corner and not another corner's, a point already listed left alone, the worst of unequal ratios in both orders, the log of a CI run refused. ``tests/stagebench.test`` (``stagebench-committed-*``), ``tests/wavebench.test`` and ``tests/stepbench.test``: each committed list at each corner at least a quarter above its locked floor, every line a point of the full run. The full run of commit aac1a3d added its wave points at both corners and its stage point at ss_100C_1v60.
   * - R29
     - nand2_4 driving ``shielded_line_3400`` at tt_025C_1v80 and a 28.4 ps input slew, rising output: with crossings up to 50 % read from the tables at the Ceff that matches the charge, the pin's 50 % crossing came 8.9 % early (301.4 against 331.0 ps in ngspice) and Ceff 9.9 % low (141.6 against 157.2 fF), a Ceff ratio of 1.98; at ss_100C_1v60 the ratio was 1.03. Behind the shield the pin rises on C1 while the wire still holds the far capacitance low, so the driver reaches each level at a lower current than a lumped load of the same charge draws.
     - high
     - Fixed. The driver's own output capacitance is taken from its tables at the fastest slew for each band of levels. From 10 to 50 % the pin and the far node are stepped under the current of the lumped wave that passes through the pin's level and time, with that capacitance, exact for the pi model on each step; a lumped load gives the tables' crossings exactly. The segments above 50 % scale their durations by the capacitance that the driver charges, its own included. The reported Ceff is the load at which the Liberty's delay equals the wave's 50 % crossing. Tried and not kept: segment durations below 50 % with the middle-time rule (Ceff ratio 1.009 on the same point), and currents interpolated between band midpoints (0.7 % off the tables on a lumped 297 fF). The same current into the case's full RC tree gave 335.5 ps rising and 202.3 ps falling (1.4 and 3.8 % late), against 323.0 and 187.2 ps on the pi model (2.4 and 3.9 % early, scratch runs of 2026-12-21), so the pi model's error and the driver model's partly cancel on this case.
     - ``tests/driver.test``: the output capacitance of a steady current by hand, a flat or negative band refused, the current on a lumped load's own wave, a steady current into a pi model against its closed form, the step limit, a pi model of 0.01 ohm against the lumped wave, the reported Ceff by hand and just outside the table, both Ceffs between C1 and C1 + C2 on the scan of 720 pi models. Full run of commit aac1a3d: stage delay, slew and Ceff ratios 0.268, 0.730, 0.881 at tt_025C_1v80 and 0.178, 0.560, 0.488 at ss_100C_1v60 (0.647, 0.734, 0.847 and 0.405, 0.848, 0.501 with the earlier wave on the sixteen older cases).
   * - R30
     - OpenSTA on the tables of ``tables/ss_100C_1v60`` times some whole nand2_4 chains more than 10 % early against ngspice, because a real edge switches a cell later than a straight ramp of the same slew.
     - high
     - None yet.
     - ``ceff:bench:path``.
   * - S1
     - The locked limits hold no row for the method's accuracy, so bounds written in the project's own configuration could be eased, and no figure exists for ring period, timed path or step delay.
     - high
     - The rows stand in locked files, one a bench, which ``signoff/otter.toml`` includes in the change that lands the bench, and ``signoff run`` compares every locked file with its source, so a row cannot be eased in the project.
     - ``signoff/otter.stage.toml`` and ``signoff/otter.step.toml`` are included with the stage, shielded and step benches. Ring and path benches not built yet (``ceff:bench:ring``, ``ceff:bench:path``).
   * - S2
     - A reduced ``*D_NET`` that joins every sink to the pi model's far node gives the near and far sinks of a shielded tree the same Elmore delay, and OpenSTA applies an ``*R_NET``'s pi model to rising outputs only.
     - high
     - The reduced ``*D_NET`` is written as a small tree that keeps each sink's Elmore delay and the three admittance moments, and every sink's delay is tested in OpenSTA on both edges.
     - Not built yet (``ceff:output:reduced-spef``).
