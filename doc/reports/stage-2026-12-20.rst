Stage, shielded and step benches, 2026-12-20
============================================

The stage method (*Effective capacitance and stage delay*) was run against
full transistor-level ngspice runs of the extracted clkinv_1 and nand2_4
driving every net case into the extracted receivers, at both corners. The
figures below come from ``tclsh verify/stage.tcl`` run by hand at each corner
with the header and netlist files that ``signoff`` writes, and from
``signoff run signoff/otter.toml`` on the same tree, which printed the same
figures from the shared cache.

Points
------

Each driver drives all 16 net cases at three input slews, the geometric
midpoints of the second, a middle and the last interval of its arc's slew
axis: 28.4, 150.9 and 1,351.3 ps at tt_025C_1v80, and 36.5, 151.6 and
4,392.8 ps (clkinv_1) or 4,686.6 ps (nand2_4) at ss_100C_1v60. Both output
edges are judged at every sink. The stage bench judges 312 points a corner
and the shielded bench 60 (the shielded line and the shielded tree). Ceff is
judged once a net, slew and edge. Each receiver's output drives the kit's
centre load of that cell.

Worst ratios
------------

A ratio is the worst error over the bound: max(5 %, 2 ps) for delay and
slew, max(5 %, 0.5 fF) for Ceff.

.. list-table::
   :header-rows: 1

   * - corner
     - class
     - delay, method
     - slew, method
     - Ceff, method
     - delay, textbook
     - slew, textbook
   * - tt_025C_1v80
     - line
     - 0.313
     - 0.740
     - 1.024
     - 1.664
     - 8.329
   * - tt_025C_1v80
     - tree
     - 0.166
     - 0.742
     - 0.116
     - 0.137
     - 2.734
   * - tt_025C_1v80
     - shielded
     - 0.764
     - 1.055
     - 1.176
     - 2.007
     - 8.867
   * - ss_100C_1v60
     - line
     - 0.175
     - 0.759
     - 0.503
     - 0.629
     - 6.176
   * - ss_100C_1v60
     - tree
     - 0.154
     - 0.665
     - 0.091
     - 0.149
     - 1.781
   * - ss_100C_1v60
     - shielded
     - 0.453
     - 0.661
     - 0.555
     - 0.770
     - 6.816

The locked rows hold at ss_100C_1v60. At tt_025C_1v80 three rows miss:
``stage.slew_bound_ratio`` and ``shielded.slew_bound_ratio`` (1.055, the near
sink of the shielded tree, nand2_4 falling at 1,351.3 ps: 565.7 ps against
597.3 ps), and ``stage.ceff_bound_ratio`` and ``shielded.ceff_bound_ratio``
(1.176, nand2_4 on the shielded line, falling at 150.9 ps: 104.6 fF against
a delay-matched 111.1 fF). The same Ceff miss reaches 1.024 on 2,000 um of
met2. The design review holds the case as R23.

Shielded nets
-------------

The worst point of each shielded net and driver, with the method's and the
textbook figures as errors against ngspice.

.. list-table::
   :header-rows: 1

   * - corner
     - driver, net
     - worst point
     - delay, method
     - delay, textbook
     - slew, method
     - slew, textbook
     - worst Ceff
   * - tt_025C_1v80
     - clkinv_1, shielded_line
     - x2:A rise, 28.4 ps
     - -1.1 %
     - -2.8 %
     - -0.3 %
     - -21.2 %
     - -1.6 %
   * - tt_025C_1v80
     - clkinv_1, shielded_tree
     - x1:A rise, 1,351.3 ps
     - -0.6 %
     - -0.6 %
     - -1.9 %
     - -15.3 %
     - -1.6 %
   * - tt_025C_1v80
     - nand2_4, shielded_line
     - x2:A fall, 1,351.3 ps
     - -1.5 %
     - +0.6 %
     - -2.8 %
     - -22.7 %
     - -5.9 % (fall, 150.9 ps)
   * - tt_025C_1v80
     - nand2_4, shielded_tree
     - x1:A fall, 1,351.3 ps
     - -0.8 %
     - -0.8 %
     - -5.3 %
     - -13.5 %
     - -4.8 % (fall, 150.9 ps)
   * - ss_100C_1v60
     - clkinv_1, shielded_line
     - x3:A rise, 4,392.8 ps
     - -0.3 %
     - -0.1 %
     - -0.7 %
     - -9.2 %
     - -1.2 %
   * - ss_100C_1v60
     - clkinv_1, shielded_tree
     - x1:A rise, 4,392.8 ps
     - -0.1 %
     - -0.1 %
     - -2.0 %
     - -6.5 %
     - -1.1 %
   * - ss_100C_1v60
     - nand2_4, shielded_line
     - x3:A rise, 4,686.6 ps
     - -0.6 %
     - -0.1 %
     - -2.7 %
     - -9.0 %
     - -2.8 %
   * - ss_100C_1v60
     - nand2_4, shielded_tree
     - x1:A rise, 4,686.6 ps
     - -0.2 %
     - -0.2 %
     - -3.3 %
     - -5.6 %
     - -2.4 %

