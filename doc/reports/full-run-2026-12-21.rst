Full verification run, 2026-12-21
=================================

``signoff run signoff/otter.toml -D sample=full`` was run on commit
aac1a3d, which brought the CI sample lists, the case
``shielded_line_3400``, the named drivers of the shielded cases, the
``max_capacitance`` rule of the stage bench and the driver wave of design
review R29, and again on commits ed0ac6c, 3cfb808 and 28622b4, which
changed only how the benches read, check and name their sample. The runs followed
a rebuild of the CI characterisation samples under ``build/lib/`` and
``build/tables/`` as ``.ci/run`` builds them (248 s on 6 cores), and each
started from an empty verify cache, so every reference run was simulated.
All four ended in ``SIGNOFF PASS`` with the figures below, equal to the
last digit. The three runs on all 8 cores took 668, 781 and 506 s for the
same work.

.. list-table::
   :header-rows: 1

   * - commit
     - cores
     - whole run
     - benches
     - faults
   * - aac1a3d
     - 6 of 8 (``taskset -c 0-5``), a clean-clone CI run on the other two
     - 771 s
     - 404 s
     - 366 s
   * - ed0ac6c
     - all 8
     - 668 s
     - 335 s
     - 331 s
   * - 3cfb808
     - all 8
     - 781 s
     - 439 s
     - 340 s
   * - 28622b4
     - all 8
     - 506 s
     - 267 s
     - 237 s

The rest of each run went to the lock, rebuilt, liberty, reference, arcs
and logic checks.

Figures
-------

Each ratio is the worst error over its bound (max(5 %, 2 ps) for delay and
slew, max(5 %, 0.5 fF) for Ceff, max(5 %, 2 ps) for a crossing). The
earlier figures are those of commit f27fff9, every point of the sixteen
older cases with the charge-matched wave up to 50 %, both drivers on every
case. The CI sample column is the clean-clone CI run of commit aac1a3d on
2 cores.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - corner
     - f27fff9
     - full run
     - CI sample
   * - stage
     - ``delay_bound_ratio``
     - tt_025C_1v80
     - 0.6465
     - 0.2676
     - 0.2392
   * - stage
     - ``slew_bound_ratio``
     - tt_025C_1v80
     - 0.7343
     - 0.7303
     - 0.7295
   * - stage
     - ``ceff_bound_ratio``
     - tt_025C_1v80
     - 0.8469
     - 0.8811
     - 0.8810
   * - stage
     - ``points``
     - tt_025C_1v80
     - 312
     - 300
     - 100
   * - stage
     - ``delay_bound_ratio``
     - ss_100C_1v60
     - 0.4047
     - 0.1779
     - 0.1520
   * - stage
     - ``slew_bound_ratio``
     - ss_100C_1v60
     - 0.8482
     - 0.5602
     - 0.4037
   * - stage
     - ``ceff_bound_ratio``
     - ss_100C_1v60
     - 0.5014
     - 0.4880
     - 0.4880
   * - stage
     - ``points``
     - ss_100C_1v60
     - 312
     - 324
     - 108
   * - shielded
     - delay, slew, Ceff
     - tt_025C_1v80
     - 0.6465, 0.5911, 0.8469
     - 0.1557, 0.3691, 0.8811
     - the same
   * - shielded
     - delay, slew, Ceff
     - ss_100C_1v60
     - 0.4047, 0.7397, 0.5014
     - 0.1779, 0.5602, 0.2561
     - the same
   * - shielded
     - ``points``
     - each corner
     - 60
     - 36
     - 36
   * - wave
     - ``crossing_bound_ratio``
     - tt_025C_1v80
     - 0.2776
     - 0.2776
     - 0.2332
   * - wave
     - ``crossing_bound_ratio``
     - ss_100C_1v60
     - 0.5626
     - 0.5626
     - 0.2257
   * - wave
     - ``points``
     - each corner
     - 300
     - 300
     - 120
   * - step
     - ``elmore_ratio``
     - tt_025C_1v80, ss_100C_1v60
     - 0.7578, 0.7577
     - 0.7578, 0.7577
     - the same
   * - step
     - ``points``
     - each corner
     - 52
     - 54
     - 54

