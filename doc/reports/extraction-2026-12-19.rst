Cell extraction trials, 2026-12-19
==================================

Figures of the runs made on 2026-12-19 on the extraction of the driver
cells. The extraction and the rule on diffusion resistance that these runs
support are described in *Cell extraction*.

Runs
----

All figures of this report come from runs on 2026-12-19. The run time was
measured with ``OTTER_JOBS=1 bin/otter extract`` on the six cells and with a
Magic run that only reads the GDS. For the comparison with the kit's CDL the
six driver cells were extracted with ``bin/otter extract``.

The two extractions of clkinv_1 and nand2_4 under `Diffusion resistance`_
were made with::

    bin/otter extract -dir build/extraction/diffusion/models clkinv_1 nand2_4
    bin/otter extract -diffusion layout -dir build/extraction/diffusion/layout clkinv_1 nand2_4

and the cells were simulated with ``ngspice -b`` (ngspice 45) on
``tests/cases/extract/diffusion_delay.sp``, once with ``FOLDER`` replaced by
each of the two folders.

The device figures came from one ``ngspice -b`` run of
``tests/cases/extract/series_resistance.sp``.

The ``extresist skip`` and tolerance trials and the 1 milliohm trial were
run on clkinv_1 and nand2_4 with the same Magic command sequence in a
scratch copy of the script.

Run time
--------

A run took 5.0 to 6.4 s of wall time per cell on this machine, of which
about 4 s was the reading of the whole library GDS.

Tolerance of ``extresist``
--------------------------

The command sequence of *Cell extraction* (section Running) with tolerance 1,
10 and 1000 gave the same netlists of clkinv_1 and nand2_4, apart from the
order of the capacitors.

Comparison with the kit's CDL
-----------------------------

