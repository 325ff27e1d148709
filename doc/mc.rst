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
     - 26.8 mV
     - trim_high_mv at ss_3v0_m40c_rclow, doc/corners.rst (commit 6e10a18)
   * - Range in sigmas
     - 4.8
     - 26.8 mV over the combined sigma
   * - Smallest trim range over the 20 seeds
     - 25.1 mV
     - trim_high_mv at tt_3v3_27c, sweeps/output_amp_mc.toml
   * - Range in sigmas
     - 4.5
     - 25.1 mV over the combined sigma
   * - Offset sigma before trim in the slice
     - 6.52 mV
     - 32 channels of the slice samples at tt_3v3_27c (section 4.2)
   * - Range in sigmas
     - 4.1
     - 26.8 mV over 6.52 mV

A Gaussian offset falls outside 4.8 sigma in about 1.4 of a million
channels, outside 4.5 sigma in about 5.9 of a million and outside 4.1 sigma
in about 41 of a million. The slice's own offset before trim also holds the
sample and hand-over injection, and its sigma over 32 channels lies within
the spread of so few draws (about 12 %) of the trim sweep's. At
ss_3v0_m40c the same 32 channels give 6.80 mV, so the 27.7 mV of trim
there is 4.1 sigma. Note that the amplifier and comparator sigmas were taken
at tt_3v3_27c only, and that the trim range with mismatch was not swept over
the corners.

4. Results
==========

4.1 Runs
--------

The mismatch runs were made with SEED = 7 at commit 6e10a18, whose circuit
is that of the clean-clone CI run at 8537ef4: the class-AB output
amplifier and the channel drawn at a 60 um pitch, so every run simulates
the extracted channel (capacitance only) and the schematic of every other
block. The three slice corners ran at once, each from its own ``python3
sweeps/sweep.py mc sweeps/mc.toml --benches "slice sampling" --corners C
--seed 7 --samples 8 --jobs 3 --runs build/mc``, the call that ``make mc``
makes for every corner in turn, and the corner sweep of doc/corners.rst
shared the eight cores. Each slice run took about 20 minutes of one core in
that load. Table 3 lists what ran. The record at commit da85963, with the
class-A amplifier and the channel drawn as a strip, is replaced by this
one.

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
     - as above, one call a corner
     - every row met in every sample
   * - sampling
     - tt_3v3_27c, ss_3v0_m40c, ff_3v6_105c
     - 8
     - as above, with the sampling bench alone
     - every row met in every sample
   * - comparator_offset
     - tt_3v3_27c
     - 16
     - ``make mc SEED=7 N=16 JOBS=3 MC_BENCHES=comparator_offset CORNERS=tt_3v3_27c``
     - not run again; the record of section 4.4 stands, because the comparator did not change

4.2 Slice at the three corners
------------------------------

Every row of the slice was met in every sample at every corner, as Table 4
shows, and every trim code lies between 9 and 45, so none reached 0 or 63.
Section 4.5 lists each sample. The same seed gives each channel nearly the
same offset at every corner, so the corners are not independent draws.

.. list-table:: Table 4. Slice with mismatch, 8 samples a corner, extracted channel, commit 6e10a18
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Offset before trim, 32 channels
     - -11.2 to +15.7 mV, sigma 6.52 mV
     - -13.3 to +14.4 mV, sigma 6.80 mV
     - -9.2 to +17.8 mV, sigma 6.48 mV
   * - Final trim codes
     - 11 to 43
     - 12 to 45
     - 9 to 41
   * - Deviation after trim (deviation, at most 5 mV, stretch 3 mV)
     - 0.53 to 1.93 mV
     - 0.39 to 3.04 mV
     - 0.42 to 1.15 mV
   * - Worst far-end output error (function, at most 6.25 mV)
     - 1.48 to 3.70 mV
     - 1.11 to 4.07 mV
     - 1.50 to 3.90 mV
   * - Calibration time (calibration_time, at most 25 us)
     - 18.1 us
     - 18.1 us
     - 18.1 us
   * - Supply current (supply_current_low, at most 0.35 mA)
     - 0.261 to 0.281 mA
     - 0.257 to 0.279 mA
     - 0.264 to 0.282 mA
   * - Without mismatch: output error, deviation, trim codes
     - 0.96 mV, 0.26 mV, 29
     - 0.94 mV, 0.29 mV, 30
     - 1.11 mV, 0.31 mV, 28

One sample stands out. Sample 70005 at ss_3v0_m40c gives 3.04 mV of
deviation, above the 3 mV stretch though within the 5 mV row, and the
worst output error of the record (4.07 mV). Channel 1 of that sample sits
2.3 to 3.0 mV below the others in every line, at codes 0, 255 and 128
alike, so its trim ended about three steps short, although its offset
before trim was only 0.37 mV (code 31). The same sample gives 1.93 mV at
tt_3v3_27c and 1.15 mV at ff_3v6_105c. The record at da85963, with the
class-A amplifier, stayed within 1.28 mV in all 24 samples, so the class-AB
amplifier has made the search or the hand-over more sensitive to
mismatch. The cause was not found in this record.

Every sample of this record was run before the extraction gave its merged
devices their mult (design note 6.9). The channel's merged devices then
carried the mismatch of a single unit: sqrt(2) too much on the input pair
and up to sqrt(32) too much on the trim bits, whose weights a 6-bit search
relies on. The record was not run again in whole after that change.

The slice bench alone ran again on samples 70001 to 70005 at ss_3v0_m40c
(``signoff sim sweeps/mc.toml slice --corner ss_3v0_m40c --samples 5
--seed 7`` at commit a1adce7, with the DAC, buffer, channel and comparator
extracted and merged devices given their mult). The deviation after trim
was 0.37 to 1.16 mV, sample 70005 gave 1.12 mV and 3.30 mV of output error,
and the trim codes lay between 20 and 45. The circuit's devices are not the
ones of the record above, since three more blocks are now extracted, so a
sample number does not draw the same devices in both, and the run shows
that the outlier is absent now, not which change removed it.

4.3 Sampling error
------------------

The sampling error with mismatch stays under the 1.5 mV of
sampling_error_mismatch at the three corners, as Table 5 shows. Each sample
is the worst of the five codes and of both lines. The bus as the sample
switch opens stays within 0.037 mV of its settled value in every sample
(bus_settling, at most 0.2 mV, judged without mismatch). These runs were
made after the slice runs, from the same sweep.py call with the sampling
bench alone, at commit 3cdc45a, whose circuit is that of 8537ef4.

.. list-table:: Table 5. Worst sampling error, 8 samples a corner
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Without mismatch
     - Worst sample
     - Range of the samples
   * - tt_3v3_27c
     - 0.454 mV
     - 0.482 mV (70002)
     - 0.417 to 0.482 mV
   * - ss_3v0_m40c
     - 0.385 mV
     - 0.394 mV (70002)
     - 0.346 to 0.394 mV
   * - ff_3v6_105c
     - 0.586 mV
     - 0.633 mV (70005)
     - 0.569 to 0.633 mV

4.4 Comparator residual offset
------------------------------

The comparator is unchanged by the class-AB amplifier and the redrawn
channel, and the record below, from commit 179bff0, stands. Its bench now
takes the bias block with the abp and abn ports, and a check run of two
samples at tt_3v3_27c at commit 6e10a18 gave residuals of 0.025 and
0.075 mV.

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
