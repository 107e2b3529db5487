# otter-ceff

otter-ceff predicts the period of ring oscillators built from sky130_fd_sc_hd
cells whose stages drive routed RC nets. It is a Tcl 8.6 package with a
command-line front end, `bin/otter`. The kit extracts the driver cells from the
PDK's layouts with Magic (resistance and capacitance), characterises them in
ngspice 45 into Liberty at the PDK's tt_025C_1v80 and ss_100C_1v60 corners, and
writes beside each Liberty the output crossing times that the driver model of
the effective-capacitance method reads. Every table value comes from the
project's own ngspice runs.

What is built today is the cell side, the net side and the method for one
stage. The six driver cells are extracted, and clkinv_1 and nand2_4 are
characterised, with rise and fall pin capacitance measured over the input
edge and a receiver capacitance before and after each input's threshold
crossing. The written library (`lib/`) holds both cells at tt_025C_1v80, one
Liberty file a cell. At ss_100C_1v60 both cells are built but left out,
because the corner's median error against the PDK's tables misses the 10 %
bound (see `signoff/pending`), and their tables are committed apart under
`tables/` (below). Seventeen net cases (met1 and met2
lines, trees, resistively shielded nets) are drawn and extracted with Magic
into committed SPEF and SPICE files. The method reads them into RC trees,
fits a pi model, builds the driver pin's waveform from the crossing-time
tables, with the driver as a current of its pin voltage and time into the
pi model up to 50 % and charge-matched segments above, and predicts each
sink's stage delay and slew (*Effective capacitance and stage delay*).
Under `signoff run`, the wave bench plays the crossing tables back against
ngspice, the stage and shielded benches prove the stage figures against
full transistor-level runs at both corners, and the step bench holds every
sink's step delay to its Elmore delay. Every locked row of those benches
holds at both corners, in CI's sample and in the full run, and
`signoff run` ends in `SIGNOFF PASS` on what is built. The ring prediction, the writers, the four other cells and the
ss_100C_1v60 library are listed in `signoff/pending` with the reason each is
open, and nothing is released while that list holds a row.

## Commands on a fresh machine

The machine needs Magic 8.3, ngspice 45, OpenSTA (`sta`), Yosys, `signoff`,
tclsh 8.6 with tcllib (Debian packages `tcllib` and `tcllib-critcl`), and the
sky130A PDK under `$PDK_ROOT` (`/opt/pdk` where `PDK_ROOT` is unset).

| purpose | command |
|---|---|
| main job: extract and characterise the default cells (clkinv_1, nand2_4) at both corners into `lib/` and `tables/` | `bin/otter char` |
| tests | `tclsh tests/all.tcl` |

The main job took 832 s on 2 pinned cores in a fresh clone (49 ngspice
decks, both cells at both corners), with both cells extracted first in 7 s,
and 35 s when run again from its cache (2026-12-21, commit d512b55, while a
CI run used two other cores), and it reproduced the committed files of `lib/`
and `tables/` byte for byte. It prints a line to stderr as each ngspice deck
ends (decks done of the batch, points in the deck, seconds since the start),
and a failed or interrupted run leaves the files in `lib/` and `tables/` as
they were.
`bin/otter char` extracts any cell whose netlist is missing from
`build/extracted/`. With `--all` it takes all six driver cells, and it stops
with an error at mux2i_2, before any simulation, because the arc from S to Y
of mux2i_2 is non-unate and the characteriser builds unate arcs only so far.
Runs are spread over `nproc` ngspice workers, or over `OTTER_JOBS` where that
is set, and cached under `build/cache/`.

## Written library and left-out tables

Each cell has its own pair of files at each corner, a whole Liberty library
with the full header (`CELL.lib`) and the crossing tables and receiver
capacitance that the method reads (`CELL.wave`). Where a cell is written at
a corner, the pair lies in `lib/CORNER/`. Where its model misses a bound at
that corner, the cell is left out of the written library and its pair lies
in `tables/CORNER/` instead: the same grid rule and generator, committed so
that `otter reduce`, `otter stage` and the benches prove the method at that
corner too, but never listed as a library for `signoff`, OpenSTA or Yosys,
because the library does not meet its bounds there. Today `tables/` holds
clkinv_1 and nand2_4 at ss_100C_1v60. Every command takes a cell's files
from `lib/` where they are, else from `tables/`, and fails naming both
paths where neither holds them. The left-out list is in
`lib/otter/kit.tcl`, and `otter char` without `-out` writes each cell where
that list puts it.

| command | does |
|---|---|
| `bin/otter extract ?-diffusion models\|layout? ?-dir DIR? ?-tech FILE? CELL ...` | extracts each cell with Magic into `build/extracted/sky130_fd_sc_hd__CELL.spice` |
| `bin/otter char ?-cells LIST? ?-corners LIST? ?-out DIR? ?--all?` | characterises each cell into `lib/CORNER/CELL.lib` and `.wave`, or `tables/CORNER/` where it is left out, or `DIR/CORNER/` with `-out` |
| `bin/otter wire ?-out DIR? -all \| NAME ...` | draws and extracts the net case `tests/cases/nets/NAME.net` with Magic into `NAME.spef` and `NAME.spice` beside it |
| `bin/otter reduce SPEF -corner CORNER -slew TIME\|-ramp TIME ?-edge rise\|fall? ?-case NET?` | prints m1 to m3, the Elmore delay, the pin capacitance, the two-pole delay and slew and the fit of every sink, for a driver ramp given by its slew at the PDK's thresholds (`-slew`) or by its 0 to 100 % time (`-ramp`) |
| `bin/otter stage SPEF ... -corner CORNER -slew TIME[,TIME...] ?-driver CELL? ?-edge rise\|fall?` | prints the pi model, Ceff, gate delay and each sink's stage delay and slew, with the textbook two-step figures beside them, one row as each stage is done |
| `bin/otter header CORNER` | prints the PDK Liberty header values that the kit uses |