The clean-clone CI run of commit 0b90d68, whose lists hold the full run's
worst points (below), judged 100 and 111 stage points, 36 shielded, 130 wave
and 54 step points a corner. Its figures equal the full run's except the
stage delay and slew at tt_025C_1v80 (0.2392 and 0.7295, as at aac1a3d) and
at ss_100C_1v60 (0.1780 and 0.5603). At ss_100C_1v60 the worst point's
deck holds two of the three shielded cases in CI and all three in the full
run, and ngspice's time steps, which every net of a deck shares, fall
differently, so its ratios moved in the fourth digit.

Every locked row holds at both corners in both runs. The wave and step
figures are those of f27fff9, because neither the tables nor the wires of
the older cases changed. The step bench gained the two sink edges of
``shielded_line_3400``.

The stage bench judges 12 points fewer at tt_025C_1v80 and 12 more at
ss_100C_1v60. The new case adds six points a corner for nand2_4 and, at
ss_100C_1v60 only, six for clkinv_1. At tt_025C_1v80 clkinv_1 no longer
drives ``shielded_line`` (193.1 fF of wire and kit pin capacitance against
its 190.4 fF ``max_capacitance``, 18 points) or ``shielded_line_3400``
(297.7 fF). The shielded bench runs each case with nand2_4, the driver it
names, so clkinv_1's 30 points a corner there are gone, and it gained the
new case's six.

Worst points
------------

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - worst point
   * - stage, shielded
     - tt_025C_1v80
     - Ceff of nand2_4 on ``shielded_line_3400``, falling, 28.4 ps: 111.9 fF
       against the reference 117.1 fF (-4.4 %); the pin's 50 % crossing
       187.2 ps against 194.9 ps in ngspice
   * - stage, shielded
     - ss_100C_1v60
     - sink slew of nand2_4 on ``shielded_line`` at x3:A, falling, 36.5 ps
       (ratio 0.560)
   * - stage
     - ss_100C_1v60
     - Ceff of clkinv_1 on ``shielded_line_3400``, rising, 4,392.8 ps
       (ratio 0.488)
   * - wave
     - both
     - clkinv_1 A, falling, at the first slew interval and the last load
       interval (0.2776 and 0.5626)
   * - step
     - both
     - ``tree_mixed`` (0.7578 and 0.7577)

``tclsh verify/sample.tcl update`` took the worst point that each bench
printed into its list: the wave point at both corners and the stage point
at ss_100C_1v60 were added as ``worst`` lines, and the others were listed
already.

The method against the earlier wave
-----------------------------------

On the shielded cases the stage delay's worst ratio fell from 0.647 to
0.156 at tt_025C_1v80 and from 0.405 to 0.178 at ss_100C_1v60, and the
shielded line's Ceff, which the earlier wave left 3.6 % low at 150.9 ps,
falling (design review R23), is within 1.1 % at every point (worst ratio
0.204 at tt_025C_1v80). The sink slew's worst
ratio over all cases stayed at 0.73 at tt_025C_1v80 (clkinv_1 on
``tree_mixed``, rising, 150.9 ps) and fell from 0.848 to 0.560 at
ss_100C_1v60. The Ceff row's worst stands on the new case, the most
strongly shielded one (ratio 0.881). With the earlier wave the case's
worst Ceff ratios were 1.98 at tt_025C_1v80 (rising, 28.4 ps) and 1.03 at
ss_100C_1v60, in scratch runs of the shielded bench against the same
reference runs. The textbook two-step figures, printed beside the method's and
gating nothing, reached delay 3.611 and slew 8.573 of the bound on the
shielded cases at tt_025C_1v80.

Not run
-------

No ring, path or ladder bench exists yet (``signoff/pending``).
