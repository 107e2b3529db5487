Characterisation time, 2026-12-21
=================================

CI characterises a sample of the library and holds each file equal to its
committed one: clkinv_1 and nand2_4 at tt_025C_1v80 (three arcs, 20 decks)
and clkinv_1 at ss_100C_1v60 (one arc, 6 decks). Their budget lines are 8 and
3 minutes on 2 cores (*Continuous integration* of the architecture). Before
this change the tt_025C_1v80 part alone took 398 to 537 s on 2 pinned cores.
The cut below comes from the transients themselves and leaves every figure
equal. The grid rule, the bounds, the step cap, the holds and the settle
check are unchanged.

Runs
----

Scratch runs on 2026-12-21 in a clone of the repository (commits 81993bf and
9e83c9b), each with an empty ngspice cache, two workers pinned to two cores
(``OTTER_JOBS=2 taskset -c 4,5``), running the two CI commands. A scratch
wrapper sourced the package, recorded every deck and every point's raw
figures, and ran ``rusage`` after each point in a separate instrumented
pass. The decks, logs and wrappers were kept outside the repository. The
same unchanged code took 398 to 537 s on five runs, so only gaps larger than
about 15 % are read as real.

Where the time goes
-------------------

Sums over the 20 tt_025C_1v80 decks of the unchanged code (883 s of deck
time):

.. list-table::
   :header-rows: 1

   * - part
     - time (s)
     - note
   * - loading the device models
     - 189
     - 7.9 to 11.6 s a deck, mean 9.5 s
   * - transient analysis
     - 385
     - 231 s of it on points that only check midpoints, at the cost of a grid point
   * - commands between transients
     - 309
     - grows over a deck: on nand2_4, from 22 ms a point (points 0 to 24) to 429 ms (points 125 to 149), with memory from 76 to 177 MB

The time between transients grows because ngspice keeps the plot of every
transient of a session, with every node vector. Within a later point's
transient, the edges take 53 to 55 % of the analysis time and the flat tails
of the two holds 45 to 47 %, almost all of it from the step cap. The cap
cannot be lifted in the holds alone, because ngspice takes the first step
after the second edge's breakpoint from the step before it, so the second
edge's whole step sequence would change.

Candidates
----------

Wall time in seconds of each CI command, in run order, with the equality of
every figure of every point (2,123 points at tt_025C_1v80 and 689 at
ss_100C_1v60: every crossing level of both edges, the six charge figures and
both settle voltages) against the unchanged code.

.. list-table::
   :header-rows: 1

   * - candidate
     - tt_025C_1v80, three arcs
     - ss_100C_1v60, clkinv_1
     - figures
     - kept
   * - unchanged
     - 536.7, 468.7, 398.0, 410.2, 413.9
     - 89.1, 70.9, 68.6
     - reference
     - 
   * - ``destroy all`` after each point's ``print``
     - 332.4, 307.2, 322.7, 270.5
     - 55.6, 67.5
     - every figure identical, every file byte for byte
     - yes
   * - the same with ``save`` of the input, the output and ``i(vin)``
     - 327.3
     - 78.7
     - every figure identical
     - no, no gain over ``destroy all`` alone
   * - the same with 300 points a deck
     - 319.4
     - 76.9
     - every figure identical
     - no, one deck a pass leaves a worker idle
   * - the same with the final hold cut to 0.8 of the hold
     - 274.8, 304.3
     - 67.8
     - settle voltages moved (up to 4.35 mV), the check moved earlier
     - no, a share tuned on this sample for a gain lost in the noise
   * - the first hold cut to 0.8 of the hold (one deck)
     - not timed
     - not timed
     - second-edge crossings moved by up to 249 fs, 489 of 2,990 figures changed after rounding
     - no
   * - ``.option klu`` (one deck)
     - not timed
     - not timed
     - 25 of 1,500 crossings differ before rounding, none after
     - no, not identical

On one 150-point deck of nand2_4, ``destroy all`` cut the deck from 86.4 to
51.5 s, with the time between points at 11 to 13 ms and memory at 76 to 77 MB
throughout. Points grouped into other decks or run in reverse order gave
identical figures, so the deck size does not touch a figure either.

Equality of the kept change
---------------------------

``bin/otter char -out DIR`` with the new decks, both cells at both corners
(49 decks, every point of every pass) on four cores, gave the eight committed
files of ``lib/tt_025C_1v80/`` and ``tables/ss_100C_1v60/`` byte for byte
(555 s, commit 9e83c9b with the change applied). ``tests/session.test`` runs
two points of each tt_025C_1v80 arc with and without the line in the same
batch and compares every crossing, rounded as the Liberty prints it, and
every charge figure.

CI
--

Clean-clone run of ``.ci/run`` at commit d512b55 on 2 pinned cores, with an
empty HOME:

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
     - budget line
   * - tests
     - 261
     - 4 min
   * - extract clkinv_1, extract nand2_4
     - 5, 6
     - 1 min for six cells
   * - characterise the tt_025C_1v80 sample
     - 329
     - 8 min
   * - characterise the ss_100C_1v60 sample
     - 61
     - 3 min
   * - ``signoff run``: liberty, rebuilt, logic, reference and arcs
     - 12
     - 5 min
   * - ``signoff run``: benches (spec)
     - 609
     - 15 min
   * - ``signoff run``: faults
     - 262
     - 5 min
   * - ``signoff run`` whole
     - 873
     - 
   * - all
     - 1,540
     - under 45 min

``signoff run`` ended in ``SIGNOFF PASS`` with the benches' figures unchanged
from the run before the change. A second clean-clone run at commit d0b95e7,
with the same decks and checks, took 201 s for the tests, 4 and 4 s for the
extractions, 242 s for the tt_025C_1v80 sample, 55 s for the ss_100C_1v60
sample and 1,172 s for ``signoff run`` (benches 793 s, faults 378 s), 1,683 s
in all, and ended in ``SIGNOFF PASS`` with the same figures. A third at
commit e3fe476 took 277 s for the tests, 6 and 6 s for the extractions, 375 s
for the tt_025C_1v80 sample, 72 s for the ss_100C_1v60 sample and 1,420 s for
``signoff run`` (benches 1,018 s, faults 398 s), 2,160 s in all, again with
``SIGNOFF PASS`` and the same figures. The samples kept their lines in all
three runs. The tests, the benches and the faults each outgrew theirs in at
least one run, and stand in ``signoff/pending`` as ``ceff:ci:step-times``.

The whole configuration, which judges every point of every bench until the
benches take a sample, ran again on all 8 cores of the development machine at
commit 8da185a, with the benches' reference runs from their cache: 314 s,
``SIGNOFF PASS``, with the same figures at both corners (wave 0.2776 and
0.5626, 300 points; stage delay, slew and Ceff 0.6465, 0.7343, 0.8469 at
tt_025C_1v80 and 0.4047, 0.8482, 0.5014 at ss_100C_1v60, 312 points;
shielded slew 0.5911 and 0.7397, 60 points; step 0.7578 and 0.7577, 52
points).

Not measured
------------

``.option noinit``, a shorter final hold for the first-pass points alone,
running the longest decks first, and loading fewer model files.