Options may stand before or after the operands. An option that takes a
value and is given none, an unknown option or a missing operand prints the
command's usage and exits with status 2. Other errors exit with status 1.

## Table ranges

Every table of a cell spans the PDK's own index range for that cell and
corner, with points added inside it by the grid rule (*Characterisation*).
Receiver capacitance spans the same slews.

| corner | cell | input slew (ps) | load (fF) |
|---|---|---|---|
| tt_025C_1v80 | clkinv_1 | 10 to 1500 | 0.5 to 190.44 |
| tt_025C_1v80 | nand2_4 | 10 to 1500 | 0.5 to 530.1 |
| ss_100C_1v60 | clkinv_1 | 10 to 5000 | 0.5 to 348.673 |
| ss_100C_1v60 | nand2_4 | 10 to 5000 | 0.5 to 1138.32 |

A prediction that reads a table outside its range is proven by no bench.
`otter stage` marks such a row `outside` in its last column and names each
table, axis, value and range on a `#` line below it. A lookup past either end
of an axis by more than the width of the axis's end interval is an error
with the same facts.

## Method, commands and proof

| step | command | files | tests | bench | chapter |
|---|---|---|---|---|---|
| cell extraction | `otter extract` | `lib/otter/extract.tcl`, `magic/extract_cell.tcl` | `extract.test` | `signoff run` (logic, arcs) | *Cell extraction* |
| characterisation into Liberty and crossing tables | `otter char` | `lib/otter/char.tcl`, `liberty.tcl`, `spice.tcl`, `kit.tcl`, `decks/char_arc.sp.tpl`, `sta/read_liberty.tcl`, `synth/map.tcl` | `char.test`, `grid.test`, `liberty.test`, `pincap.test`, `spice.test`, `synth.test`, `sta.test`, `cli.test` | `signoff run` (arcs, reference), wave | *Characterisation* |
| net drawing and extraction | `otter wire` | `lib/otter/wire.tcl`, `magic/draw_wire.tcl`, `magic/extract_wire.tcl` | `wire.test`, `nets.test` | step | *Nets and their reduction* |
| SPEF, RC tree, moments, two-pole response | `otter reduce` | `lib/otter/spef.tcl`, `tree.tcl`, `moments.tcl`, `response.tcl`, `reduce.tcl` | `spef.test`, `tree.test`, `moments.test`, `response.test`, `reduce.test` | step | *Nets and their reduction* |
| pi model, driver wave, Ceff, stage delay and slew | `otter stage` | `lib/otter/pi.tcl`, `driver.tcl`, `table.tcl`, `stage.tcl` | `pi.test`, `driver.test`, `table.test`, `wave.test`, `stage.test` | stage, shielded | *Effective capacitance and stage delay* |
| verification | `signoff run signoff/otter.toml` | `verify/*.tcl`, `verify/*.sp.tpl` | `wavebench.test`, `stagebench.test`, `stepbench.test` | all | the reports under `doc/reports/` |

Decks that only the tests use are in `tests/decks/`.

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/otter.toml`
judges the written Liberty against fresh ngspice runs of the same extracted
netlists and against the PDK's own tables. Only a run whose last line is
`SIGNOFF PASS` is signed off. `signoff/pending` lists every part of the
specification that is not built or not met yet, with its reason.
`.ci/run` installs the packages, runs the tests, extracts every cell of
`[library] cells` as its own step, rebuilds the sample (clkinv_1 and nand2_4
at tt_025C_1v80, clkinv_1 at ss_100C_1v60) that `signoff` holds equal to the
committed files, runs `signoff run` whole and prints the pending list.

The benches judge a fixed sample in CI, the committed lists
`verify/sample/BENCH.ci` (`[vars] sample = "ci"`), and every point in the
full run, which each change to the method, the cells or the benches repeats
on every core of the machine, with the same locked rows:

| run | command |
|---|---|
| CI sample | `signoff run signoff/otter.toml` |
| full verification | `signoff run signoff/otter.toml -D sample=full` |
| a full run's worst points into the lists | `tclsh verify/sample.tcl update build/signoff/otter "full run of DATE at COMMIT"` |

The full run needs the committed files of `lib/` and the sample rebuilt
under `build/lib/` and `build/tables/` as CI builds them (`.ci/run`), or its
`rebuilt` check fails. Its figures and time are in the report
*Full verification run, 2026-12-21*.

## Packages

The SHA-256 of the cache keys comes from tcllib's `sha256`, whose compiled
form in `tcllib-critcl` keeps the hashing of the PDK's model files short.
`gnuplot`, which the design names for the error histograms, is not installed
yet, because the histograms are not built.
