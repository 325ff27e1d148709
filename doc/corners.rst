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
which closes one transmission gate in each of the nine stage-1 muxes (the
whole DAC, extracted with its select wiring, and 50 fF of estimated wire
from the shifter to the DAC on each output).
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

The sweep was run at commit 54bc49f, on which every bench of the signal
path simulates the extracted rdac, interp_buffer, channel and comparator
(capacitance only, merged devices with their mult) and the schematics of the
level shifters, the bias block and clock_delay, without mismatch. It ran
from ``make corners JOBS=3`` with BENCHES set to sampling, droop, settling,
buffer_loop, output_amp_loop, level_shifter, trim_sweep, amp_current, model
and slice, because the logic and flow benches have no corners and run once
in CI. The model bench's mismatch runs of doc/model.rst shared the eight
cores. The drawn blocks' own rows (rdac_settling, buffer_margin_drawn and
comparator_residual) are judged at the three locked corners by their
configurations and were not run at the crossings.

One row was missed: amp_slew at the crossing ss_3v0_m40c_rclow, where the
rising slew of the output amplifier is 2.72 V/us against at least 3 V/us
(3.10 V/us at ss_3v0_m40c). The low resistors raise the trim unit current,
which comes out of the tail, so less of the tail is left to slew the
Miller capacitor and the wiring of the first stage (design note 10.7). The
row is judged at the locked corners only, where it is met, but the
amplifier falls short of its slew at this crossing. Every other row was met
at all seven corners.

The slice at ss_3v6_m40c gave the figures of Table 4. Only function_typ is
judged in a run without mismatch, and the other figures are printed for
comparison. Every trim code came out at 29.

.. list-table:: Table 4. Slice at ss_3v6_m40c, drawn blocks extracted, commit 54bc49f
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - Value
     - Limit
     - Row
   * - Worst far-end output error
     - 1.24 mV
     - at most 3.125 mV
     - function_typ, met
   * - Calibration time
     - 18.1 us
     - at most 25 us
     - calibration_time, not judged
   * - Deviation after trim
     - 0.26 mV
     - at most 5 mV
     - deviation, not judged
   * - Largest offset before trim
     - 2.17 mV
     - none
     - offset_before_trim, not judged
   * - Supply current
     - 0.275 mA
     - at most 0.35 mA at every locked corner
     - supply_current_low, not judged at a crossing

4.2 Output amplifier and trim
-----------------------------

Table 5 gives the figures of the output amplifier over the seven corners.
The phase margin is the worst of the column ladder, its near end alone and
no ladder, at 0.5 V and 1.3 V. The amplifier, its bias and the drawn channel
did not change since the sweep at commit 6e10a18, and every figure of the
table came out the same.

.. list-table:: Table 5. Output amplifier and trim over the corners, extracted channel, commit 54bc49f
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Idle current (uA)
     - Rising slew (V/us)
     - Phase margin (deg)
     - Far-end settling (us)
     - trim_low_mv / trim_high_mv
     - Largest step (mV)
   * - tt_3v3_27c
     - 24.5
     - 3.44
     - 67.2
     - 0.706
     - 28.58 / 27.70
     - 0.894
   * - ss_3v0_m40c
     - 22.5
     - 3.10
     - 76.1
     - 0.736
     - 28.56 / 27.67
     - 0.894
   * - ff_3v6_105c
     - 26.3
     - 3.69
     - 55.6
     - 0.678
     - 28.54 / 27.66
     - 0.893
   * - ss_3v6_m40c
     - 23.6
     - 3.28
     - 59.2
     - 0.730
     - 29.10 / 28.20
     - 0.911
   * - ff_3v0_105c
     - 25.4
     - 3.56
     - 57.0
     - 0.678
     - 28.14 / 27.27
     - 0.880
   * - ss_3v0_m40c_rclow
     - 22.5
     - 2.72 (missed)
     - 60.5
     - 0.763
     - 27.70 / 26.84
     - 0.866
   * - ff_3v6_105c_rchigh
     - 26.3
     - 3.71
     - 74.2
     - 0.783
     - 29.65 / 28.73
     - 0.928

The input pair keeps at least 2.68 uA a side with the trim at 0 and 63
(ss_3v0_m40c_rclow), and the output sources at least 270 uA and sinks at
least 588 uA at every corner. The idle current of the amplifier is judged
at tt_3v3_27c only, and stays under 27 uA at all seven corners.

4.3 Figures moved by the crossings
----------------------------------

The crossings move some figures toward their limits, as Table 6 shows.

.. list-table:: Table 6. Figures that the crossings moved most, commit 54bc49f
   :header-rows: 1
   :widths: 25 20 20 35

   * - Figure
     - Worst locked corner
     - Worst crossing
     - Note
   * - output amplifier rising slew
     - 3.10 V/us at ss_3v0_m40c
     - 2.72 V/us at ss_3v0_m40c_rclow
     - Project row amp_slew, at least 3 V/us, judged at the locked corners. Missed at the crossing (section 4.1).
   * - sampling error
     - 0.585 mV at ff_3v6_105c
     - 0.521 mV at ss_3v6_m40c and ff_3v6_105c_rchigh
     - Limit 1.5 mV.
   * - bus as the sample switch opens
     - 0.044 mV at ss_3v0_m40c
     - 0.068 mV at ff_3v6_105c_rchigh
     - Project row bus_settling, at most 0.2 mV.
   * - INL, model
     - 0.131 LSB at ff_3v6_105c
     - 0.144 LSB at ff_3v0_105c
     - Limit 1 LSB.
   * - model against transistors at eight codes
     - 0.053 mV at ss_3v0_m40c
     - 0.086 mV at ff_3v6_105c_rchigh
     - Limit 2 mV. On the trim (model_trim_agreement) at most 0.072 mV at any corner.
   * - level-shifter drive margin
     - 3.09 at ss_3v0_m40c
     - 2.20 at ss_3v6_m40c
     - Project row at least 2.
   * - output amplifier phase margin
     - 55.6 deg at ff_3v6_105c
     - 57.0 deg at ff_3v0_105c
     - Limit 45 deg. The worst case is always the ladder's near end alone.
   * - output amplifier unity-gain frequency on the ladder
     - 3.26 MHz at ff_3v6_105c
     - 2.93 MHz at ff_3v6_105c_rchigh
     - No row. Under the 4.5 MHz of the first cut, while settling takes at most 0.78 us.
   * - buffer phase margin
     - 59.6 deg at ff_3v6_105c
     - 58.5 deg at ff_3v0_105c
     - Limit 45 deg.

4.4 Every run
-------------

The model bench ran at the seven corners as well and met its rows at every
one, with the figures of Table 6. Its runs are command benches, whose
folders the table script cannot read, so they are left out of the table
below (their logs were kept apart in build/corners_model).

The table below is generated. Figures come from the extracted rdac,
interp_buffer, channel and comparator and the schematics of the other
blocks, although signoff's result lines say
"on the schematic" for every row. A run that failed keeps its row with the
error.

.. include:: corners_table.rst
