Pin capacitance and the wave bench, 2026-12-20
==============================================

Figures of the runs made on 2026-12-20 when the sample library (clkinv_1
and nand2_4) was characterised again with rise and fall capacitance measured
over the input edge, a time step capped at 5 ps and a grid rule that judges
every crossing level, as described in *Characterisation*. The
characterisation run was ``bin/otter char -cells "clkinv_1 nand2_4" -corners
"tt_025C_1v80 ss_100C_1v60" -out build/lib`` with an empty cache and 6
workers (191 s).

Pin capacitance
---------------

Old figures are those of the library committed before this run, in which
both edges held the charge from one settled state to the other. The
ss_100C_1v60 library of that build held the tt_025C_1v80 figures, because the
characteriser kept one pin capacitance a pin for all corners, so the old
figure at ss_100C_1v60 is the same as at tt_025C_1v80. The kit's figures are
those of its own Liberty of the corner. All figures are in fF.

.. list-table::
   :header-rows: 1

   * - corner
     - pin
     - edge
     - old
     - new
     - kit
     - new against kit
   * - tt_025C_1v80
     - clkinv_1 A
     - rise
     - 3.563
     - 3.270
     - 3.251
     - +0.6 %
   * - tt_025C_1v80
     - clkinv_1 A
     - fall
     - 3.563
     - 3.103
     - 2.903
     - +6.9 %
   * - tt_025C_1v80
     - nand2_4 A
     - rise
     - 9.982
     - 9.149
     - 8.796
     - +4.0 %
   * - tt_025C_1v80
     - nand2_4 A
     - fall
     - 9.988
     - 8.802
     - 8.279
     - +6.3 %
   * - tt_025C_1v80
     - nand2_4 B
     - rise
     - 9.885
     - 9.539
     - 9.272
     - +2.9 %
   * - tt_025C_1v80
     - nand2_4 B
     - fall
     - 9.795
     - 8.813
     - 8.388
     - +5.1 %
   * - ss_100C_1v60
     - clkinv_1 A
     - rise
     - 3.563
     - 3.190
     - 3.239
     - -1.5 %
   * - ss_100C_1v60
     - clkinv_1 A
     - fall
     - 3.563
     - 3.053
     - 2.916
     - +4.7 %
   * - ss_100C_1v60
     - nand2_4 A
     - rise
     - 9.982
     - 8.705
     - 8.807
     - -1.2 %
   * - ss_100C_1v60
     - nand2_4 A
     - fall
     - 9.988
     - 8.599
     - 8.335
     - +3.2 %
   * - ss_100C_1v60
     - nand2_4 B
     - rise
     - 9.885
     - 9.249
     - 9.242
     - +0.1 %
   * - ss_100C_1v60
     - nand2_4 B
     - fall
     - 9.795
     - 8.612
     - 8.443
     - +2.0 %

The old figures were 7 to 23 % above the kit's. The new ones lie between
-1.5 and +6.9 %, and rise stays above fall on every pin, as in the kit.

Second simulation
-----------------

``tests/pincap.test`` drives each pin through 10 kohm from an ideal step, with
the output loaded by the load of the centre of the kit's grid, and takes the
lumped capacitance of equal 50 % delay, t50 / (R ln 2). The run of
2026-12-20 gave:

.. list-table::
   :header-rows: 1

   * - corner
     - pin
     - step rise, fall (fF)
     - project against step, rise and fall
   * - tt_025C_1v80
     - clkinv_1 A
     - 3.414, 2.693
     - 0.958, 1.152
   * - tt_025C_1v80
     - nand2_4 A
     - 8.989, 8.012
     - 1.018, 1.099
   * - tt_025C_1v80
     - nand2_4 B
     - 9.368, 8.183
     - 1.018, 1.077
   * - ss_100C_1v60
     - clkinv_1 A
     - 3.342, 2.672
     - 0.954, 1.142
   * - ss_100C_1v60
     - nand2_4 A
     - 8.691, 7.833
     - 1.002, 1.098
   * - ss_100C_1v60
     - nand2_4 B
     - 8.908, 8.022
     - 1.038, 1.074

Each edge is within the test's 20 %. The order of rise and fall agrees on
every pin but nand2_4 A at ss_100C_1v60, where the project's two figures are
1.2 % of their mean apart, under the 2 % needed to decide their order. That
case is a listed miss of the test and stands in ``signoff/pending``. The step
weights the capacitance by the time the pin spends at each voltage on its way
to 50 %, while the ramp window counts the charge until the input reaches the
rail, so the two definitions differ most on the falling edge (up to 15 %).

Effect on the net cases
-----------------------

