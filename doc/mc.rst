.. ============================================================================
.. mc.rst                       mismatch sweeps of the slice
.. ============================================================================

=========================
lladrv mismatch sweeps
=========================

1. Sweep
========

``make mc SEED=7 N=8`` runs the slice bench and the sampling bench with N
fixed mismatch samples drawn from SEED, at each locked corner, through
sweeps/mc.toml. That configuration includes signoff/slice.toml and adds two
rows of the project's own that carry samples: the sampling error with
mismatch (the locked sampling row has none) and the sigma of the
comparator's residual offset. Every corner also gets the bench's run without
mismatch, listed as sample "nominal". Each (bench, corner) pair is one
``signoff sim`` call that spreads its samples over JOBS cores. The logs go to
build/mc, and doc/mc_table.rst is written again from every log found there.
SEED and N must be whole numbers of at least 1, and the target stops before
any run on a bad value. The variables are listed in Table 1.

.. list-table:: Table 1. Variables of make mc
   :header-rows: 1
   :widths: 20 30 50

   * - Variable
     - Default
     - Use
   * - SEED
     - none, must be given
     - first mismatch seed
   * - N
     - 8
     - samples at each corner
   * - MC_BENCHES
     - slice sampling
     - benches of sweeps/mc.toml to run
   * - CORNERS
     - the three locked corners
     - corners to run
   * - JOBS
     - 3
     - cores for the samples of one call

For the slice, the table gives each channel's offset before trim (out minus
bus at the end of the settle phase), the four final trim codes, the deviation
and the worst far-end output error of each sample. A slice run takes about 15
minutes of one core at tt_3v3_27c with the bench's options, so ``make mc``
with the slice at N = 8 and every locked corner costs 27 slice runs. The
record of section 4 runs the slice at tt_3v3_27c and ss_3v0_m40c.

2. Comparator residual offset
=============================

benches/comparator_offset.sp holds the comparator alone, with its seven
controls from vddl through 500 Ohm and their own level shifters, the bus and
input 0 each at 0.9 V through 500 Ohm. As in calibration, the preamp
auto-zeroes for 2.4 us with no input selected, and input 0 is selected one
clock later. Input 0 then ramps from 0.5 mV below the bus to 0.5 mV above it
across 40 strobes 400 ns apart, and the residual offset is the input
difference just before the strobe at which the decision first flips. It is
resolved to one ramp step (25 uV). The project row comparator_residual_sigma
holds the sigma over the samples to 0.1 mV, because three sigma of 0.3 mV is
the comparator's share of the absolute output error. Note that the slice
strobes every 800 ns, so this bench strobes twice as often.

3. Trim range in offset sigmas
==============================

The trim must cancel the output amplifier's input offset, together with the
comparator's residual, which the search builds into every channel. Table 2
puts the smallest trim range of the corner sweep against their sigma.

.. list-table:: Table 2. Trim range against the offset it must cancel
   :header-rows: 1
   :widths: 40 15 45

   * - Figure
     - Value
     - Source
   * - Output amplifier offset sigma at code 32
     - 5.54 mV
     - trim_sweep, 20 seeds at tt_3v3_27c, sweeps/output_amp_mc.toml (design note 2.13)
   * - Comparator residual sigma
     - 0.040 mV
     - comparator_offset, 16 seeds at tt_3v3_27c, commit 179bff0 (section 4.5)
   * - Combined sigma
     - 5.54 mV
     - root sum of squares
   * - Smallest trim range without mismatch
     - 26.7 mV
     - trim_high_mv at ss_3v0_m40c_rclow, doc/corners.rst
   * - Range in sigmas
     - 4.8
     - 26.7 mV over the combined sigma
   * - Smallest trim range over the 20 seeds
     - 25.1 mV
     - trim_high_mv at tt_3v3_27c, sweeps/output_amp_mc.toml
   * - Range in sigmas
     - 4.5
     - 25.1 mV over the combined sigma
   * - Offset sigma before trim in the slice
     - 5.92 mV
     - 32 channels of the slice samples at tt_3v3_27c (section 4.2)
   * - Range in sigmas
     - 4.5
     - 26.7 mV over 5.92 mV

A Gaussian offset falls outside 4.8 sigma in about 1.4 of a million
channels, and outside 4.5 sigma in about 5.9 of a million. The slice's own
offset before trim also holds the sample and hand-over injection, and its
sigma over 32 channels agrees with the trim sweep's within the spread of so
few draws. Note that both sigmas were taken at tt_3v3_27c only, and that the
trim range with mismatch was not swept over the corners.

4. Results
==========

4.1 Runs
--------

The mismatch runs were made with SEED = 7, as Table 3 lists. The runs at
commit 73adc6b simulate the schematic of every block. The slice run at
ss_3v0_m40c was made at commit d226331, where signoff/slice.toml lists the
drawn channel, so it simulates the extracted channel and the schematic of
every other block, with the calibration of 4-clock bit cycles. Each slice
run at tt took 12.3 to 15.7 minutes of wall time on one core. The slice
Monte Carlo at ff_3v6_105c was started at d226331 and stopped unfinished to
free the cores, so it gave no figure, and its nine slice runs are still to
be made.

