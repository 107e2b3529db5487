Receiver capacitance before and after the threshold crossing, 2026-12-21
========================================================================

The committed crossing tables of tt_025C_1v80 give clkinv_1 A a larger
receiver capacitance before its threshold crossing than after it on a
rising input, at every slew, although the capacitance before the crossing
was described as the lower one. Scratch ngspice runs on 2026-12-21 split
the input charge of each half of each input ramp into the gate charge of
the nfets, the gate charge of the pfets, the charge of the input net's own
wiring, and the Miller part that the output's swing adds. These figures
come from those runs alone, and their decks and logs were kept under
``/tmp`` only. The decks ran twice, the second time with the stack node of
nand2_4 measured as well, and gave the same figures.

Runs
----

The decks were written by a scratch Tcl script that takes each cell's
models, ports, side state, slews, load and ramps from ``::otter::char`` and
lays them out as ``::otter::char::deck`` fills ``decks/char_arc.sp.tpl``,
for the pin's arc in the side state of its receiver record (nand2_4 A with
B = 1, nand2_4 B with A = 1). They can be rebuilt from that deck with these
settings and changes:

- In a copy of ``build/extracted/sky130_fd_sc_hd__CELL.spice``, every
  transistor's gate is moved to a new node and joined to its old one by a
  0 V source, whose current is integrated like that of the input source.
- The load is the centre of the kit's load axis (clkinv_1 9.758 fF and
  nand2_4 16.28 fF at tt_025C_1v80, 13.20 fF and 23.86 fF at ss_100C_1v60),
  and the seven slews of the kit's axis are stepped with ``alter`` in one
  deck.
- The largest time step is a hundredth of the input ramp, capped at 1 ps,
  and each edge is held as a screening point (5 ns plus three ramps plus
  100 ns per pF).
- In the held deck of each pin, the load capacitor is replaced by an ideal
  source that holds the output at the supply through the rising ramp and
  at ground through the falling one, so that the output does not swing
  while the input moves.

The ramp, its threshold times and its charge windows are those of the
characteriser. The key lines of the free deck of clkinv_1 at tt_025C_1v80,
at the centre slew (122.5 ps, a ramp of 204.1 ps), are::

   .lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
   .temp 25
   X1 VGND.t0 A.t1_g1 Y.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1092 ps=1.36 w=0.42 l=0.15
   vg1 A.t1 A.t1_g1 0
   vin in_A 0 pwl(0 0 1e-9 0)
   xdut in_A 0 0 vpwr vpwr out_Y sky130_fd_sc_hd__clkinv_1
   cl out_Y 0 9.758060e-15
   set num_threads=1
   alter @vin[pwl] = [ 0 0 5.000000e-11 0 2.541233e-10 1.80 6.842299e-09 1.80 7.046423e-09 0 ]
   meas tran p3_rb_in integ i(vin) from=5.000000e-11 to=1.520617e-10
   meas tran p3_rb_vg1 integ i(v.xdut.vg1) from=5.000000e-11 to=1.520617e-10
   meas tran p3_ra_in integ i(vin) from=1.520617e-10 to=2.541233e-10

The held deck has ``vhold out_Y 0 pwl(...)`` in place of ``cl``, stepped to
1.80 V through the rising ramp and to 0 V through the falling one.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - decks
     - output
   * - tt free
     - tt_025C_1v80 (section tt, 1.80 V, 25 C)
     - clkinv_1 A, nand2_4 A, nand2_4 B, with the load capacitor
     - input charge of each half ramp, split by device type
   * - tt held
     - tt_025C_1v80
     - the same pins, output held by the ideal source
     - the same split without the output's swing
   * - ss free, ss held
     - ss_100C_1v60 (section ss, 1.60 V, 100 C)
     - as at tt_025C_1v80
     - as at tt_025C_1v80