The tree builder takes each sink's capacitance of the edge that the net
carries. Against the old library, with the same SPEF files at tt_025C_1v80,
the totals with pins fall by 0.2 to 7.1 % on a rising net edge and 0.3 to
10.1 % on a falling one, the largest changes on the 20 um lines, where the
pin is most of the load. The largest change of a sink's Elmore delay is
-11.3 %, at the near sink of ``shielded_tree`` on the falling edge, whose
delay comes almost wholly from its own pin. On the shielded nets C1 and C2
(falling) moved from 32.6 and 163.9 fF to 32.2 and 161.5 fF
(``shielded_line``) and from 34.4 and 149.5 fF to 33.7 and 148.5 fF
(``shielded_tree``), so both nets still meet the capacitance half of the
shielded class. The worst ratio of step delay to Elmore delay over all sinks
went from 0.7579 to 0.7578. These comparisons were made by a scratch script
that builds every net case's tree from the old and the new Liberty.

Wave bench
----------

The wave bench (``verify/wave.tcl``) reads the crossing tables of each corner,
takes five points of every arc between the table's indices (the first, middle
and last intervals of both axes, paired so that both last intervals are
reached), and simulates them with its own decks in ngspice, with the kit's
thresholds and the side state written in the tables. At each of the 240
crossings of a corner (3 arcs, 5 points, 2 edges, 8 levels) the error is
divided by the larger of 5 % and 2 ps.

Its first run found the tables off by up to 12 ps at the 10 and 95 % levels
of the largest slews (ratio 1.57 at tt_025C_1v80 and 5.88 at
ss_100C_1v60). The characteriser's time step was a fiftieth of the input
ramp, up to 50 ps, which ngspice's step control did not shorten enough for a
fast output edge under a slow ramp. On clkinv_1's falling output at a slew
of 1.22 ns and 0.92 fF, the 10 % crossing moved by -2.67 ps and the 95 %
crossing by +7.92 ps against a run capped at 1 ps, and by at most 0.15 ps
with a 5 ps cap. With the 5 ps cap and the delay and slew grid rule the bench
gave 0.471 and 0.892, and with the grid rule extended to every crossing
level it gives:

.. list-table::
   :header-rows: 1

   * - corner
     - crossing_bound_ratio
     - points
     - worst crossing
   * - tt_025C_1v80
     - 0.278
     - 240
     - clkinv_1 fall, 30 %, 1351 ps, 0.92 fF: table 40.90 ps, ngspice 41.48 ps
   * - ss_100C_1v60
     - 0.563
     - 240
     - clkinv_1 fall, 10 %, 4393 ps, 0.99 fF: table 36.90 ps, ngspice 38.03 ps

These figures come from ``signoff sim signoff/otter.toml wave`` at each
corner. With the 5 ps cap, the grid rule on delay and slew ended with grids
of 12 by 11 to 14 by 16 points, and the rule extended to every level with 13
by 15 to 21 by 23 points (nand2_4 A at ss_100C_1v60), within the limit of 24
points on an axis.

After the finer step the median error against the kit's tables is 4.0 % at
tt_025C_1v80 and 11.5 % at ss_100C_1v60 (``signoff run --only reference`` on
a copy of the configuration that lists the ss Liberty), against 4.6 % and
12.5 % before. The pin capacitances did not change by more than 0.01 fF.

Run time
--------

The 5 ps cap and the extended grid rule took the sample characterisation
from 332 s to 554 s in a clean-clone run of ``.ci/run`` on 2 cores, over the
8 minutes that the design allows the step. Points after the screen were held
twice their 95 % crossing plus two input ramps, so a slow ramp was followed by
nanoseconds of settled wave stepped at 5 ps. The hold is now twice the 95 %
crossing plus half a ramp plus 100 ps, which leaves the output a full ramp
plus its 95 % crossing time to settle after that crossing, and every point
still has to pass the settle check. With 6 workers and an empty cache the run
went from 290 s (18.9 minutes of processor time) to 191 s (13.1 minutes),
with the same grids. Crossing times moved by at most 1.1 ps, at the largest
loads, where the delays are 1 to 8 ns.

The clean-clone run of ``.ci/run`` on 2 cores that followed took:

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - install packages
     - 2 s
   * - tests (617 cases, one listed miss skipped)
     - 28 s
   * - extract clkinv_1 and nand2_4
     - 3 s
   * - characterise the sample
     - 428 s
   * - ``signoff run``, with the wave bench and six faults
     - 22 s

Three more clean-clone runs of later commits on 2 cores, with the same
characterisation code, took 438, 445 and 499 s for the sample, so the step
sits at its 8-minute line on this machine. Loading the device models takes
4.5 s of each of the 49 decks of a run with an empty cache.

``signoff run`` ended with ``SIGNOFF PASS``. ``signoff/pending`` still holds
the parts of the specification that are not built, under the project's own
keys, so nothing is released.
