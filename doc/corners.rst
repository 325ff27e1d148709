.. ============================================================================
.. corners.rst                  corner sweeps and crossed corners
.. ============================================================================

=========================
lladrv corner sweeps
=========================

1. Corners
==========

The slice is signed off at three corners, which pair slow transistors with a
low supply and cold, and fast transistors with a high supply and hot. The
ranges of the specification also allow the crossings below, which the locked
corners never visit. They live in sweeps/corners.toml, which includes
signoff/slice.toml, so CI does not run them. Every corner sets the analog
supply (vdda), the logic supply (vddl), the temperature and the resistor and
capacitor corner of the PDK, as given in Table 1.

.. list-table:: Table 1. Corners of the sweep
   :header-rows: 1
   :widths: 18 8 8 8 8 10 40

   * - Corner
     - MOS
     - vdda (V)
     - vddl (V)
     - Temp. (C)
     - R and C
     - Case
   * - tt_3v3_27c
     - tt
     - 3.3
     - 1.80
     - 27
     - typical
     - locked
   * - ss_3v0_m40c
     - ss
     - 3.0
     - 1.62
     - -40
     - high
     - locked
   * - ff_3v6_105c
     - ff
     - 3.6
     - 1.98
     - 105
     - low
     - locked
   * - ss_3v6_m40c
     - ss
     - 3.6
     - 1.62
     - -40
     - high
     - Strongest level-shifter pull-up against the weakest pull-down.
   * - ff_3v0_105c
     - ff
     - 3.0
     - 1.62
     - 105
     - low
     - Fast, hot and leaky devices with the least headroom.
   * - ss_3v0_m40c_rclow
     - ss
     - 3.0
     - 1.62
     - -40
     - low
     - Cold, slow devices with the lowest resistors, so the smallest trim step, and the smallest hold capacitors.
   * - ff_3v6_105c_rchigh
     - ff
     - 3.6
     - 1.98
     - 105
     - high
     - Fast devices with the slowest string and bus resistors and the largest capacitors.

2. Running the sweep
====================

``make corners`` runs every bench of sweeps/corners.toml except the slice at
every corner of Table 1, and the slice once at ss_3v6_m40c. These are the
benches of signoff/slice.toml, since the sweep holds none of its own. The
bench list is read from the configuration, so a bench added to either file
joins the sweep. Each run is one ``signoff sim`` call without mismatch, at
most JOBS at once, and its
output goes to build/corners/BENCH.CORNER.log with the commit it ran from and
its date. The table of section 4 is then written again from every log found
there, failures included. The variables of Table 2 narrow a sweep. A name
that the configuration does not hold stops the target before anything runs.

.. list-table:: Table 2. Variables of make corners
   :header-rows: 1
   :widths: 20 30 50

   * - Variable
     - Default
     - Use
   * - BENCHES
     - every bench
     - benches to run, separated by spaces
   * - CORNERS
     - every corner of Table 1
     - corners for every bench but the slice
   * - SLICE_CORNER
     - ss_3v6_m40c
     - the slice's own corner, empty to leave the slice out
   * - JOBS
     - 3
     - runs at once, one ngspice thread each

``make sweep-tests`` runs the tests of the sweep script.

3. Benches
==========

3.1 Level shifter
-----------------

benches/level_shifter.sp drives two level shifters from vddl through a
sky130_fd_sc_hd__buf_1 with 1 ns edges. One drives an msb select of the rdac,
which closes one transmission gate in each of the nine stage-1 muxes (nine
mux8 cells with their line loads and 50 fF of estimated wire on each output).
The other drives a sample control, which is the most unequal load: the 6 um
sample switch on out and its 3.5 um dummy on outb (one sampler cell and 20 fF
of wire on each output). The bench prints, for each copy, the figures of
Table 3.

.. list-table:: Table 3. Level-shifter figures
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - rise_ns, fall_ns
     - input at vddl/2 to out at vdda/2
   * - skew_ns
     - worst difference between the out and outb crossings of vdda/2, on either input edge
   * - drive_margin
     - pull-down over pull-up drain current of the cross-coupled pair as its contested node crosses vdda/2, the lower of the two edges
   * - vddl_min_v
     - lowest logic supply at which every output of both copies still reaches its rail within 35 ns, by bisection to 11 mV

The drive margin is held to at least 2 at every corner by the project row
level_shifter_drive in signoff/slice.toml. The currents are read from the
kit device inside each schematic instance, so a renamed device fails the run
rather than the figure.

3.2 Trim sweep
--------------

benches/trim_sweep.sp holds one channel in unity gain with CX on the bus
(0.9 V through 1 kOhm), the column ladder and the comparator mux load on
out, and each trim bit from vddl through 500 Ohm and its own level shifter.
The trim code starts at 32 and then steps through 0, 1, 2, 3, 4, 7, 8, 15,
16, 31, 32, 33, 47, 48, 62 and 63, one code every 2 us, and the offset (out
minus the amplifier gate) is read 20 ns before each change. The bench prints
the offset at code 32 (offset_mv), its change from code 32 to code 0
(trim_low_mv) and from code 32 to code 63 (trim_high_mv), and the step at
the LSB and at every carry (step_mv). The rows trim_range_low and
trim_range_high (at least 25 mV) and trim_step (largest step, at most 1 mV)
of signoff/slice.toml judge them. The bench integrates with the Gear method
(design note 2.10).

4. Results
==========

4.1 Summary
-----------