The twelve decks ran in ngspice-45 (``ngspice -n -b``, one thread a run,
two runs at a time) in 7.9 minutes. Every measure of every point was found.
Each part is a capacitance as the characteriser defines it, the charge over
a half ramp divided by half the swing. The Miller part is the free run's
figure less the held run's. The wiring part is the input charge less the
charge into the gates, which is the input net's extracted capacitance to
fixed nodes and to the output.

Two checks of the runs:

- The totals of the tt free run agree with the committed ``receiver``
  records within 0.05 fF at 10 ps (nand2_4 A, falling, before the
  crossing) and within 0.013 fF at every slower slew, so the finer step
  does not move the figures.
- The wiring part of the held runs at 282.3 ps and slower lies within
  0.003 fF of the sum of the extracted capacitances on each input net
  (0.956, 1.498 and 1.603 fF on clkinv_1 A, nand2_4 A and nand2_4 B). The
  wiring part of the Miller charge after the crossing on a falling input
  at 1500 ps (0.303, 0.523 and 0.396 fF) is twice the extracted input to
  output capacitance (0.154, 0.264 and 0.200 fF), because the output's
  whole swing is counted over half the input's.

Holding Y does not hold the node between the A and B nfets of nand2_4. On a
rising B it starts at 1.41 V and falls to about 0.3 V in the held run too,
so the held figures after the crossing on nand2_4 B still contain the
Miller charge of that node into the B nfets.

Measured parts at tt_025C_1v80
------------------------------

Figures in fF from the runs tt free (before, after) and tt held (Miller as
free less held), at the centre load, by input slew in ps.

.. csv-table::
   :header-rows: 1

   pin, edge, part, 10, 23.1, 53.1, 122.5, 282.3, 650.7, 1500
   clkinv_1 A, rise, before, 3.06, 3.29, 3.40, 3.47, 3.53, 3.60, 3.66
   clkinv_1 A, rise, after, 2.99, 2.90, 2.92, 3.08, 3.44, 3.53, 3.46
   clkinv_1 A, rise, Miller before, -0.09, -0.10, -0.08, -0.05, -0.01, 0.05, 0.12
   clkinv_1 A, rise, Miller after, 0.05, 0.10, 0.18, 0.35, 0.73, 0.81, 0.75
   clkinv_1 A, fall, before, 2.44, 2.58, 2.65, 2.69, 2.72, 2.73, 2.74
   clkinv_1 A, fall, after, 3.16, 3.23, 3.33, 3.52, 3.95, 4.37, 4.37
   clkinv_1 A, fall, Miller before, -0.02, -0.02, -0.02, -0.01, -0.01, 0.00, 0.01
   clkinv_1 A, fall, Miller after, 0.00, 0.03, 0.12, 0.31, 0.74, 1.16, 1.16
   nand2_4 A, rise, before, 7.50, 8.22, 8.63, 8.93, 9.21, 9.47, 9.76
   nand2_4 A, rise, after, 7.57, 7.60, 8.09, 9.38, 10.65, 10.47, 10.20
   nand2_4 A, rise, Miller before, -0.36, -0.36, -0.26, -0.10, 0.12, 0.35, 0.63
   nand2_4 A, rise, Miller after, 0.17, 0.57, 1.14, 2.44, 3.70, 3.52, 3.25
   nand2_4 A, fall, before, 6.59, 7.25, 7.66, 7.88, 8.00, 8.07, 8.12
   nand2_4 A, fall, after, 8.66, 8.79, 9.07, 9.72, 11.16, 11.85, 11.84
   nand2_4 A, fall, Miller before, -0.33, -0.28, -0.19, -0.10, -0.03, 0.01, 0.04
   nand2_4 A, fall, Miller after, 0.07, 0.26, 0.59, 1.25, 2.67, 3.35, 3.34
   nand2_4 B, rise, before, 8.17, 8.65, 8.95, 9.23, 9.54, 9.82, 10.05
   nand2_4 B, rise, after, 8.87, 9.22, 9.40, 9.85, 10.20, 9.95, 9.73
   nand2_4 B, rise, Miller before, -0.22, -0.21, -0.17, -0.11, -0.07, 0.07, 0.30
   nand2_4 B, rise, Miller after, 0.11, 0.21, 0.48, 1.08, 1.66, 1.54, 1.32
   nand2_4 B, fall, before, 7.39, 7.78, 7.98, 8.09, 8.14, 8.18, 8.21
   nand2_4 B, fall, after, 8.62, 8.73, 9.01, 9.54, 10.42, 11.28, 11.32
   nand2_4 B, fall, Miller before, -0.08, -0.08, -0.06, -0.04, -0.01, 0.01, 0.03
   nand2_4 B, fall, Miller after, -0.06, 0.10, 0.40, 0.94, 1.81, 2.67, 2.71

