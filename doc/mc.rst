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
and the worst far-end output error of each sample. A slice run takes 30 to 50
CPU minutes at ss_3v0_m40c, so ``make mc`` with the slice at N = 8 costs
about 27 slice runs. That sweep has not been run yet. The target was tested
with the sampling bench alone (``make mc MC_BENCHES=sampling SEED=7 N=8``).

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

3. Results
==========

The runs recorded in the generated table are these:

* sampling bench, N = 8, SEED = 7, at the three locked corners, with a
  nominal run at each;
* comparator_offset bench, N = 16, SEED = 7, at tt_3v3_27c.

Every figure comes from the schematic. The slice Monte Carlo was not run.

.. include:: mc_table.rst
