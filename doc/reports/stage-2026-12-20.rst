Stage, shielded and step benches, 2026-12-20
============================================

The stage method (*Effective capacitance and stage delay*) was run against
full transistor-level ngspice runs of the extracted clkinv_1 and nand2_4
driving every net case into the extracted receivers, at both corners. The
figures below come from ``signoff run signoff/otter.toml`` in the
clean-clone CI run of commit 45cd118, with the ten-level wave and the
middle-time rule (section The fix). The CI run of commit a9b5d8c and
``tclsh verify/stage.tcl`` run by hand at each corner, with the header and
netlist files that ``signoff`` writes, printed the same figures. The figures
of the eight-level wave that the first runs used are given where they are
compared.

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
     - 0.266
     - 0.730
     - 0.750
     - 1.520
     - 8.237
   * - tt_025C_1v80
     - tree
     - 0.167
     - 0.734
     - 0.088
     - 0.145
     - 2.715
   * - tt_025C_1v80
     - shielded
     - 0.647
     - 0.591
     - 0.847
     - 1.823
     - 8.767
   * - ss_100C_1v60
     - line
     - 0.173
     - 0.848
     - 0.448
     - 0.595
     - 6.164
   * - ss_100C_1v60
     - tree
     - 0.153
     - 0.460
     - 0.073
     - 0.151
     - 1.771
   * - ss_100C_1v60
     - shielded
     - 0.405
     - 0.740
     - 0.501
     - 0.737
     - 6.804

Every locked row holds at both corners. With the eight-level wave, two
pairs of rows missed at tt_025C_1v80: ``stage.slew_bound_ratio`` and
``shielded.slew_bound_ratio`` (1.055, the near sink of the shielded tree,
nand2_4 falling at 1,351.3 ps: 565.7 ps against 597.3 ps), and
``stage.ceff_bound_ratio`` and ``shielded.ceff_bound_ratio`` (1.176,
nand2_4 on the shielded line, falling at 150.9 ps: 104.6 fF against a
delay-matched 111.1 fF, and 1.024 on 2,000 um of met2). The same points now
give 592.5 ps and 107.1 fF (``bin/otter stage`` on the committed tables).
The design review holds the case as R23.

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
     - -1.3 %
     - -2.5 %
     - -0.3 %
     - -20.8 %
     - -1.2 % (rise, 28.4 ps)
   * - tt_025C_1v80
     - clkinv_1, shielded_tree
     - x1:A rise, 1,351.3 ps
     - -0.5 %
     - -0.5 %
     - -2.0 %
     - -15.2 %
     - -1.3 % (rise, 28.4 ps)
   * - tt_025C_1v80
     - nand2_4, shielded_line
     - x3:A fall, 28.4 ps
     - +0.8 %
     - -9.1 %
     - +3.0 %
     - -43.8 %
     - -4.2 % (rise, 28.4 ps)
   * - tt_025C_1v80
     - nand2_4, shielded_tree
     - x1:A rise, 28.4 ps
     - -3.2 %
     - -3.2 %
     - -0.4 %
     - -34.1 %
     - -3.6 % (rise, 28.4 ps)
   * - ss_100C_1v60
     - clkinv_1, shielded_line
     - x2:A rise, 36.5 ps
     - -0.8 %
     - -1.5 %
     - -0.5 %
     - -16.0 %
     - -0.8 % (rise, 36.5 ps)
   * - ss_100C_1v60
     - clkinv_1, shielded_tree
     - x1:A rise, 4,392.8 ps
     - -0.3 %
     - -0.3 %
     - -1.7 %
     - -6.8 %
     - -0.8 % (rise, 36.5 ps)
   * - ss_100C_1v60
     - nand2_4, shielded_line
     - x3:A fall, 151.6 ps
     - +0.6 %
     - -2.2 %
     - +3.7 %
     - -34.0 %
     - -2.5 % (rise, 36.5 ps)
   * - ss_100C_1v60
     - nand2_4, shielded_tree
     - x2:A fall, 151.6 ps
     - +0.2 %
     - -1.8 %
     - +2.6 %
     - -30.0 %
     - -2.1 % (rise, 36.5 ps)

What was tried
--------------

The runs of this section used the eight-level wave. The first full runs at
tt_025C_1v80, with the Liberty's pin capacitance at every sink, gave worst
ratios of 1.343 (delay), 2.993 (slew) and 3.011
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