The gate part without the output's swing, from the held runs at the
centre slew of each corner (122.5 ps at tt_025C_1v80, 223.6 ps at
ss_100C_1v60), in fF. The pfets on each input are 1.68 um wide in all on
clkinv_1 against 0.42 um of nfet, and 4.0 um against 2.6 um on each input
of nand2_4, all 0.15 um long.

.. csv-table::
   :header-rows: 1

   run, pin, edge, nfet before, pfet before, wiring before, nfet after, pfet after, wiring after
   tt held, clkinv_1 A, rise, 0.40, 2.16, 0.95, 0.54, 1.22, 0.96
   tt held, clkinv_1 A, fall, 0.62, 1.13, 0.95, 0.43, 1.82, 0.96
   tt held, nand2_4 A, rise, 2.40, 5.13, 1.49, 2.61, 2.84, 1.50
   tt held, nand2_4 A, fall, 3.82, 2.66, 1.49, 2.65, 4.32, 1.50
   tt held, nand2_4 B, rise, 2.60, 5.14, 1.60, 4.31, 2.86, 1.60
   tt held, nand2_4 B, fall, 3.84, 2.68, 1.60, 2.68, 4.33, 1.60
   ss held, clkinv_1 A, rise, 0.39, 2.10, 0.95, 0.53, 1.23, 0.96
   ss held, clkinv_1 A, fall, 0.60, 1.14, 0.95, 0.41, 1.77, 0.96
   ss held, nand2_4 A, rise, 2.39, 4.98, 1.50, 2.52, 2.90, 1.50
   ss held, nand2_4 A, fall, 3.71, 2.70, 1.50, 2.56, 4.21, 1.50
   ss held, nand2_4 B, rise, 2.45, 4.99, 1.60, 4.24, 2.91, 1.60
   ss held, nand2_4 B, fall, 3.72, 2.71, 1.60, 2.57, 4.21, 1.60

Measured parts at ss_100C_1v60
------------------------------

Figures in fF from the run ss free, at the centre load, by input slew in
ps.

.. csv-table::
   :header-rows: 1

   pin, edge, part, 10, 28.2, 79.4, 223.6, 630.0, 1774.8, 5000
   clkinv_1 A, rise, before, 3.03, 3.27, 3.36, 3.40, 3.44, 3.48, 3.52
   clkinv_1 A, rise, after, 2.92, 2.82, 2.84, 2.98, 3.37, 3.53, 3.48
   clkinv_1 A, fall, before, 2.44, 2.59, 2.66, 2.68, 2.70, 2.71, 2.73
   clkinv_1 A, fall, after, 3.07, 3.14, 3.22, 3.42, 4.00, 4.29, 4.27
   nand2_4 A, rise, before, 7.45, 8.22, 8.57, 8.79, 8.97, 9.20, 9.46
   nand2_4 A, rise, after, 7.42, 7.29, 7.63, 8.63, 10.50, 10.34, 10.09
   nand2_4 A, fall, before, 6.59, 7.30, 7.65, 7.83, 7.92, 7.97, 8.02
   nand2_4 A, fall, after, 8.35, 8.45, 8.68, 9.38, 11.14, 11.57, 11.54
   nand2_4 B, rise, before, 8.08, 8.55, 8.79, 8.97, 9.21, 9.52, 9.78
   nand2_4 B, rise, after, 8.38, 8.91, 9.12, 9.52, 10.15, 9.87, 9.61
   nand2_4 B, fall, before, 7.30, 7.73, 7.91, 7.99, 8.04, 8.08, 8.11
   nand2_4 B, fall, after, 8.36, 8.45, 8.68, 9.24, 10.44, 11.02, 11.04

