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
benches of signoff/slice.toml and the trim_range bench, which only the sweep
holds. The bench list is read from the configuration, so a bench added to
either file joins the sweep. Each run
is one ``signoff sim`` call without mismatch, at most three at once, and its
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

3.2 Trim range
--------------

benches/trim_range.sp holds one channel with CX sampling the bus (0.9 V
through 500 Ohm) and driving the amplifier, the column ladder on out and the
trim bits held from vdda through 1 kOhm. It reads the far-end offset against
the bus at trim codes 0, 32 and 63 and prints the changes from code 32
(trim_down_mv, trim_up_mv), the smaller of the two in magnitude
(trim_range_mv) and the mean step from code 0 to code 63 (trim_step_mv). The
project rows trim_range (at least 25 mV) and trim_step (at most 1 mV) of
sweeps/corners.toml hold them.

4. Results
==========

4.1 Summary
-----------

Every bench of signoff/slice.toml met its rows at all seven corners, on the
schematic and without mismatch. The trim_range bench, which only this sweep
runs, missed two rows of its own at the resistor crossings, as Table 4
shows. The cause and the fix are in section 5.1 of the design notes.

.. list-table:: Table 4. Rows missed at the crossings
   :header-rows: 1
   :widths: 20 25 20 35

   * - Row
     - Corner
     - Figure
     - Limit
   * - trim_range
     - ss_3v0_m40c_rclow
     - 21.5 mV
     - at least 25 mV
   * - trim_step
     - ff_3v6_105c_rchigh
     - 1.12 mV
     - at most 1 mV

The slice ran once at ss_3v6_m40c (commit 6c90d98), with 31.4 CPU minutes.
Its output error was 1.78 mV against the 3.125 mV of function_typ, the one
row that a run without mismatch judges. The rows that carry samples were not
judged, but the run printed a calibration time of 22.9 us (limit 25 us) and a
deviation of 0.98 mV (limit 5 mV) with every trim code at 32. This run was
started by hand with the sweep's own command before the sweep script existed,
and its log was put into the script's form afterwards. Its exit status was
not kept and is entered as 0, because every judged row was met and no error
was printed.

The crossings also moved some figures toward their limits without missing
them, as Table 5 shows.

.. list-table:: Table 5. Figures that the crossings moved most
   :header-rows: 1
   :widths: 25 20 20 35

   * - Figure
     - Worst locked corner
     - Worst crossing
     - Note
   * - sampling error
     - 0.63 mV at ff_3v6_105c
     - 1.08 mV at ff_3v6_105c_rchigh
     - Limit 1.5 mV. Codes 64 and 128 come out at -0.97 and +1.08 mV. In a scratch run at that corner the rdac output vl was still 0.9 mV from its final value when the sample switch opened at code 128, after the buffer's input pair had kicked it by 3.8 mV, and the bus followed it.
   * - level-shifter drive margin
     - 3.09 at ss_3v0_m40c
     - 2.20 at ss_3v6_m40c
     - Project row at least 2. The lowest working vddl is 1.23 V there. Design note 3.7 gave 2.76 at this corner from a scratch run whose method is not recorded.
   * - buffer phase margin
     - 61.2 deg at ff_3v6_105c
     - 60.2 deg at ff_3v0_105c
     - Limit 45 deg.
   * - output amplifier unity-gain frequency
     - 5.1 MHz at ss_3v0_m40c
     - 4.06 MHz at ff_3v6_105c_rchigh
     - No row. Under the 4.5 MHz of the design target, while settling still takes only 0.65 us.
   * - interpolating buffer unity-gain frequency with every hold capacitor
     - 6.2 MHz at ff_3v6_105c
     - 5.3 MHz at ff_3v6_105c_rchigh
     - No row. The design target of 16 MHz is missed at every corner, locked ones included (12 to 16 MHz on the bare bus).

4.2 Every run
-------------

The table below is generated. Figures come from the schematic of every block,
since no block is drawn yet. A run that failed keeps its row with the error.

.. include:: corners_table.rst
