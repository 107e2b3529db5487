Command lines, table ranges and the full run, 2026-12-21
========================================================

The command lines of ``bin/otter`` were changed: options stand anywhere, a
missing value or an empty cell or corner list is refused before any work,
``otter char`` moves a corner's Liberty and crossing tables in only when
both are whole, SPEF totals are held to the digits that writers print, and
a lookup outside a table is marked or refused (*Effective capacitance and
stage delay*, section The command). No step of the method changed, so the
benches were expected to print the figures of the report *Stage, shielded
and step benches, 2026-12-20*, and they did.

Full run
--------

``signoff run signoff/otter.toml`` ran whole in the working tree of commit
534a3e8 on six pinned cores (``taskset -c 2-7``), with the ss_100C_1v60
tables and the tt_025C_1v80 sample built into ``build/lib`` by
``bin/otter char``. It ended in ``SIGNOFF PASS`` after 475 s: lock,
rebuilt, liberty, logic, reference, arcs (27 of 27), spec (12 of 12) and
faults (10 of 10) passed. Its reference runs came from the bench cache of an
earlier ``signoff run signoff/otter.toml --only spec`` in the same tree
(503 s on eight cores shared with other runs, no cache), which printed the
same figures.

.. list-table:: Worst ratios of the full run
   :header-rows: 1

   * - bench
     - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - wave
     - ``crossing_bound_ratio``, points
     - 0.2776, 300
     - 0.5626, 300
   * - stage
     - ``delay_bound_ratio``, ``slew_bound_ratio``, ``ceff_bound_ratio``, points
     - 0.6465, 0.7343, 0.8469, 312
     - 0.4047, 0.8482, 0.5014, 312
   * - shielded
     - the same
     - 0.6465, 0.5911, 0.8469, 60
     - 0.4047, 0.7397, 0.5014, 60
   * - step
     - ``elmore_ratio``, points
     - 0.7578, 52
     - 0.7577, 52

Every ``otter stage`` row of the stage bench was marked ``inside`` at both
corners (``lookups outside the tables on 0 of 156 rows`` for each driver),
so no bench point reads a table outside its range.

Main job
--------

``bin/otter char`` in a fresh clone of commit 21636c6, on two pinned cores
(``taskset -c 6,7``) with nothing else simulating, extracted clkinv_1 and
nand2_4 and characterised them at tt_025C_1v80 in 515 s (20 decks), and the
files it wrote equal the committed ones byte for byte. Run again from its
cache it took 12 s. The sample characterisation of the same cells into
``build/lib`` on four workers, while the test suite ran beside it, took 397 s
and also equals the committed files.

Continuous integration
----------------------

``HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run`` in a fresh clone of
commit dfbb165, with nothing else simulating, exited 0 after 2,482 s, and
``signoff run`` ended in ``SIGNOFF PASS``.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - step
     - time
   * - install packages
     - 5 s
   * - tests (896 of 897 passed, 1 knownBug skipped)
     - 264 s
   * - extraction of clkinv_1 and nand2_4
     - 8 s
   * - sample characterisation
     - 1,185 s
   * - ``signoff run`` (spec 701 s, faults 318 s)
     - 1,020 s

The sample characterisation stays over its 8 minutes (``signoff/pending``).