The six driver cells, compared with the procedures of *Cell extraction*
(section Comparison with the kit's CDL), all matched the CDL in transistor
count, model, W and L, and in port order.

Diffusion resistance
--------------------

Series resistance of the device models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Series resistance of the device models at the widths of clkinv_1 and nand2_4
   :header-rows: 1

   * - device
     - W (um)
     - rsh (ohm/sq)
     - rsh * nrs (ohm)
     - measured rise of R_lin (ohm)
     - change of Idsat
   * - nfet_01v8
     - 0.42
     - 655.6
     - 218.5
     - 428.1
     - -5.9%
   * - nfet_01v8
     - 0.65
     - 580.6
     - 125.1
     - 244.7
     - -5.4%
   * - pfet_01v8_hvt
     - 0.84
     - 1918.8
     - 319.8
     - 632.5
     - -6.7%
   * - pfet_01v8_hvt
     - 1.00
     - 1850.0
     - 259.0
     - 511.9
     - -6.5%

The measured columns compare each device as the netlist instantiates it
(defaults in force) with the same device given ``nrs=0 nrd=0``, at tt and
25 C. R_lin is Vds / Id at Vds = 50 mV and Vgs = 1.8 V, and Idsat is Id at
Vds = Vgs = 1.8 V (magnitudes for the pfet). The rise of R_lin is within
2.2% of the two series resistors, ``2 * rsh * nrs``, so ngspice adds the
external resistors under the kit's cards. The figures come from the run of
``series_resistance.sp``.

What Magic adds
~~~~~~~~~~~~~~~

The table compares the two extractions of clkinv_1. ``-diffusion layout``
holds the diffusion and contact resistance of the kit's technology file, and
``-diffusion models`` leaves it out.

.. list-table:: Resistance from a port to the transistor terminals of clkinv_1 (ohm)
   :header-rows: 1

   * - path
     - ``-diffusion layout``
     - ``-diffusion models``
     - device models, each terminal
   * - ``VPWR`` to the two pfet sources
     - 420.9, 412.3
     - 25.5, 24.3
     - 319.8
   * - ``Y`` to each pfet drain (312.3 shared)
     - 344.0
     - 14.9
     - 319.8
   * - ``Y`` to the nfet drain
     - 236.5
     - 12.9
     - 218.5
   * - ``VGND`` to the nfet source
     - 250.1
     - 26.5
     - 218.5

The diffusion and contact resistance that Magic extracts is of the same size
as the device models' series resistance of each terminal. The resistors
of ``A`` (283.0, 231.9, 231.4, 170.3 and 54.1 ohm) are the same in both
extractions. The total capacitance is unchanged too (3.415 fF for clkinv_1,
10.513 fF for nand2_4).

Options of ``extresist``
~~~~~~~~~~~~~~~~~~~~~~~~

With ``extresist skip`` on ``ndiff pdiff``, on ``ndc pdc`` or on all four,
Magic reported ``Missing terminal connection of device`` on ``VPWR``, ``Y``
and ``VGND``, and those nets came out with no resistance at all, li
included.

With the four diffusion and contact lines of the technology file set to
1 milliohm in place of 0, Magic wrote resistors of 0.00066 ohm.

Effect on delay and slew
~~~~~~~~~~~~~~~~~~~~~~~~

Both extractions of clkinv_1 and nand2_4 were simulated at tt, 1.80 V and
25 C, input A (B tied to ``VPWR``), at three points of the kit's grid. Delay
is taken from the input's 50% to the output's 50% crossing, and slew from
20% to 80% of the output. The input ramp runs from 0 to 100% in slew / 0.6.
Rise and fall name the edge of the output. The figures come from the two
runs of ``diffusion_delay.sp``.

.. list-table:: Grid points
   :header-rows: 1

   * - point
     - input slew (ps)
     - load, clkinv_1 (fF)
     - load, nand2_4 (fF)
   * - P1
     - 23.05
     - 3.624
     - 5.098
   * - P2
     - 122.47
     - 9.758
     - 16.280
   * - P3
     - 650.74
     - 26.272
     - 51.987

.. list-table:: Delay and slew (ps), and the change from models to layout
   :header-rows: 1

   * - cell, point
     - figure
     - models
     - layout
     - change
     - kit table
   * - clkinv_1 P1
     - fall delay / rise delay
     - 47.0 / 41.9
     - 49.3 / 44.5
     - +5.0% / +6.4%
     - 47.7 / 35.6
   * - clkinv_1 P1
     - fall slew / rise slew
     - 38.2 / 35.6
     - 41.0 / 39.3
     - +7.3% / +10.2%
     - 37.2 / 27.6
   * - clkinv_1 P2
     - fall delay / rise delay
     - 115.5 / 114.9
     - 119.6 / 119.4
     - +3.5% / +4.0%
     - 120.5 / 103.7
   * - clkinv_1 P2
     - fall slew / rise slew
     - 84.8 / 78.7
     - 89.9 / 85.5
     - +6.0% / +8.6%
     - 87.8 / 69.9
   * - clkinv_1 P3
     - fall delay / rise delay
     - 379.8 / 415.6
     - 391.4 / 427.5
     - +3.0% / +2.9%
     - 407.9 / 371.6
   * - clkinv_1 P3
     - fall slew / rise slew
     - 286.3 / 260.5
     - 296.4 / 273.6
     - +3.5% / +5.0%
     - 298.2 / 256.0
   * - nand2_4 P1
     - fall delay / rise delay
     - 31.5 / 40.9
     - 35.2 / 44.5
     - +11.9% / +8.7%
     - 30.8 / 39.5
   * - nand2_4 P1
     - fall slew / rise slew
     - 23.8 / 33.0
     - 29.0 / 37.2
     - +22.2% / +12.7%
     - 22.3 / 29.0
   * - nand2_4 P2
     - fall delay / rise delay
     - 80.7 / 107.9
     - 88.0 / 113.2
     - +9.0% / +4.9%
     - 78.2 / 107.3
   * - nand2_4 P2
     - fall slew / rise slew
     - 59.9 / 69.0
     - 67.2 / 75.7
     - +12.2% / +9.6%
     - 59.5 / 66.6
   * - nand2_4 P3
     - fall delay / rise delay
     - 258.8 / 398.7
     - 282.5 / 413.7
     - +9.2% / +3.8%
     - 247.7 / 401.5
   * - nand2_4 P3
     - fall slew / rise slew
     - 225.0 / 245.8
     - 244.5 / 260.2
     - +8.7% / +5.8%
     - 226.3 / 251.1

The doubly counted resistance makes delays 2.9 to 6.4% (clkinv_1) and 3.8
to 11.9% (nand2_4) longer, and slews 3.5 to 10.2% and 5.8 to 22.2% longer.
The change is largest at P1 and smallest at P3. The falling output of
nand2_4, which is pulled down through two stacked nfets, changes by 8.7 to
22.2%.

The last column holds the entries of the kit's tt Liberty at the same grid
points (arc from A), as information only. The choice of *Cell extraction*
rests on the device models and was not made on this comparison. With the
chosen netlist, nand2_4 is within -0.7 to +4.5% of the kit in delay.
clkinv_1 falls within -6.9 to -1.5%, but its rise delay stays 10.8 to 17.6%
above the kit's, so that difference does not come from diffusion resistance
and is still open.
