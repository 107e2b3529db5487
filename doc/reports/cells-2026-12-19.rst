Sample cells, 2026-12-19
========================

Figures of the first characterisation of clkinv_1 and nand2_4, with the run
that made each. Every run was made on 2026-12-19 on this project's own
netlists (``bin/otter extract``) and libraries (``bin/otter char``).

Agreement with the kit's tables
-------------------------------

``signoff run signoff/otter.toml`` with both corners' Liberty listed (library
of commit 10bff8b, before ss_100C_1v60 was left out) gave these median errors
of delays and slews against the kit's tables. The per-table medians are signed
(own less kit, over kit) and were read from ``models/reference.CORNER.csv`` of
the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - median error, all entries
     - bound
     - result
   * - tt_025C_1v80
     - 4.6 % (2144 entries)
     - 10 %
     - written
   * - ss_100C_1v60
     - 12.5 % (2736 entries)
     - 10 %
     - left out, listed in ``signoff/pending``

.. list-table:: Signed medians per table
   :header-rows: 1

   * - cell, arc
     - corner
     - cell_fall
     - cell_rise
     - fall_transition
     - rise_transition
   * - clkinv_1 A to Y
     - tt
     - -6.3 %
     - +16.0 %
     - -3.4 %
     - +14.0 %
   * - nand2_4 A to Y
     - tt
     - +4.0 %
     - +1.1 %
     - +1.3 %
     - +0.5 %
   * - nand2_4 B to Y
     - tt
     - +5.3 %
     - +0.8 %
     - +1.8 %
     - +2.4 %
   * - clkinv_1 A to Y
     - ss
     - -16.3 %
     - +7.8 %
     - -11.6 %
     - +1.1 %
   * - nand2_4 A to Y
     - ss
     - -19.5 %
     - -5.7 %
     - -12.0 %
     - -9.5 %
   * - nand2_4 B to Y
     - ss
     - -19.6 %
     - -3.5 %
     - -9.0 %
     - -6.2 %

The same run passed the arcs check (delay and slew re-simulated on and
between grid points) at both corners. clkinv_1's rising output is slower than
the kit's at tt by 16 % at the median. Its cause is not known. Diffusion
resistance is not it (*Cell extraction trials, 2026-12-19*).

Grids
-----

The grid rule of *Characterisation* ended with these grids
(the characterisation step of the ``.ci/run`` below, ``bin/otter char -cells
"clkinv_1 nand2_4" -corners "tt_025C_1v80 ss_100C_1v60" -out build/lib``). The worst midpoint is the
largest interpolation error at the last pass's midpoints, as a share of the
arc bound.

.. list-table::
   :header-rows: 1

   * - arc
     - corner
     - slews by loads
     - passes
     - worst midpoint
   * - clkinv_1 A to Y
     - tt
     - 12 by 12
     - 2
     - 0.28
   * - nand2_4 A to Y
     - tt
     - 14 by 15
     - 3
     - 0.26
   * - nand2_4 B to Y
     - tt
     - 13 by 14
     - 4
     - 0.30
   * - clkinv_1 A to Y
     - ss
     - 13 by 12
     - 3
     - 0.31
   * - nand2_4 A to Y
     - ss
     - 15 by 16
     - 3
     - 0.32
   * - nand2_4 B to Y
     - ss
     - 18 by 16
     - 4
     - 0.32

Pin capacitance
---------------

``tests/pincap.test`` integrates the small-signal input capacitance over the
swing (10 mV steps, 1 MHz) and compares it with the Liberty's charge over
swing at tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - pin
     - small-signal sweep
     - Liberty rise / fall
     - ratio rise / fall
   * - clkinv_1 A
     - 3.5623 fF
     - 3.563 / 3.563 fF
     - 0.9998 / 0.9998
   * - nand2_4 A (B = 1)
     - 9.9878 fF
     - 9.982 / 9.988 fF
     - 1.0006 / 1.0000

Run times
---------

``HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run`` on a clean clone of commit
a9a049d, so that ``nproc`` gave 2:

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - install packages
     - 4 s
   * - tests
     - 34 s
   * - extraction of clkinv_1 and nand2_4
     - 7 s
   * - characterisation of the sample at both corners
     - 438 s
   * - ``signoff run``
     - 5 s

``bin/otter char`` against a bare ngspice batch of the same 36 decks
(``xargs -P 2``, one folder per deck), on two pinned cores, one pair of runs
with a cold cache: 462 s against 393 s of wall time (ratio 1.18) and 867 s
against 775 s of processor time (ratio 1.12). The difference is the waiting
at the end of each grid pass, where one worker runs the last deck alone, and
about 15 s of Tcl work (a second run whose 36 decks all came from the cache
took 15.5 s).
