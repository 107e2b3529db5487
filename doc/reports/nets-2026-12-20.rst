Net cases, 2026-12-20
=====================

Figures of ``tclsh tests/all.tcl -file nets.test``, run on 2026-12-20 on the
net cases committed with this report (extracted on 2026-12-20 with Magic
8.3.629). The sinks' pin capacitance is that of the tt_025C_1v80 Liberty as
rebuilt on the same day, with rise and fall capacitance measured over the
input edge. The hand figures and the step check are described in *Nets and
their reduction*.

Hand check
----------

Resistance is the sum of every resistor of the SPEF, capacitance its
``*D_NET`` total (the wire alone), and the largest node that node's share of
the total. Bounds: 5 %, 10 % and, on nets longer than 50 um, 25 %.

.. list-table::
   :header-rows: 1

   * - case
     - R (ohm)
     - hand (ohm)
     - error
     - C (fF)
     - hand (fF)
     - error
     - largest node
   * - ``m1_line_100``
     - 89.152
     - 89.286
     - -0.15 %
     - 8.593
     - 8.595
     - -0.02 %
     - 9.8 %
   * - ``m1_line_1000``
     - 892.723
     - 892.857
     - -0.02 %
     - 84.868
     - 84.869
     - -0.00 %
     - 1.0 %
   * - ``m1_line_20``
     - 17.723
     - 17.857
     - -0.75 %
     - 1.814
     - 1.815
     - -0.08 %
     - 43.8 %
   * - ``m1_line_2000``
     - 1785.580
     - 1785.714
     - -0.01 %
     - 169.617
     - 169.618
     - -0.00 %
     - 0.5 %
   * - ``m1_line_500``
     - 446.295
     - 446.429
     - -0.03 %
     - 42.493
     - 42.495
     - -0.00 %
     - 2.0 %
   * - ``m2_line_100``
     - 98.125
     - 98.286
     - -0.16 %
     - 8.023
     - 8.028
     - -0.06 %
     - 11.4 %
   * - ``m2_line_1000``
     - 901.696
     - 901.857
     - -0.02 %
     - 78.196
     - 78.201
     - -0.01 %
     - 1.2 %
   * - ``m2_line_20``
     - 26.696
     - 26.857
     - -0.60 %
     - 1.786
     - 1.791
     - -0.28 %
     - 58.6 %
   * - ``m2_line_2000``
     - 1794.553
     - 1794.714
     - -0.01 %
     - 156.166
     - 156.171
     - -0.00 %
     - 0.6 %
   * - ``m2_line_500``
     - 455.268
     - 455.429
     - -0.04 %
     - 39.211
     - 39.216
     - -0.01 %
     - 2.4 %
   * - ``shielded_line``
     - 1822.696
     - 1823.214
     - -0.03 %
     - 172.933
     - 173.275
     - -0.20 %
     - 0.8 %
   * - ``shielded_tree``
     - 1792.589
     - 1792.857
     - -0.01 %
     - 170.332
     - 170.338
     - -0.00 %
     - 0.5 %
   * - ``tree_comb``
     - 347.696
     - 348.214
     - -0.15 %
     - 33.266
     - 33.269
     - -0.01 %
     - 3.8 %
   * - ``tree_fork``
     - 178.121
     - 178.571
     - -0.25 %
     - 17.116
     - 17.118
     - -0.01 %
     - 7.4 %
   * - ``tree_mixed``
     - 525.482
     - 526.929
     - -0.27 %
     - 46.343
     - 46.371
     - -0.06 %
     - 3.3 %
   * - ``tree_uneven``
     - 294.317
     - 294.643
     - -0.11 %
     - 28.133
     - 28.136
     - -0.01 %
     - 4.5 %

The largest nodes of the 20 um lines (43.8 % and 58.6 %) fall under no bound,
because those nets are shorter than 50 um.

Step delay against Elmore delay
-------------------------------

Ratio of the ngspice 50 % delay of an ideal step into the wire subcircuit to
the sink's Elmore delay, with the sink loaded by its rise or fall pin
capacitance. The two edges differ by 0.0037 at most, so one figure is given
(the larger). The bound is 1.