Every bench of signoff/slice.toml met every row at all seven corners,
without mismatch. The run was ``make corners JOBS=2`` at commit da85963,
with the seven benches other than the slice started at
2026-12-21T04:28Z and the slice at ss_3v6_m40c at 04:36Z (``make corners
BENCHES=slice``). signoff/slice.toml lists the drawn channel, so every bench
simulates the extracted channel (capacitance only) and the schematic of
every other block. No row was missed and no run failed. The first run of
the sweep, at commit 73adc6b on the schematic channel and the string of
2 kOhm units, also met every row.

The slice at ss_3v6_m40c gave the figures of Table 4. Only function_typ is
judged in a run without mismatch, and the other figures are printed for
comparison. Every trim code came out at 31, as at the locked corners without
mismatch. The run took 14.2 CPU minutes, with nine other runs sharing the
eight cores.

.. list-table:: Table 4. Slice at ss_3v6_m40c, extracted channel, commit da85963
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - Value
     - Limit
     - Row
   * - Worst far-end output error
     - 1.02 mV
     - at most 3.125 mV
     - function_typ, met
   * - Calibration time
     - 18.1 us
     - at most 25 us
     - calibration_time, not judged
   * - Deviation after trim
     - 0.35 mV
     - at most 5 mV
     - deviation, not judged
   * - Largest offset before trim
     - 0.017 mV
     - none
     - offset_before_trim, not judged
   * - Bus in the first slot of the third line
     - 0.016 mV
     - none
     - printed only (design note 1.7)
   * - Supply current
     - 0.601 mA
     - at most 0.7 mA at tt
     - supply_current, judged at tt only

4.2 Trim range and step
-----------------------

The trim meets its range and step at every corner. Table 5 gives the
trim_sweep figures of the run at da85963.

.. list-table:: Table 5. Trim sweep over the corners, extracted channel, commit da85963
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - trim_low_mv
     - trim_high_mv
     - Largest step (mV)
     - Offset at code 32 (mV)
   * - tt_3v3_27c
     - 28.43
     - 27.55
     - 0.889
     - -0.015
   * - ss_3v0_m40c
     - 28.27
     - 27.40
     - 0.884
     - 0.015
   * - ff_3v6_105c
     - 28.44
     - 27.56
     - 0.889
     - -0.051
   * - ss_3v6_m40c
     - 28.78
     - 27.89
     - 0.900
     - 0.016
   * - ff_3v0_105c
     - 28.05
     - 27.18
     - 0.877
     - -0.046
   * - ss_3v0_m40c_rclow
     - 27.60
     - 26.74
     - 0.863
     - 0.024
   * - ff_3v6_105c_rchigh
     - 29.40
     - 28.48
     - 0.919
     - -0.097

The sweep before the trim reference was changed (commit 734f159) ran a trim
bench of its own and missed two rows at the resistor crossings, as Table 6
shows. The unit current was then taken from vrefl over a res_high_po (design
note 2.9), and both corners have met the rows of signoff/slice.toml since
commit 73adc6b. Note that the earlier step was the mean from code 0 to code
63, while trim_step is the largest single step.

.. list-table:: Table 6. Trim rows missed by the earlier sweep
   :header-rows: 1
   :widths: 20 24 18 18 20

   * - Row
     - Corner
     - 734f159
     - da85963
     - Limit
   * - trim range
     - ss_3v0_m40c_rclow
     - 21.5 mV
     - 26.7 mV
     - at least 25 mV
   * - trim step
     - ff_3v6_105c_rchigh
     - 1.12 mV
     - 0.92 mV
     - at most 1 mV

4.3 Figures moved by the crossings
----------------------------------

The crossings move some figures toward their limits without missing them,
as Table 7 shows.

.. list-table:: Table 7. Figures that the crossings moved most, commit da85963
   :header-rows: 1
   :widths: 25 20 20 35

   * - Figure
     - Worst locked corner
     - Worst crossing
     - Note
   * - sampling error
     - 0.42 mV at ss_3v0_m40c
     - 0.59 mV at ff_3v0_105c
     - Limit 1.5 mV. The first run gave 1.11 mV at ff_3v6_105c_rchigh, where the rdac's mid-scale taps were still settling as the sample switch opened. With the string of design note 1.7 that corner gives 0.34 mV.
   * - bus as the sample switch opens
     - 0.027 mV at ss_3v0_m40c
     - 0.056 mV at ff_3v6_105c_rchigh
     - Project row bus_settling, at most 0.2 mV.
   * - level-shifter drive margin
     - 3.09 at ss_3v0_m40c
     - 2.20 at ss_3v6_m40c
     - Project row at least 2.
   * - buffer phase margin
     - 61.8 deg at ff_3v6_105c
     - 60.7 deg at ff_3v0_105c
     - Limit 45 deg.
   * - output amplifier unity-gain frequency
     - 4.45 MHz at ss_3v0_m40c
     - 3.61 MHz at ff_3v6_105c_rchigh
     - No row. Under the 4.5 MHz of the design target, while settling still takes at most 0.70 us.
   * - interpolating buffer unity-gain frequency with every hold capacitor
     - 6.54 MHz at ff_3v6_105c
     - 5.63 MHz at ff_3v6_105c_rchigh
     - No row. On the bare bus the design target of 16 MHz is met only at ss_3v0_m40c (16.6 MHz) and ss_3v6_m40c (20.1 MHz). The other corners give 13.4 to 15.9 MHz there.

In the sampling bench the second line of every code, in which CY moves full
scale beside the held CX, gives the held voltage of the first line within
0.055 mV at every corner on the extracted channel.

4.4 Every run
-------------

The table below is generated. Figures come from the extracted channel and
the schematic of every other block, although signoff's result lines say
"on the schematic" for every row. A run that failed keeps its row with the
error.

.. include:: corners_table.rst