What was tried
--------------

The first full runs at tt_025C_1v80, with the Liberty's pin capacitance at
every sink, gave worst ratios of 1.343 (delay), 2.993 (slew) and 3.011
(Ceff), all on 20 um lines. Two causes were found and fixed:

- The receivers' outputs were open, so they switched fast and their Miller
  charge slowed the sink: 95.8 ps of sink slew against 79.5 ps with the
  output loaded. Loaded with the kit's centre load, the ratios became 1.310,
  1.339 and 2.724.
- A receiver takes less charge before its threshold crossing than its pin
  capacitance and more after it. With the receiver model of R22 at the
  centre slew alone, the ratios became 0.788, 1.336 and 1.183; with it over
  the kit's slew axis at each sink's own slew, 0.764, 1.055 and 1.176.

For the remaining Ceff miss, the pin wave of nand2_4 on the shielded line at
150.9 ps was compared with ngspice's: 10, 20 and 30 % agree within 0.1 ps, 70
and 80 % within 3 ps, and 50 % is 9.4 ps early. On ngspice's own pin wave the
pi model takes 108.1 fF of charge to 50 % and the full linear tree 108.4 fF,
against 109.7 fF measured through the sense source, so the pi model is not
the cause. Placing only the crossings up to 30 % at absolute times, with
durations above, moved the 50 % crossing to 223.8 ps (ngspice 229.7 ps) and
the far sink's delay by +16.5 ps. It was not kept, because it gives up the
absolute placement up to 50 % that slow inputs need (R11).

For the remaining slew miss, ngspice's pin wave on the shielded tree at
1,351.3 ps was read at every level: the method's 70 and 80 % crossings were
17.5 and 29.6 ps early, while the input ramp was still rising through them.
A scratch version of the wave read each segment above 50 % at the load whose
lumped wave crosses the segment's first level at the same time, scaled by
the segment's Ceff over that load. It met the near sink's slew (595.4
against 597.3 ps) and brought the tt_025C_1v80 slew ratio to 0.877, but
raised the ss_100C_1v60 one to 1.293 (nand2_4 on 20 um of met2 at
4,686.6 ps: 610.5 against 573.5 ps), because at such slews the crossing
times hardly move with load and the aligned load is ill-conditioned. Ceff
stayed at 1.176. It was not kept.

Step bench
----------

``step.elmore_ratio`` is 0.7578 at tt_025C_1v80 and 0.7577 at ss_100C_1v60,
over 52 sink edges each (tree_mixed x2:A falling is the worst: 9.188 ps
against an Elmore delay of 12.125 ps at tt_025C_1v80). The single RC gave
0.6931.

Faults
------

``pi_swap`` moved the shielded bench's delay ratio to 9.81 and its Ceff
ratio to 14.3, and ``kohm_as_ohm`` to 10.34 and 14.9, at tt_025C_1v80 on
scratch copies with every reference run from the cache. ``driver_length``
(nand2_4 input-A pull-down at twice its length) moved the falling delay into
170 fF by +21.3 % in a scratch ngspice run.

CI step times
-------------

A clean clone of commit 477b495 ran ``.ci/run`` with an empty HOME under
``taskset -c 2,3`` (2 cores), with no other work on the machine. The
signoff step fails on the four rows above.

.. list-table::
   :header-rows: 1

   * - step
     - budget on 2 cores
     - measured
   * - tcltest suite
     - 5 min
     - 128 s
   * - extraction of clkinv_1 and nand2_4
     - 3 min
     - 7 s
   * - sample characterisation
     - 8 min
     - 1,174 s
   * - ``signoff run`` (benches 802 s, ten faults 316 s)
     - 27 min
     - 1,119 s
   * - total
     - under 45 min
     - 2,432 s

The sample characterisation ran the same 49 decks as in the runs of the
report *Pin capacitance and the wave bench, 2026-12-20* (428 to 547 s then).
One of its decks (59 points, nand2_4 at ss_100C_1v60) took 29.4 s as built
and 28.3 s without the two charge measures that the receiver capacitance
added, run side by side afterwards, so the decks do not explain the growth.
Every other step was slower in that run too (the tests took 128 s against
28 s then). The step stays over its budget
(``ceff:ci:characterisation-time``).