.. list-table::
   :header-rows: 1

   * - case
     - sink
     - ratio
   * - ``m1_line_100``
     - ``x1:A``
     - 0.7244
   * - ``m1_line_1000``
     - ``x1:A``
     - 0.7554
   * - ``m1_line_20``
     - ``x1:A``
     - 0.7084
   * - ``m1_line_2000``
     - ``x1:A``
     - 0.7574
   * - ``m1_line_500``
     - ``x1:A``
     - 0.7563
   * - ``m2_line_100``
     - ``x1:A``
     - 0.7448
   * - ``m2_line_1000``
     - ``x1:A``
     - 0.7572
   * - ``m2_line_20``
     - ``x1:A``
     - 0.7015
   * - ``m2_line_2000``
     - ``x1:A``
     - 0.7568
   * - ``m2_line_500``
     - ``x1:A``
     - 0.7510
   * - ``shielded_line``
     - ``x1:A``
     - 0.7540
   * - ``shielded_line``
     - ``x2:A``
     - 0.7541
   * - ``shielded_line``
     - ``x3:A``
     - 0.7540
   * - ``shielded_tree``
     - ``x1:A``
     - 0.6931
   * - ``shielded_tree``
     - ``x2:A``
     - 0.7569
   * - ``tree_comb``
     - ``x1:A``
     - 0.4177
   * - ``tree_comb``
     - ``x2:A``
     - 0.7341
   * - ``tree_comb``
     - ``x3:A``
     - 0.7422
   * - ``tree_fork``
     - ``x1:A``
     - 0.6643
   * - ``tree_fork``
     - ``x2:A``
     - 0.7438
   * - ``tree_mixed``
     - ``x1:A``
     - 0.7060
   * - ``tree_mixed``
     - ``x2:A``
     - 0.7578
   * - ``tree_mixed``
     - ``x3:A``
     - 0.7143
   * - ``tree_mixed``
     - ``x4:A``
     - 0.4247
   * - ``tree_uneven``
     - ``x1:A``
     - 0.2725
   * - ``tree_uneven``
     - ``x2:A``
     - 0.7474

The worst ratio over all sinks is 0.7578 (``tree_mixed``, ``x2:A``). The
single-pole sink of ``shielded_tree`` gives 0.6931, ln 2 to four digits.

Resistively shielded nets
-------------------------

``tests/nets.test`` prints the wire resistance to the farthest sink, the
driver's resistance and C1 and C2 of each shielded case at tt_025C_1v80, as
*Nets and their reduction* (section Net cases) describes. The figures below
are from its run of 2026-12-20, with the pin capacitance per input edge:

.. list-table::
   :header-rows: 1

   * - case
     - wire to the farthest sink
     - nand2_4 rising, falling
     - C1, C2 (falling)
   * - ``shielded_line``
     - 1,800 ohm
     - 1,872 ohm, 1,431 ohm
     - 32.2 fF, 161.5 fF
   * - ``shielded_tree``
     - 1,786 ohm
     - 1,872 ohm, 1,431 ohm
     - 33.7 fF, 148.5 fF

Both meet the capacitance half of the definition, and the resistance half on
the falling edge only.

Node capacitance of ``extresist``
---------------------------------

This trial is not part of the ``nets.test`` run of this report. It was made
on a trial layout while the drawing and extraction scripts were written, and
its date is not recorded. It showed that the ``rnode`` lines of Magic
8.3.629 carry each node's share of the net's coupling capacitance only. On a
200 um met1 line between two clkinv_1 cells they summed to 918.9 aF, exactly
the sum of the net's ``cap`` lines in the ``.ext`` file, while the net's
``node`` line held 18.1 fF to the substrate. The sum stayed near 0.9 fF for
lines of 100 and 400 um, and rewriting the substrate line of the ``.sim``
file that ``ext2sim`` writes (``C NAME0 18.1``, without the space before the
ground name) did not change it.