The Miller parts of ss free less ss held follow those of tt_025C_1v80,
between -0.26 and 0.54 fF before the crossing and between -0.07 and
3.58 fF after it.

What holds
----------

Each device type takes more of its gate charge in the half of the ramp
where its channel is inverted, the pfets' while the input is low and the
nfets' while it is high (held runs). The pfets are the wider devices, so
the half where the input is low takes more gate charge. That half is the
part before the crossing on a rising input and the part after it on a
falling one. With the output at its starting rail, the inverted pfets on a
rising input have source and drain at the supply and couple their whole
channel to the gate (2.16 fF on clkinv_1 at 122.5 ps in the run tt held),
while on a falling input their drain is at ground and they are saturated
(1.82 fF).

In the runs tt free and ss free, the output's 50 % crossing comes after the
input's threshold crossing at every point, 44 to 487 ps after it at
tt_025C_1v80, so the Miller charge flows after the crossing on both edges.
It is counted only as far as the output moves before the ramp ends. At
tt_025C_1v80, at 10 and 23.1 ps the output has moved at most 5.7 % of its
swing by then, so most of its Miller charge falls past the ramp and is in
neither part. At these slews the input's edge first pushes the free output
beyond its rail (by up to 8.7 % of the swing at the ramp's end), which makes
the Miller part before the crossing slightly negative. From 282.3 ps on, the
output has done at least 81.6 % of its swing by the ramp's end, and at 1500
ps the output has begun to fall before a rising input's crossing on nand2_4
(19.0 % on A), which gives the largest Miller part before it (0.63 fF, tt
free less tt held).

Input falling
   The capacitance before the crossing is the lower one at every slew, on
   every pin and at both corners (42 points), because the pfets' gate charge
   and the Miller charge both raise the part after the crossing. It is below
   the Liberty's ``fall_capacitance`` at every slew at tt_025C_1v80, and the
   part after it is above that figure on clkinv_1 at every slew and on
   nand2_4 from 53.1 ps (run tt free, against the committed Liberty).

Input rising
   The gate charge favours the part before the crossing (by 0.80 fF on
   clkinv_1, 2.09 fF on nand2_4 A and 0.57 fF on nand2_4 B at 122.5 ps in
   the run tt held), and the Miller charge favours the part after it, so
   the order depends on the cell's pfet to nfet width and on the slew. On
   clkinv_1 the part before is the larger at every slew at tt_025C_1v80 and
   at six of seven at ss_100C_1v60 (not at 1774.8 ps). On nand2_4 A it is
   the larger at 23.1 and 53.1 ps at tt_025C_1v80 and from 10 to 223.6 ps
   at ss_100C_1v60. On nand2_4 B it is the larger only at the slowest slew
   of each corner, where the Miller part after the crossing has passed its
   peak and the part before has grown (runs tt free and ss free). Against
   the Liberty's ``rise_capacitance`` at tt_025C_1v80, the part before the
   crossing is above it on clkinv_1 from 23.1 ps, on nand2_4 A from
   282.3 ps and on nand2_4 B from 650.7 ps (run tt free, against the
   committed Liberty).

The Liberty figure is the mean of the two parts at the centre slew, so
there the lower part is below it on every pin. The statement that most of
the Miller charge flows after the crossing holds on both edges. The
statement that the part before the crossing is therefore the lower one
holds on a falling input only.

With the output held, the part before the crossing still grows with the
slew up to 282.3 ps (clkinv_1 rising, 3.15 to 3.54 fF in the run tt held),
and the part after it shrinks (2.94 to 2.71 fF). This fits gates that lag
the input through the input net's extracted resistance, about 0.5 kohm to
each gate of clkinv_1, so that at fast ramps charge moves into the later
part and past the ramp's end. That cause was not run on its own.