.. list-table:: Table 3. Mismatch runs
   :header-rows: 1
   :widths: 16 22 8 34 20

   * - Bench
     - Corners
     - N
     - Command
     - Result
   * - slice
     - tt_3v3_27c
     - 8
     - ``make mc SEED=7 N=8 JOBS=2 MC_BENCHES=slice CORNERS=tt_3v3_27c``
     - every row met
   * - slice, extracted channel, commit d226331
     - ss_3v0_m40c
     - 8
     - ``make mc SEED=7 N=8 JOBS=9 MC_BENCHES=slice CORNERS="ss_3v0_m40c ff_3v6_105c"``
     - every row met at ss_3v0_m40c; ff_3v6_105c stopped unfinished
   * - sampling
     - tt_3v3_27c, ss_3v0_m40c, ff_3v6_105c
     - 8
     - ``make mc SEED=7 N=8 JOBS=1 MC_BENCHES=sampling``
     - every row met
   * - comparator_offset
     - tt_3v3_27c
     - 16
     - ``make mc SEED=7 N=16 JOBS=3 MC_BENCHES=comparator_offset CORNERS=tt_3v3_27c``
     - every row met (at 179bff0, after the bench was mended)

4.2 Slice at tt_3v3_27c
-----------------------

Every trim code of the eight samples lies between 22 and 45, so none reached
0 or 63. Table 4 summarizes the samples, and section 4.6 lists each one.

.. list-table:: Table 4. Slice Monte Carlo at tt_3v3_27c, 8 samples
   :header-rows: 1
   :widths: 34 30 36

   * - Figure
     - Samples
     - Limit and row
   * - Offset before trim, 32 channels
     - -11.30 to +9.21 mV, mean 0.26 mV, sigma 5.92 mV
     - reported (offset_before_trim)
   * - Final trim codes
     - 22 to 45
     - a code of 0 or 63 is a miss
   * - Deviation after trim
     - 0.63 to 1.40 mV
     - at most 5 mV (deviation), stretch 3 mV
   * - Worst far-end output error
     - 0.66 to 2.77 mV
     - at most 6.25 mV (function)
   * - Calibration time
     - 22.9 us
     - at most 25 us (calibration_time)
   * - Supply current
     - 0.555 to 0.572 mA
     - at most 0.7 mA (supply_current)

The run without mismatch gave an output error of 0.83 mV (function_typ, at
most 3.125 mV), a deviation of 0.62 mV and 0.567 mA, with every trim code at
32. The worst output error, 2.77 mV, and the worst deviation, 1.40 mV, both
come from sample 70002.

4.3 Slice at ss_3v0_m40c
------------------------

Every trim code of the eight samples lies between 15 and 49, so none reached
0 or 63. Table 5 summarizes the samples (extracted channel, commit d226331).

.. list-table:: Table 5. Slice Monte Carlo at ss_3v0_m40c, 8 samples
   :header-rows: 1
   :widths: 34 30 36

   * - Figure
     - Samples
     - Limit and row
   * - Largest offset before trim of a sample
     - 2.54 to 15.4 mV
     - reported (offset_before_trim)
   * - Final trim codes
     - 15 to 49
     - a code of 0 or 63 is a miss
   * - Deviation after trim
     - 1.04 to 1.85 mV
     - at most 5 mV (deviation), stretch 3 mV
   * - Worst far-end output error
     - 1.03 to 2.81 mV
     - at most 6.25 mV (function)
   * - Calibration time
     - 22.9 us
     - at most 25 us (calibration_time)
   * - Supply current
     - 0.537 to 0.578 mA
     - at most 0.7 mA (supply_current)

The run without mismatch gave an output error of 0.98 mV, with every trim
code at 31.

4.4 Sampling error
------------------

The sampling error with mismatch stays under the 1.5 mV of
sampling_error_mismatch at the three corners, as Table 6 shows. Each sample
is the worst of the five codes and of both lines.

.. list-table:: Table 6. Worst sampling error, 8 samples a corner
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Without mismatch
     - Worst sample
     - Range of the samples
   * - tt_3v3_27c
     - 0.501 mV
     - 0.547 mV (70007)
     - 0.467 to 0.547 mV
   * - ss_3v0_m40c
     - 0.565 mV
     - 0.613 mV (70007)
     - 0.506 to 0.613 mV
   * - ff_3v6_105c
     - 0.616 mV
     - 0.650 mV (70008)
     - 0.571 to 0.650 mV

4.5 Comparator residual offset
------------------------------

The comparator_offset bench failed at commit 73adc6b, because it still
instantiated the bias block without the vrefl and nref ports that the trim
reference of design note 2.9 added, so ngspice stopped on every sample. The
bench was mended at commit 179bff0 and run again with N = 16 and SEED = 7 at
tt_3v3_27c. The residual offset lies between -0.051 and +0.075 mV with a
sigma of 0.040 mV (row comparator_residual_sigma, at most 0.1 mV), resolved
to one ramp step of 25 uV. The earlier run at commit ee2ff7c gave 0.047 mV.

4.6 Every run
-------------

The table below is generated. Every figure comes from the schematic, except
the slice at ss_3v0_m40c, which simulates the extracted channel. The
offsets before trim are in mV, and the trim codes are given for channels 0
to 3.

.. include:: mc_table.rst