The fix
-------

Scratch ngspice runs of nand2_4 on the shielded line at 150.9 ps, with the
true pin wave played back into the wire, split the Ceff shortfall. On the
dense pin wave the linear tree with the receivers' capacitance before their
crossing took 109.8 fF of charge to 50 %, the wire with the extracted
receivers 109.7 fF and the pi model 109.4 fF, so neither the receiver model
nor the pi model is the cause. On the piecewise wave through ngspice's own
crossings the pi model took 108.2 fF, and 108.2 fF again with ngspice's own
foot below 10 %, but 109.1 fF once a 40 % crossing was added: the straight
segment from 30 to 50 % cuts the bend where the far capacitance starts to
draw current. The charge-matching loop then about doubles the shortfall
against the delay-matched 111.1 fF.

The crossing tables therefore hold 40 and 60 % as well. The characteriser
measured them in the same decks, the grids came out as before (13 by 15 to
21 by 23 points) and the committed Liberty is unchanged.

Each segment above 50 % now carries its charge at the driver's current of
its own middle time, read from the lumped waves of the tables, rather than
taking the duration of the lumped wave of its Ceff. Where the input ramp has
ended, both rules give the same duration; while it still rises, the lumped
wave of a larger Ceff runs through the segment later, at a stronger
current. The shielded tree's near sink at 1,351.3 ps then met ngspice's pin
wave within 2.8 ps at 60, 70 and 80 % and its slew within 0.8 %. On 20 um of
met2 at ss_100C_1v60 and 4,686.6 ps, where the time-aligned scaling missed
by 6.5 %, the middle-time rule gives +4.2 % (597.8 against 573.5 ps). The
worst ratios of both corners are in the tables above.

Step bench
----------

``step.elmore_ratio`` is 0.7578 at tt_025C_1v80 and 0.7577 at ss_100C_1v60
over 52 sink edges each, in the bench runs of 2026-12-20 and again in the
CI run of commit 45cd118 (tree_mixed x2:A falling is the worst: 9.188 ps
against an Elmore delay of 12.125 ps at tt_025C_1v80). The single RC gave
0.6931.

Faults
------

With the eight-level wave, ``pi_swap`` moved the shielded bench's delay
ratio to 9.81 and its Ceff ratio to 14.3, and ``kohm_as_ohm`` to 10.34 and
14.9, at tt_025C_1v80 on scratch copies with every reference run from the
cache; those copies were not run again with the ten-level wave. In the CI
runs of commits 45cd118 and a9b5d8c all ten faults failed what they must.
``driver_length`` (nand2_4 input-A pull-down at twice its length) moved the
falling delay into 170 fF by +21.3 % in a scratch ngspice run.

CI step times
-------------

A clean clone of commit 45cd118 (the fix above) ran ``.ci/run`` with an
empty HOME under ``taskset -c 2,3`` (2 cores), with no simulation or test
run beside it on the machine. It exited 0, and ``signoff run`` ended in
``SIGNOFF PASS`` (its lock check is not applicable in a clone without the
shared lock folder beside it).

.. list-table::
   :header-rows: 1

   * - step
     - budget on 2 cores
     - measured
   * - tcltest suite
     - 5 min
     - 217 s
   * - extraction of clkinv_1 and nand2_4
     - 3 min
     - 7 s
   * - sample characterisation
     - 8 min
     - 1,020 s
   * - ``signoff run`` (benches 897 s, ten faults 362 s)
     - 27 min
     - 1,261 s
   * - total
     - under 45 min
     - 2,510 s

The earlier clean-clone run of commit 477b495, with the eight-level wave,
took 128, 7, 1,174 and 1,119 s for the same steps, 2,432 s in all. The
sample characterisation ran the same 49 decks as in the runs of the report
*Pin capacitance and the wave bench, 2026-12-20* (428 to 547 s then). One of
its decks (59 points, nand2_4 at ss_100C_1v60) took 29.4 s as built and
28.3 s without the two charge measures that the receiver capacitance added,
run side by side afterwards, so the decks do not explain the growth. The
step stays over its budget (``ceff:ci:characterisation-time``). The tcltest
suite grew with the ten-level wave: the driver scan of 720 pi models takes
up to 46 iterations where it took 34.
