# otter-ceff

otter-ceff predicts the period of ring oscillators built from sky130_fd_sc_hd
cells whose stages drive routed RC nets. It is a Tcl 8.6 package with a
command-line front end, `bin/otter`. The kit extracts the driver cells from the
PDK's layouts with Magic (resistance and capacitance), characterises them in
ngspice 45 into Liberty at the PDK's tt_025C_1v80 and ss_100C_1v60 corners, and
writes beside each Liberty the output crossing times that the driver model of
the effective-capacitance method reads. Every table value comes from the
project's own ngspice runs.

What is built today is the cell side and the net side up to each sink's delay
and slew. The six driver cells are extracted, and clkinv_1 and nand2_4 are
characterised, with rise and fall pin capacitance measured over the input
edge. The written library holds tt_025C_1v80. The ss_100C_1v60 library is
built but left out, because its median error against the PDK's tables misses
the 10 % bound (see `signoff/pending`). A wave bench under `signoff run` plays
every level of the crossing tables back against fresh ngspice runs. Sixteen
net cases (met1 and met2 lines, trees, resistively shielded nets) are drawn
and extracted with Magic into committed SPEF and SPICE files, and the method
reads them into RC trees with the sinks' pin capacitance, moments, Elmore
delays and two-pole sink responses (*Nets and their reduction*). The pi model,
the effective capacitance method, the stage and ring predictions and their
writers are listed in `signoff/pending` with the reason each is open.

## Commands on a fresh machine

The machine needs Magic 8.3, ngspice 45, OpenSTA (`sta`), Yosys, `signoff`,
tclsh 8.6 with tcllib (Debian packages `tcllib` and `tcllib-critcl`), and the
sky130A PDK under `$PDK_ROOT`.

| purpose | command |
|---|---|
| main job: extract and characterise the default cells (clkinv_1, nand2_4) at the written corner into `lib/` | `bin/otter char` |
| tests | `tclsh tests/all.tcl` |

`bin/otter char` extracts any cell whose netlist is missing from
`build/extracted/`. With `--all` it takes all six driver cells, and it stops
with an error at mux2i_2, before any simulation, because the arc from S to Y
of mux2i_2 is non-unate and the characteriser builds unate arcs only so far.
Runs are spread over `nproc` ngspice workers, or over `OTTER_JOBS` where that
is set, and cached under `build/cache/`.

| command | does |
|---|---|
| `bin/otter extract CELL ...` | extracts each cell with Magic into `build/extracted/sky130_fd_sc_hd__CELL.spice` |
| `bin/otter char ?-cells LIST? ?-corners LIST? ?-out DIR? ?--all?` | characterises into `DIR/CORNER/otter_hd__CORNER.lib` and `.wave` |
| `bin/otter wire ?-out DIR? -all \| NAME ...` | draws and extracts the net case `tests/cases/nets/NAME.net` with Magic into `NAME.spef` and `NAME.spice` beside it |
| `bin/otter reduce SPEF -corner CORNER -ramp TIME ?-edge rise\|fall?` | prints m1 to m3, the Elmore delay, the two-pole delay and slew and the fit of every sink |
| `bin/otter header CORNER` | prints the PDK Liberty header values that the kit uses |

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/otter.toml`
judges the written Liberty against fresh ngspice runs of the same extracted
netlists and against the PDK's own tables. Only a run whose last line is
`SIGNOFF PASS` is signed off. `signoff/pending` lists every part of the
specification that is not built or not met yet, with its reason.
`.ci/run` installs the packages, runs the tests, rebuilds the sample library,
runs `signoff run` whole and prints the pending list.

## Packages

The SHA-256 of the cache keys comes from tcllib's `sha256`, whose compiled
form in `tcllib-critcl` keeps the hashing of the PDK's model files short.
`gnuplot`, which the design names for the error histograms, is not installed
yet, because the histograms are not built.
