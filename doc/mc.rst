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
record of section 4 runs all of them.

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
     - comparator_offset, 16 seeds at tt_3v3_27c, commit 179bff0 (section 4.4)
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
     - 6.27 mV
     - 32 channels of the slice samples at tt_3v3_27c (section 4.2)
   * - Range in sigmas
     - 4.3
     - 26.7 mV over 6.27 mV

A Gaussian offset falls outside 4.8 sigma in about 1.4 of a million
channels, outside 4.5 sigma in about 5.9 of a million and outside 4.3 sigma
in about 21 of a million. The slice's own offset before trim also holds the
sample and hand-over injection, and its sigma over 32 channels lies within
the spread of so few draws (about 12 %) of the trim sweep's. At
ss_3v0_m40c the same 32 channels give 6.70 mV, so the 27.4 mV of trim
there is 4.1 sigma. Note that the amplifier and comparator sigmas were taken
at tt_3v3_27c only, and that the trim range with mismatch was not swept over
the corners.

4. Results
==========

4.1 Runs
--------

The mismatch runs were made with SEED = 7, as Table 3 lists. Every run of
the slice and sampling benches was made at commit da85963, where
signoff/slice.toml lists the drawn channel, so it simulates the extracted
channel (capacitance only) and the schematic of every other block, with the
89-clock calibration and the string of design note 1.7. The three slice
corners ran at once, each in a clone of its own, and their logs were put in
one build/mc before the table was written. Each slice run took 12 to 15
minutes of one core, with nine runs sharing the eight cores. Every row was
met at every corner. An earlier record (slice at tt_3v3_27c at commit
73adc6b on the schematic, and at ss_3v0_m40c at d226331 with the 4-clock
calibration) also met every row, and is replaced by this one.

.. list-table:: Table 3. Mismatch runs
   :header-rows: 1
   :widths: 16 22 8 34 20

   * - Bench
     - Corners
     - N
     - Command
     - Result
   * - slice
     - tt_3v3_27c, ss_3v0_m40c, ff_3v6_105c
     - 8
     - ``make mc SEED=7 N=8 JOBS=3 MC_BENCHES=slice CORNERS=C``, once for each corner C
     - every row met
   * - sampling
     - tt_3v3_27c, ss_3v0_m40c, ff_3v6_105c
     - 8
     - ``make mc SEED=7 N=8 JOBS=3 MC_BENCHES=sampling``
     - every row met
   * - comparator_offset
     - tt_3v3_27c
     - 16
     - ``make mc SEED=7 N=16 JOBS=3 MC_BENCHES=comparator_offset CORNERS=tt_3v3_27c``
     - every row met (at 179bff0, after the bench was mended)

4.2 Slice at the three corners
------------------------------

Every trim code of the 24 samples lies between 15 and 49, so none reached
0 or 63. Table 4 summarizes the samples, and section 4.5 lists each one. The
same seed gives each channel nearly the same offset at every corner, so the
corners are not independent draws.

.. list-table:: Table 4. Slice Monte Carlo, 8 samples a corner, extracted channel
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Offset before trim, 32 channels
     - -14.4 to +13.1 mV, sigma 6.27 mV
     - -15.4 to +13.4 mV, sigma 6.70 mV
     - -13.7 to +13.1 mV, sigma 5.98 mV
   * - Final trim codes
     - 16 to 47
     - 15 to 49
     - 16 to 46
   * - Deviation after trim (deviation, at most 5 mV, stretch 3 mV)
     - 0.23 to 1.06 mV
     - 0.39 to 0.98 mV
     - 0.52 to 1.28 mV
   * - Worst far-end output error (function, at most 6.25 mV)
     - 1.33 to 2.72 mV
     - 1.47 to 2.59 mV
     - 1.60 to 2.69 mV
   * - Calibration time (calibration_time, at most 25 us)
     - 18.1 us
     - 18.1 us
     - 18.1 us
   * - Supply current (supply_current, at most 0.7 mA at tt)
     - 0.544 to 0.580 mA
     - 0.537 to 0.578 mA
     - 0.556 to 0.588 mA
   * - Without mismatch: output error, deviation, trim codes
     - 1.42 mV, 0.34 mV, 31
     - 1.33 mV, 0.35 mV, 31
     - 1.15 mV, 0.38 mV, 32

The worst output error at each corner comes from sample 70003, whose
channel 0 starts 13.1 to 13.2 mV off before trim.

4.3 Sampling error
------------------

The sampling error with mismatch stays under the 1.5 mV of
sampling_error_mismatch at the three corners, as Table 5 shows. Each sample
is the worst of the five codes and of both lines. The bus as the sample
switch opens stays within 0.043 mV of its settled value in every sample
(bus_settling, at most 0.2 mV, judged without mismatch).

.. list-table:: Table 5. Worst sampling error, 8 samples a corner
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Without mismatch
     - Worst sample
     - Range of the samples
   * - tt_3v3_27c
     - 0.414 mV
     - 0.456 mV (70006)
     - 0.352 to 0.456 mV
   * - ss_3v0_m40c
     - 0.423 mV
     - 0.448 mV (70003)
     - 0.409 to 0.448 mV
   * - ff_3v6_105c
     - 0.381 mV
     - 0.399 mV (70003)
     - 0.370 to 0.399 mV

4.4 Comparator residual offset
------------------------------

The comparator_offset bench failed at commit 73adc6b, because it still
instantiated the bias block without the vrefl and nref ports that the trim
reference of design note 2.9 added, so ngspice stopped on every sample. The
bench was mended at commit 179bff0 and run again with N = 16 and SEED = 7 at
tt_3v3_27c. The residual offset lies between -0.051 and +0.075 mV with a
sigma of 0.040 mV (row comparator_residual_sigma, at most 0.1 mV), resolved
to one ramp step of 25 uV. The earlier run at commit ee2ff7c gave 0.047 mV.

4.5 Every run
-------------

The table below is generated. Every figure of the slice and sampling
benches comes from the extracted channel and the schematic of every other
block, although signoff's result lines say "on the schematic". The offsets
before trim are in mV, and the trim codes are given for channels 0 to 3.

.. include:: mc_table.rst
