.. ============================================================================
.. design_notes.rst             design failures met, with cause and fix
.. ============================================================================

=====================
lladrv design notes
=====================

Each note is a failure met while the first cut of a block was designed, with
its cause and its fix. Figures come from schematic simulations at the corner
named.

1. Interpolating buffer
=======================

1.1 Systematic offset of 7.7 mV
-------------------------------

The sink of the floating class-AB branch was mirrored from a short-channel
device of the output stack at a different drain voltage, so 11.8 uA met
10 uA at the folding node and the buffer carried 7.7 mV of systematic offset.
A long-channel PMOS source and NMOS sink pair with its own reference replaced
it, and the offset is now below 0.4 mV at every corner.

1.2 Quiescent current from 32 to 122 uA over corners
----------------------------------------------------

The translinear loop used L = 0.5 um devices at unequal drain voltages, and
the PMOS stack had 0.1 V of headroom at ss_3v0_m40c. L = 1 um devices, long
current sinks and wells tied to sources in the loop bring the output-stage
current to 59 to 68 uA over the three corners.

1.3 Loop gain off by 25 degrees
-------------------------------

The first loop-gain figure was computed from the closed-loop response, which
assumes that the two inputs' paths match. The mirror pole breaks that. The
buffer_loop bench now injects a test current on each side of a small series
resistor in the feedback path (two runs), which gives the true loop gain and
agreed within 0.1 degree with a loop broken by a large inductor.

1.4 Slow settling and 3 dB of gain margin
-----------------------------------------

A large nulling resistor flattened the loop gain and left a 33 ns
pole-zero doublet, so a full-scale step took 320 to 470 ns to settle. The
nulling resistor is now 5.3 kOhm.

1.5 Slow falling step
---------------------

With the Miller capacitor on the PMOS output gate, the PMOS stayed on while
the NMOS pulled the bus down, and a falling step took 190 to 290 ns. One
Miller capacitor on the NMOS gate fixed it.

1.6 Phase margin of 20 to 30 degrees with all eight hold capacitors
-------------------------------------------------------------------

In the calibration settle phase eight 5 pF capacitors sit behind switches of
about 150 Ohm, which puts a pole-zero pair near the crossover. A 500 Ohm
res_high_po resistor between the loop's sense point and the bus keeps that
load outside the loop. It adds about 2.6 ns to the hold capacitor's time
constant.

1.7 Mid-scale taps too slow for the first slot of a line
--------------------------------------------------------

The string's mid-scale taps were too slow for one slot. Tap 32 sees 16
units each way, 35.7 kOhm at ss_3v0_m40c with the 2.23 kOhm units of
res_high_po_1p41 (L = 7.6 um). A code change onto it charges the nine
stage-1 lines, vl or vh and the interpolating buffer's input gates through
that resistance. The slice's third line converts code 128 after code 0, the
only step of the slice pattern onto these taps. Its later slots keep their
code, and the full-scale steps of the first two lines land on taps next to
vrefl and vrefh, so only that first slot showed the error.

The candidates were separated in scratch benches at ss_3v0_m40c on commit
7f61fbb (extracted channel, every other block schematic), each stepping the
rdac from code 0 to 128 and reading the bus 185 ns later against its settled
value. The first table lists them. The slice's options (klu, xtrtol = 7,
chgtol = 1e-15) and reltol = 1e-4 agreed within 0.02 mV, and neither the
three extra channels, the comparator and the ladders nor the four amplifiers
slewing 0.8 V from the hand-over moved the figure by more than 0.02 mV. vl,
the selected line (line0) and tap 32 rose together to 2.2 mV above their
final value 145 ns after the step and were still 0.72 mV high at 185 ns, and
vh did the same. The overshoot is charge of the buffer's input pairs (W/L =
32/4, wells on their sources). While the bus lags vl, the pairs' common
source stays low, and the charge that vl gave to the input gates returns as
the bus catches up. With the buffer fed from vl and vh through ideal
unity-gain sources (a diagnostic only) the overshoot was gone, but vl still
rose with a time constant of about 26 ns, which is the line load on the tap.
The mux select edges left no kick that lasted to the end of the slot.

.. list-table::
   :header-rows: 1

   * - Scratch bench
     - String unit
     - Bus error
   * - sampling bench circuit, reltol = 1e-4
     - res_high_po_1p41, L = 7.6 um
     - 0.98 mV
   * - the same with the slice's options
     - res_high_po_1p41, L = 7.6 um
     - 0.99 mV
   * - four channels, comparator, ladders, amplifiers slewing
     - res_high_po_1p41, L = 7.6 um
     - 1.00 mV
   * - the same without slewing
     - res_high_po_1p41, L = 7.6 um
     - 0.99 mV
   * - sampling bench circuit, 60 fF lines
     - res_high_po_2p85, L = 7.6 um
     - 0.17 mV
   * - sampling bench circuit, 60 fF lines
     - res_high_po_2p85, L = 5.7 um
     - 0.05 mV
   * - sampling bench circuit, 100 fF lines
     - res_high_po_5p73, L = 7.6 um
     - 0.03 mV

The sampling bench had the same step in its code-128 case, with the bus
0.77 mV high as the switch opened. Its error_mv compares the held gate with
the settled bus, and at 0.74 mV it stayed under the 1.5 mV of
sampling_error, so no row failed.

The string units are now res_high_po_2p85 with L = 5.7 um, 0.875 kOhm each
at ss_3v0_m40c (56 kOhm and 14.3 uA for the string, 14 kOhm at tap 32). A
unit has 1.5 times the area of the old one, so the string's mismatch does
not grow, and its 64 equal units keep the taps linear. The string current
is outside the supply row. The estimated line load grows from 40 to 60 fF
with the height of the string. Units of res_high_po_5p73 settled a little
further, but their 22.5 uA would have dropped 1.1 mV at each end of the
range across the benches' 50 Ohm reference sources, against 0.71 mV now.

The sampling bench now also prints bus_error_mv, the bus as the sample
switch opens against its settled value, and the project's row bus_settling
holds it to the 0.2 mV of bus settling in the sampling budget. With the old
string the new bench gives 0.77, 0.37 and 0.05 mV at ss_3v0_m40c,
tt_3v3_27c and ff_3v6_105c (code 128), so the row fails at two corners.
The slice bench prints first_slot_bus_mv, the bus of that first slot
against the end of slot 4, each read 2 ns before its own sample gate falls.
A first version read both during the gate's fall, where the kick differs
from channel to channel under mismatch, and printed -3.3 mV in CI at
ff_3v6_105c, sample 2, while that sample's deviation was 0.88 mV. Read
before the fall, the same sample gives 0.003 mV (0.002 and 0.003 mV for
sample 1 and the run without mismatch). The second table gives the figures before and after the change
(extracted channel, no mismatch). The "after" figures come from sign-off
benches, the sampling and buffer_loop benches at commit 817c8e1 and the
slice at 92a2eec. Each "before" figure comes from the same deck with the
old string and 40 fF lines put back, except sampling error_mv at
ss_3v0_m40c, which is the sign-off run at 7f61fbb. The error of the first
slot reached every channel-0 output at code 128, so it set both the output
error and the deviation before the change. The ends of the range now lose
0.71 mV each across the 50 Ohm reference sources instead of 0.28 mV, which
sets the output error at codes 0 and 255.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - sampling bus_error_mv, worst code (mV)
     - tt / ss / ff
     - 0.373 / 0.770 / 0.048
     - 0.008 / 0.027 / 0.005
   * - sampling error_mv, worst code (mV)
     - tt / ss / ff
     - 0.399 / 0.778 / 0.382
     - 0.414 / 0.423 / 0.381
   * - buffer_loop phase margin (deg)
     - tt / ss / ff
     - 74.7 / 86.4 / 61.2
     - 75.8 / 87.5 / 61.8
   * - slice first_slot_bus_mv (mV)
     - ss
     - 0.786
     - 0.017
   * - slice output_error_mv (mV)
     - ss
     - 0.974
     - 1.331
   * - slice deviation_mv (mV)
     - ss
     - 1.174
     - 0.345

2. Channel
==========

2.1 Output railed at power-up
-----------------------------

The output first drove the mirror-output device of the first stage, which
made the loop positive, and the output went to a rail. The inputs were
exchanged so that out drives the diode side.

2.2 Model stop on a folded trim device
--------------------------------------

An nfet_g5v0d10v5 of W = 4 um, nf = 4 at L of 4 um or more stops ngspice with
"Vsat not positive", a fault of that model bin. Every trim unit is now a
single finger of W = 2 um.

2.3 Trim steps of 1.3 to 1.66 mV every fourth code
--------------------------------------------------

Trim bits first scaled one device by W or nf, which moved them into other
model bins, so the binary weights did not hold. Each bit is now made of unit
instances of one geometry, and the reference is built from the same unit.

2.4 Trim step that followed the input pair's gm
-----------------------------------------------

A trim current into the mirror load is referred to the input through gm,
which changes by about 1.6 times from -40 to 105 C, so no single unit could
meet both the range at ss_3v0_m40c and a 1 mV step when hot. The trim
current now steers between two res_high_po resistors in the input pair's
source legs, so a step is 2 R Iu. In a scratch run at tt, a correction of
12 codes was 10.2 mV at -40 C and 11.1 mV at 105 C.

2.5 Gate node of 4.4 to 5.4 fF
------------------------------

The fixed capacitance of the amplifier gate node was first 4.4 to 5.4 fF,
against 2.9 fF in the budget. The mux dummies were moved to the capacitor
side, where they still take back the switch charge but no longer load the
gate, and the mux switches were made minimum size. The gate node is now at
most 2.65 fF (scratch .ac at ff_3v6_105c).

2.6 Sample-switch injection of -0.8 mV at ff
--------------------------------------------

A half-size dummy assumes that the channel charge splits evenly. With the
bus's resistance in series, the hold capacitor takes more than half of it,
and a half-size dummy left -0.8 mV at ff_3v6_105c. The dummy is now 3.5 um
against a 6 um switch.

2.7 Slew of 2.88 V/us at ss
---------------------------

With a 65 uA output pull-up the rising slew was 2.88 V/us at ss_3v0_m40c,
under the 3 V/us that the settling budget takes. The pull-up is now 75 uA,
which raises the amplifier's current to 116 uA at tt and 130 uA at ff.

2.8 Mirror ratios 30 % low
--------------------------

After the reference diode was split into units, the tail and pull-up
currents came out about 30 % low. The mirror devices were resized.

2.9 Trim range of +-21 mV with low resistors when cold
------------------------------------------------------

With a unit current mirrored from the external 10 uA, the trim step is
2 R Iu and follows R. At ss transistors, -40 C, 3.0 V and low resistors the
range was -22.2 to +21.5 mV (scratch operating point with ideal trim
drives), against 25 mV, while the step at ss_3v0_m40c with high resistors
was already 0.93 mV. The unit reference now comes from the bias block as
vrefl over a res_high_po of the same type (R3), so the step no longer
follows R or temperature. MA and MC cancel each other's Vsg, and X is fed by
a fixed share plus two copies of the reference, so that the two devices run
at nearly the same current density at every corner. The step is 0.86 to
0.89 mV and the range at least +-26.7 mV at the three locked corners and at
that crossing (trim_sweep). Note that the step scales with vrefl, 1.8 mV
for every volt of it.

2.10 False settling tail in the trim sweep
------------------------------------------

The first trim sweep read steps of 0.71 to 1.05 mV at ss_3v0_m40c, with a
tail of about 1 us after the major carry on the trim switch nodes. The
tail moved with the time step and vanished with Gear integration, so it was
an integration error of the trapezoidal rule on nodes that carry tens of
nanoamperes. The trim_sweep bench uses Gear integration.

2.11 Supply current margin of 11 %
----------------------------------

The slice took 0.625 mA at tt against 0.7 mA, and the trim reference of
note 2.9 adds 12.8 uA. The output amplifier gave up some of its settling
margin. The tail is 23 uA (MT W = 40 um), the cascode level shift 2 uA (MCS
30 units), the pull-up 69 uA (M7 W = 116 um), and M6 is 67 um wide so that
it keeps the current density of M4 and the systematic offset stays below
0.07 mV from 0.5 to 1.3 V. MCD is 1.8 um long so that M1 keeps about
0.23 V of Vsd at ss_3v0_m40c with the smaller level-shift current. The
amplifier takes 102 uA at tt instead of 116 uA (scratch operating point),
which puts the slice at about 0.582 mA. The table gives the channel figures before and
after the change (schematic, sign-off benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - settle_us, worst of up and down
     - tt / ss / ff
     - 0.657 / 0.670 / 0.649
     - 0.657 / 0.670 / 0.649
   * - output_amp_loop phase margin (deg)
     - tt / ss / ff
     - 87.0 / 90.2 / 83.6
     - 85.2 / 88.6 / 81.6
   * - output_amp_loop unity-gain frequency (MHz)
     - tt / ss / ff
     - 5.43 / 5.12 / 5.67
     - 4.97 / 4.73 / 5.11
   * - sampling error_mv, worst code
     - tt / ss / ff
     - 0.509 / 0.554 / 0.627
     - 0.499 / 0.557 / 0.617

2.12 Near-end overshoot on the rising full-scale step
-----------------------------------------------------

On a rising full-scale step the class-A pull-up M7 sets the slew. The input
pair is fully steered, so M4 pulls n2 down until its current falls to what
the Miller capacitor returns (Cc times the output slope), and M6 is cut off
well below its threshold. When out reaches the gate, the pair has to lift n2
back through Cc before M6 conducts, and meanwhile M7 keeps charging the
near end of the ladder. The near end then rises above its final value and
returns with the loop. The overshoot depends on how deep n2 falls, which is
the ratio of the pair current to Cc times the slope. The far end does not
see it beyond the settling figure. The smaller tail makes n2 fall less
deep, and the larger mirror load of note 2.13 adds some capacitance at n2.
The overshoot went from 231, 162 and 210 mV to 224, 147 and 221 mV at tt,
ss_3v0_m40c and ff_3v6_105c (settling bench with the near-end peak read in
a scratch run).

2.13 Offset sigma of 9.2 mV
---------------------------

Twenty mismatch seeds of trim_sweep at tt gave an input offset sigma of
9.24 mV at mid trim (worst -17.8 mV), so the +-27.5 mV trim range covered
only 3.0 sigma. The mirror load M3 and M4 (8 um by 1 um, weak inversion)
was the main term, because the source resistors lower the effective gm of
the input pair and refer the load's current mismatch to the input about
2.4 times more strongly. M3 and M4 are now 16 um by 2 um, at the same
current density, and the sigma is 5.54 mV (worst -11.4 mV), which puts the
range at 5.0 sigma. The same run shows trim steps of 0.42 to 1.17 mV at the
carries, from the mismatch of the weak-inversion trim units, against
0.88 mV without mismatch.

3. Logic edge and comparator
============================

3.1 d_cosim stalled at time zero
--------------------------------

ngspice's Icarus bridge passes each port as one 32-bit VPI word, so the
60-bit ctl port of slice_ctrl hung the simulation at time zero. The RTL file
also holds slice_ctrl_cosim, which splits ctl into ctl_high[29:0] and
ctl_low[29:0] in the same bit order. Icarus takes it as the root, and
synthesis still reads slice_ctrl.

3.2 Delay cell that cannot be simulated cold
--------------------------------------------

sky130_fd_sc_hd__dlygate4sd3_1 stops ngspice at ss_3v0_m40c with a fatal
parameter check in one pfet_01v8_hvt bin (Dsub negative, Pclm not positive).
The clock delay uses clkdlybuf4s50_1 cells.

3.3 Slice bench dominated by the clock delay
--------------------------------------------

A chain of thirteen bare clkdlybuf4s50_1 cells gave 5 ns, but every stage
switched with a sharp edge, and the slice bench needed about 2,000 time
points a microsecond. Over 44 us that was well over an hour at tt. Three
stages, each loaded by a MIM capacitor of about 130 fF, and a clkbuf_1 give
the same rising delay with few sharp edges: 4.5 ns at tt, 9.3 ns at
ss_3v0_m40c and 3.5 ns at ff_3v6_105c (scratch run, 10 fF load). In a short
window of the slice bench the time points fell by about three times.

3.4 Comparator hysteresis
-------------------------

The SR latch loaded the two StrongARM outputs differently according to its
state, which gave the comparator hysteresis. Equal low-threshold inverters
now sit between the StrongARM and a NOR SR latch, with a dummy load on q.

3.5 Comparator offset of 0.4 to 0.6 mV after auto-zero
------------------------------------------------------

Kickback onto the floating offset-storage nodes gave the latch a dynamic
offset of about 8 mV behind one preamp stage of gain 14. A second equal
stage ahead of the 290 fF storage capacitors brings the residual below
0.02 mV in scratch runs at the three corners.

3.6 Comparator bias lost at ss
------------------------------

A PMOS-only enable switch at the ibias pin barely conducted at ss_3v0_m40c,
where the comparator took 23 uA. The enable is now a transmission gate, and
its NMOS carries the current.

3.7 Level-shifter output skew
-----------------------------

With L = 1.5 um pull-ups, out and outb differed by 0.9 ns. L = 1.0 um brings
this to 0.45 ns and keeps a drive margin of 2.76 at ss with 3.6 V out and
1.62 V in.

4. Slice bench
==============

4.1 Run time of the whole slice
-------------------------------

The first slice bench needed about 9,500 circuit equations and 12 ms a Newton
iteration, and 2 us of it took 460 s at tt, so the 44 us run could not finish
in the hour. Besides the loaded clock delay of note 3.3, the bench lets
ngspice take steps of up to 10 ns between edges, and two circuit changes cut
a 4 us window of it from 211 s to 111 s of analysis and the equations to
5,400.

* The parallel units of the output amplifier's trim groups, reference diode
  and bias diode are single instances with mult, which keeps one model bin
  and scales the mismatch draw as the kit's models do. Each amplifier went
  from 116 to 34 transistors.
* Schematic devices carry nrd = nrs = 0. The source and drain squares added
  two internal nodes to every transistor for 10 to 30 Ohm of series
  resistance, which is negligible at these currents.

4.2 Slice measurements that read nothing
----------------------------------------

The first complete slice run lost its offset and trim figures. The bus is a
node inside the slice, so v(bus) did not exist at the bench level, and the
trim decode used ">" inside the control section, which ngspice takes as an
output redirect. The bench now reads v(xdut.bus) and compares with gt.

4.3 Slice run of 31 CPU minutes
-------------------------------

ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE devices, so the
slice bench took 30.9 CPU minutes at ss_3v0_m40c and 32.6 at tt_3v3_27c
without mismatch. With xtrtol = 7 and KLU it took 12.7 minutes, but the
far-end errors at the end of the lines moved by up to 0.17 mV at ss, and by
0.09 mV at tt, most on the outputs driven at code 0. A lower chgtol brought
the moves at ss under 0.1 mV at little cost, which points at the sampling
switches, whose charges of a few femtocoulombs lie far under the default
chgtol of 10 fC and so barely limited the step. The bench now runs with
``.options klu xtrtol=7 chgtol=1e-15``. The table gives the largest move of
any printed figure against the run at trtol = 1, and the CPU time, from
runs on the first-cut circuit without mismatch (signoff sim, one ngspice
thread, eight cores shared with other runs).

.. list-table::
   :header-rows: 1

   * - Options
     - Largest move, tt (mV)
     - Largest move, ss (mV)
     - CPU time, ss (min)
   * - none (trtol = 1)
     - 0
     - 0
     - 30.9
   * - klu xtrtol=7
     - 0.092
     - 0.170
     - 12.7
   * - klu xtrtol=3
     - not run
     - 0.139
     - 15.2
   * - klu xtrtol=2
     - not run
     - 0.067
     - 17.3
   * - klu xtrtol=7 chgtol=1e-15
     - 0.092
     - 0.083
     - 15.8

The calibration time, the trim codes and the offsets before trim did not
move in any of these runs, and the supply current moved by less than
0.1 uA. Looping the per-channel reads of the bench and writing the data
bits from one subcircuit left every printed figure unchanged.

The extracted channel raised the run again, to 16.5 CPU minutes at
ss_3v0_m40c alone on an idle machine (commit 200599a). Seven more settings
were tried on the deck of commit 7f61fbb (extracted channel, no mismatch),
run directly in ngspice with ``rusage all`` added, six to eight runs sharing
the eight cores. A run at trtol = 1 with chgtol = 1e-15 took 32.7 CPU
minutes at tt_3v3_27c and served as the reference there. The table gives
the largest move of any far-end figure and the CPU time. The offsets before
trim, the trim codes (31 in every run) and the supply current moved in none
of them, except with bypass.

.. list-table::
   :header-rows: 1

   * - Options, against the bench's ``klu xtrtol=7 chgtol=1e-15``
     - Largest move against trtol = 1, tt (mV)
     - Largest move against the bench, ss (mV)
     - CPU time, ss (min)
   * - none (the bench)
     - 0.118
     - 0
     - 16.4
   * - chgtol = 5e-16
     - 0.086
     - not run
     - not run (15.8 at tt)
   * - chgtol = 2e-15
     - 0.140
     - 0.023
     - 12.5
   * - chgtol = 3e-15
     - 0.096
     - 0.110
     - 13.4
   * - largest step 50 ns
     - 0.121
     - 0.151
     - 15.9
   * - logic bridge edges of 1 ns
     - not run
     - 0.191
     - 16.2
   * - bypass = 1
     - 0.389
     - 0.131, offset before trim 0.16
     - 9.0
   * - Gear integration
     - 0.105
     - not run
     - not run (26.7 at tt)

Between chgtol = 5e-16 and 3e-15 the far-end figures scatter within about
0.14 mV of the run at trtol = 1, while the output error and the deviation
stay within 0.05 mV of it. The bench's own setting is 0.118 mV off at the
code-128 outputs, so the figures carry about 0.1 mV of integration error at
any of these settings. Bypass skips device evaluation and moved the offsets
and the deviation, so it is not used. The string of design note 1.7, with
about 0.39 times the old resistance, then took the run to 13.3 CPU minutes
at ss_3v0_m40c and 12.5 at tt_3v3_27c with the bench's options unchanged
(signoff sim, commit da85963, eight runs sharing the cores), and to 14.7 at
ss_3v0_m40c with two other runs beside it (commit 156dc69 with the
first-slot read of design note 1.7 changed), so the options stay as they
are. The margin is small, and the CPU time of the same deck varies by about
10 % from run to run (12.5 and 15.1 minutes at tt_3v3_27c). On that
circuit chgtol = 2e-15 took 11.9 minutes and 3e-15 11.3 at ss, and moved
far-end figures by up to 0.11 mV at tt. Two runs of one deck and seed
(ff_3v6_105c, sample 2) that differed only in two saved vectors and in the
measurements after the run gave far-end figures up to 0.125 mV apart and
deviations of 0.88 and 0.78 mV, which bounds what a comparison of single
runs can show.

4.4 Calibration as the largest share of the run
-----------------------------------------------

The calibration took 113 clocks, 22.9 us of the 44 us that the slice bench
simulates. Each trim bit had four clocks: set, two clocks of settling and
the strobe, so the amplifier had 600 ns to settle before the comparator
was clocked. A bit now takes three clocks (one clock of settling after the
set clock, 400 ns before the strobe), and the calibration takes 89 clocks,
18.1 us from reset release, with 6.9 us of margin against 25 us. The slice bench starts the
lines at 19.2 us and ends at 39.2 us. In a slice run at ss_3v0_m40c with two
mismatch seeds on the extracted channel, every final trim code was the same
as with four clocks a bit (22, 20, 33, 49 and 28, 40, 34, 38), and the
deviation and output error moved by at most 0.007 mV.

4.5 CI over its CPU time on a slower machine
--------------------------------------------

The clean-clone run of .ci/run at commit 7f36a8b took 217 CPU minutes and
31.5 minutes of wall time, and the run at 50c1d8a 192 CPU minutes and 27.6
minutes, against 135 CPU minutes at 3380e09. One slice run at ss_3v0_m40c
without mismatch, alone on the idle machine, took 24.4 CPU minutes at
7f36a8b (signoff sim), against 13.3 minutes at da85963 on the machine of
the earlier runs, and printed the same output error (1.331 mV), so the deck
is unchanged and this machine runs it about 1.8 times slower. The seven
slice runs of sign-off then take about 171 CPU minutes alone. The parts
added since 3380e09 take about 19 minutes here: the model bench about 2.1
minutes at each corner and again for its planted fault (12.6 in all), the
flow 6.2, and the logic bench and its fault under a minute.

The slice bench now runs with chgtol = 3e-15 in place of 1e-15. The same
run at ss_3v0_m40c took 20.0 CPU minutes with one other run beside it
(2e-15 took 21.5 beside it), and against the lone run at 1e-15 the twelve
far-end errors moved by at most 0.11 mV (0.026 mV with 2e-15), the output
error from 1.331 to 1.328 mV and the deviation from 0.345 to 0.355 mV.
Against a run at trtol = 1 on the deck of commit 7f61fbb, before the string
of design note 1.7, this setting had moved the far-end figures by 0.096 mV
and the bench's earlier one by 0.118 mV at tt_3v3_27c (design note 4.3), so
the integration error stays about 0.1 mV. The clean-clone run of
.ci/run at commit a437f47, with this setting, took 165.6 CPU minutes (164.3
user and 1.2 system) and 23 minutes 57 seconds of wall time, within the 180
minutes allowed, and met every row at every corner. A shorter calibration
would shorten every run further, but one clock of settling a trim bit
leaves the ladder's slow mode in the decision (design note 7.3 gives 87 ns
for it), so that change needs its own runs.

4.6 Kit buffers at the logic edge
---------------------------------

The control path of the slice bench held 60 sky130_fd_sc_hd__buf_1 between
the logic bridges and the level shifters, 240 thin-oxide transistors
evaluated at every time point for no figure of the slice. Each control now
reaches its level shifter from the bridge's 0.2 ns edge through 2.7 kOhm,
the output resistance of a buf_1 holding its output low against 100 uA at
ss, -40 C and 1.62 V (a kit-model run of the buffer alone, 10 to 90 % rise
0.22 ns and fall 0.06 ns into 5 fF). One slice run at ss_3v0_m40c without
mismatch (signoff sim, commit eea9bf1) took 781 CPU seconds with the
buffers and 651 seconds without them, both with other runs sharing the
eight cores. The output error moved from 1.328 to 1.326 mV,
the deviation from 0.3554 to 0.3555 mV, the largest offset before trim
from 0.0157 to 0.0158 mV and the supply current by 3 nA. The trim codes
and the calibration time did not move.

5. Crossed corners
==================

5.1 Trim range and step over the resistor corners
-------------------------------------------------

A trim step is 2 R Iu, with R a res_high_po and Iu taken from the external
10 uA, so the range and the step both scale with R. A first trim bench of
the corner sweep (run at commit 734f159, since replaced by trim_sweep) gave
a range of 21.5 mV at
ss_3v0_m40c_rclow, under the 25 mV that the plan asks, and a mean step of
1.12 mV at ff_3v6_105c_rchigh, over the 1 mV that it allows. The other five
corners meet both, with ranges of 25.2 to 29.5 mV. Across the seven corners
the step moves by 1.61 times, while a 6-bit trim, whose smaller side is 31
steps, holds both bounds only if it moves by less than 1.24 times. No size of
Iu can therefore meet both. The unit current now follows 1/R (note 2.9), so
2 R Iu stays fixed, and the trim_sweep bench holds the range and the step at
every corner.

6. Drawn channel
================

This section and its notes record the first drawn channel, a strip that
section 10 replaces with a channel at a 60 um pitch.

The channel was drawn by layout/channel.tcl, a Magic batch script that
placed the kit's generator cells in one row, each with its own guard ring,
and drops every terminal on metal3 to its own metal4 track in a channel
below the row. CX and CY are four 25 um MIM units each in the row
X Y Y X X Y Y X, with a vss dummy unit at each end. The input pair is drawn
as BAAB islands with the mux switches beside the inner islands, and the
cascodes as ABBA islands. The long L = 8 um current sinks of the trim and
the bias stand on two shelves at the end of the row, the upper one within
the height of M7, and the drops of the upper shelf pass over the lower one
on metal3. The strip is 1218 um by 78.6 um (95,730 um2). The figures of
notes 6.1 to 6.3 come from the channel's own sampling bench
(benches/channel_sampling.sp) on the extracted layout.

The slice configuration lists the drawn channel in place of its sampler and
output amplifier, so the sampling, droop, settling, loop, trim sweep and
slice benches simulate the merged extraction, and the other blocks stay
schematic. The slice bench itself has not run on it yet. The table gives
the worst figure of each bench at the three locked corners (`signoff sim`,
no mismatch) on the layout of commit 5bbb1f9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Sampling error, channel bench (mV)
     - 0.43
     - 0.41
     - 0.58
   * - Sampling error, slice sampling bench (mV)
     - 0.40
     - 0.78
     - 0.38
   * - Hold droop over 10 us (mV)
     - 0.017
     - 0.016
     - 0.110
   * - Far-end settling (us)
     - 0.67
     - 0.70
     - 0.66
   * - Output amplifier phase margin (deg)
     - 84.9
     - 88.6
     - 81.1
   * - Trim range down and up from code 32 (mV)
     - 28.4, 27.5
     - 28.3, 27.4
     - 28.4, 27.6
   * - Largest trim step (mV)
     - 0.89
     - 0.88
     - 0.89

The extracted gate node has 4.87 fF to out. Its other capacitance is
9.22 fF, of which 3.87 fF to s1 and 2.45 fF to d1 follow the gate, and the
fixed part is 1.75 fF to vss, 0.58 fF to cy, 0.40 fF to cx and 0.17 fF to
the mux controls. CX and CY couple by 0.33 fF.

6.1 CX and CY coupled through their straps
------------------------------------------

The first placement ran the cx and cy tracks side by side along the whole
capacitor row. Extraction gave 27 fF between them, and in the second line of
the channel's sampling bench, where CY swings 0.8 V while CX drives, the held
gate moved by 4.6 mV at ff_3v6_105c. A vss track now runs on each side of
cx and of cy. The coupling is 0.33 fF and the gate moves by at most 0.18 mV.
The planted layout fault (tests/faults/channel_strap_shield.patch) leaves
out the track between them.

6.2 Gate wire along the whole switch group
------------------------------------------

With the pair drawn ABBA to the right of all eight switches, the gate track
spanned 58.5 um and the extracted gate node had 11.8 fF to out and 2.5 fF to
vss. The pair is now BAAB with the mux switches next to the inner islands,
so the gate track spans about 23 um (4.9 fF to out, 1.8 fF to vss).

6.3 Hand-over kick from the mux control
---------------------------------------

Once the sampling bench also tested CY, the two capacitors differed by up to
0.6 mV at ff_3v6_105c (+0.43 mV with CX, -0.72 mV with CY). The drop of mx
ran under the gate track and beside the gate drop for 4 um, so the gate had
0.57 fF to mx against 0.13 fF to my, and the rising mx kicked the gate at
every hand-over to CX. The gate pins are now routed first, and no drop of
another net may cross the gate track except those of out, s1 and d1. The
gate has 0.09 fF to mx and 0.08 fF to my, and the largest error of the
sampling bench is 0.52 mV at ss_3v0_m40c.

6.4 Estimated wire loads in the LVS netlist
-------------------------------------------

spice/channel.spice carries two ideal capacitors that estimate the gate
wire for the schematic benches, and LVS refuses ideal elements. The netlist
that LVS compares (build/netlist/channel.spice) is built without them. The
slice-level benches still include spice/channel.spice, but sign-off drops a
deck's own copy of a listed cell, so they simulate the extracted channel
without the estimates.

6.5 Inner nets that the slice benches could not probe
-----------------------------------------------------

Magic names an unlabelled net after a piece of it (a_103593_298#), so the
droop bench's probe of xsampler.cx found no node in the extracted channel
and ngspice stopped before the transient. The script labels every inner net
on its track with the flattened schematic name (xsampler_cx, xamp_s1, gate).

6.6 Amplifier drawn to an earlier schematic
-------------------------------------------

The first cut was drawn before the amplifier changes of notes 2.9 to 2.13,
so it still held the one-unit reference mirror MR and the old sizes of MT,
M7, MCS, MCD, M6, M3 and M4. LVS of that cut against the current schematic
fails, because the new nref port has no label in the top cell.
MR is removed, nref is a port of the channel labelled on metal4 in the top
cell, and the devices are drawn as listed below. LVS matches 47 devices and
26 ports.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
   * - MT
     - W 40, L 2
     - 4 fingers of 10 um
   * - M7
     - W 116, L 2
     - 4 fingers of 29 um
   * - M6
     - W 67, L 1
     - 4 fingers of 16.75 um
   * - M3, M4
     - W 16, L 2
     - 2 fingers of 8 um each
   * - MCD
     - W 1.5, L 1.8
     - 1 finger
   * - MCS
     - W 60, L 8, nf 30
     - 2 islands of 15 fingers of 2 um

6.7 Planted sampler fault that no bench could see
-------------------------------------------------

The first planted circuit fault drove the CX dummy switch from sx in
xschem/sampler.sch. Once signoff/slice.toml listed the drawn channel, every
bench simulated the sampler from the layout's extraction, so that patch
reached no simulation. The same slip cannot be drawn in the layout script
alone, because sxb would then have no device and the script stops. The
planted circuit fault now labels the top of the interpolating buffer's test
resistor RFB out instead of drv, so the buffer senses the bus behind its
500 Ohm isolation resistor, as in design note 1.6. buffer_loop then reads
33.2 deg at ff_3v6_105c and 42.5 deg at tt_3v3_27c against 45 deg (schematic,
signoff sim on the patched copy). The drawn sampler keeps its own planted
fault, the missing shield between the cx and cy straps.

6.8 Figures that moved from one build to the next
-------------------------------------------------

Magic's ext2spice wrote the channel's 347 coupling capacitors in a different
order, and under different names, on every run, while the devices and the
capacitor values stayed the same. With address-space randomisation turned
off (setarch -R) Magic wrote the same order twice, so the order follows the
addresses of its own data. ngspice's solution depends on the order of
the elements within its tolerances, so every fresh build moved the figures
slightly, while a rerun in one build repeated them exactly. The model bench
at ff_3v6_105c on two clean clones of commit eea9bf1 (extracted channel)
printed inl_lsb 0.2624 and 0.2728, agreement_mv 0.0318 and 0.0329, and
trim_agreement_mv 0.0280 and 0.0276. Its static block run (taps and
offsets) was the same in both, and its dynamic run moved the pedestals,
share ratios and hand-over terms by up to 21 uV. The second clone, given the
first clone's extracted netlist, printed the first clone's figures exactly.

The slice deck was checked on a 3 us window at ff_3v6_105c (reset release
and the start of calibration, with slice_ctrl in Icarus through d_cosim,
no mismatch). A rerun and a run with two more saved vectors gave the same
waveforms to the last printed digit and the same 8,273 iterations, while the
same deck with Magic's order of one earlier build took 8,275 iterations and
other time points. Neither the co-simulation nor the saved vectors adds any
spread, so the element order was the only source found. The two slice runs
of note 4.3 that differed by 0.125 mV were not repeated on one extraction.

The extraction rule now puts the elements of every .subckt in a fixed order
(layout/sort_netlist.py): sorted by their text after the name, devices
ahead of capacitors, with Magic's names numbered again in that order. Three
fresh ``make layout`` runs give byte-identical netlists, and the model bench
on two clean clones of commit 12cb2c5 printed the same figures and wrote the
same waveforms (inl_lsb 0.2685, agreement_mv 0.0311 and trim_agreement_mv
0.0258 at ff_3v6_105c). Two clean clones of commit 6fa2330 ran the slice
bench at ff_3v6_105c without mismatch (signoff sim, extracted channel) and
wrote identical logs: output_error_mv 1.851, deviation_mv 0.881,
first_slot_bus_mv 0.003 and trim codes 31, 32, 32 and 32, in 14.5 and 14.8
CPU minutes with the two runs side by side. The spread between element
orders, about 0.01 LSB of INL and 20 uV of pedestal, remains part of the
numerical error of these figures. A fixed order makes a figure repeatable,
not more accurate.

6.9 Merged devices with the mismatch of one unit
-------------------------------------------------

The extraction merges equal parallel units into one instance with M, so
the channel's input devices came out as w=15 M=2 and its trim sinks as
w=2 l=8 M=32. The kit's models scale a device's mismatch by
1/sqrt(l w mult) and read mult, not the instance's M, while the schematic
gives both. Every merged device of an extraction therefore drew the
mismatch of a single unit: sqrt(2) too much on the input pair and sqrt(32)
too much on the largest trim bit. A scratch deck at tt with 30 copies gave
0.70 mV of offset sigma for a W=32 device and 1.01 mV for W=16 M=2. In the
model bench's mismatch sample 70001 at tt_3v3_27c (commit 234bd23), the
transistors' output at trims 0 and 63 departed from the model's straight
trim by 5.85 mV, and the calibration found trim 23.

The extraction rule now gives each merged instance mult equal to its M,
and stops if one is left without. Runs without mismatch are unchanged,
since mult enters only the mismatch terms. The same sample then gave
1.21 mV at trims 0 and 63 and trim 26 (commit 3402e0b). Every mismatch
figure of an extracted block recorded before this change, in doc/mc.rst
among others, carries the excess.


7. Model
========

7.1 DC sweep that needed gmin stepping at every point
-----------------------------------------------------

The first parameter run was a five-point .dc sweep of four buffers, one for
each interpolation step, and three channels at trims 24, 32 and 40. Every
point began with gmin stepping, so the sweep took 9,109 iterations and
21.6 s at tt_3v3_27c, and 140 s in steps of 25 mV. The run is now a stepped
transient with one buffer that takes the four steps in turn and one channel
whose trim moves at 0.9 V. It reads the same levels to within 1.2 uV in
4.0 s (5,836 iterations).

7.2 One pedestal table for CX and CY
------------------------------------

The first dynamic run sampled 0.5 and 0.7 V on CY and 0.9 to 1.3 V on CX,
and the model took one pedestal table for both capacitors. The drawn CY
leaves about 0.45 mV less than CX (-0.51 against -0.08 mV at 0.5 V), so
the table stepped by 0.62 mV between 0.7 and 0.9 V, and the model missed
the comparison run by up to 0.43 mV at the codes below mid-scale, which CX
samples. Each capacitor now has its own pedestal table, share ratio and
hand-over pedestal, and the dynamic run has ten phases, so that each
capacitor samples every level and meets the gate from above and from below.
The worst far-end difference fell to 0.03 mV at tt_3v3_27c.

7.3 Amplifier time constant read from the ladder's tail
-------------------------------------------------------

The amplifier's time constant was first read from the last exits of 10 mV
and 1 mV of the near end. That tail follows the ladder's slowest mode, which
the model's ladder adds again, so amp_tau_s came to 87 ns and the model's
far end ran 37 mV from the transistors 0.5 us after a hand-over and 0.37 mV
after 1 us. The time constant is now read from 10 to 1 % of the step
(30 ns at tt_3v3_27c), and the differences are 17.7 mV and 0.20 mV. The
settled figures moved by less than 2 uV.

7.4 Model run time in the parameter reader
------------------------------------------

The first model read its parameter file once for every parameter, about
240 times, which took 1.7 s of every run before time zero, and evaluated the
amplifier's and buffer's targets at every solver step. The file is now read
once into the package, and the offset terms are evaluated again only when
their inputs move. The bench's two model runs fell from 26 s to 12 s of CPU
time at tt_3v3_27c, and the outputs of the 256 lines stayed within 1 nV.

8. Logic flow
=============

The notes below come from runs of flow/flow.sh (doc/flow.rst), which times
the routed slice_ctrl at ss_100C_1v60 and ff_n40C_1v95 with 5 % derates.

8.1 Pulse budget missed by 0.9 ns at the slow corner
----------------------------------------------------

The first constraints held every ctl bit within 2 ns of its clock pin, which
is less than the least clk_late offset. At ss_100C_1v60 the sample pulses
and mux controls took 2.70 ns from the clk pin (1.02 ns of clock tree,
1.21 ns from clock to output of dfstp_1, then the AND gate and the port
buffer), and the routed block ended at -0.90 ns of setup slack. One bound
for every corner compares slow logic with the offset of the fast corner,
where the same bits settle in about 1 ns. The constraints now hold a window
instead: a pulse that falls on clk settles within 3.0 ns of the clk pin, and
no bit that moves on clk_late changes within 0.5 ns of the clk_late pin.
The least offset of 2.5 ns then keeps the two apart at any pair of corners,
and the routed block closes at 0.15 ns of setup and 0.17 ns of hold slack.

8.2 Flow over its CPU time
--------------------------

The first complete run took 538 s of CPU time. Pin access ran twice (in
global and in detailed routing) at 112 and 117 s, and detailed routing
needed four passes for 183 s more. A profile of pin access showed glibc's
malloc and free in about half of the samples. The script now preloads
jemalloc, which alone cut pin access from 109 to 59 s on one thread. A
placement density of 0.45 and free sites beside every cell (two in global
and one in detailed placement) brought pin access to 29 and 36 s and the
four routing passes to 100 s. The whole flow now takes 5.4 to 6.2 CPU
minutes, depending on the load of the machine.

8.3 Least clk_late offset below the planned 3 ns
------------------------------------------------

The plan gives clock_delay 3 to 10 ns over corners. Timed from Liberty with
the MIM loads lumped on its taps (flow/clock_delay.tcl), the chain gives
2.84 ns at ff_n40C_1v95 with 130 fF a tap, and 2.65 ns with the MIM at 0.89
of nominal. The flow therefore times clk_late 2.5 ns after clk. The chain
itself was not changed, and its transistor-level delay has not been
simulated.

9. Class-AB output amplifier
============================

The second stage of the output amplifier is class AB. The first stage's
output (gn) drives the NMOS output device M6 directly. MF feeds the PMOS
output gate (gp) from vdda, and the floating pair MAP and MAN joins gp to
gn. MS, matched to MF through MFN and MND, takes the floating current back
out of gn. The gates of MAP and MAN (abp and abn) come from two replica
stacks on the bias block, each the series of one output unit and one
floating device, which the four channels share. The loop through the
replica sets the idle current of M7 and M6 to about seven replica currents.

The table gives the figures of the amplifier at commit 286d97b, all from
the schematic channel with its estimated gate-wire capacitors (sign-off
benches run one corner at a time with the channel's layout entry left out).
The shares come from a scratch operating point at tt_3v3_27c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Amplifier idle current with its diode (uA), worst of 0.5 and 1.3 V
     - amp_current
     - 24.47
     - 22.53
     - 26.34
   * - Output current, source / sink (uA)
     - amp_current
     - 329 / 706
     - 306 / 588
     - 359 / 809
   * - Input pair current at trims 0 and 63, least of the two (uA)
     - amp_current
     - 3.42
     - 3.38
     - 3.42
   * - Slew, up / down (V/us)
     - amp_current
     - 4.37 / 5.10
     - 3.83 / 4.74
     - 4.86 / 5.40
   * - Near-end overshoot, full-scale rising step (mV)
     - amp_current
     - 3.2
     - 2.3
     - 4.4
   * - Phase margin, ladder / near end 5 pF / no ladder (deg)
     - output_amp_loop
     - 86.7 / 73.6 / 113.8
     - 93.7 / 82.7 / 122.4
     - 79.8 / 63.7 / 105.3
   * - Unity-gain frequency on the ladder, lower end (MHz)
     - output_amp_loop
     - 3.54
     - 3.73
     - 3.30
   * - Far-end settling, worst of up and down (us)
     - settling
     - 0.676
     - 0.704
     - 0.649
   * - Trim range to 0 / to 63, largest step (mV)
     - trim_sweep
     - 28.60 / 27.71 / 0.894
     - 28.54 / 27.65 / 0.893
     - 28.55 / 27.67 / 0.893
   * - Sampling error, worst code (mV)
     - sampling
     - 0.421
     - 0.300
     - 0.607

At tt_3v3_27c the 24.47 uA divide into 1.94 uA in the bias diode MB0,
11.91 uA in the tail MT (of which the level shift MCD takes 0.56 uA and the
trim units 4.55 uA), 2.94 uA in MF and MFN, and 7.68 uA of idle current in
M7. Droop at ff_3v6_105c is 0.075 mV. The model bench at tt_3v3_27c gives
0.048 mV of agreement and 0.033 mV on the trim, with the schematic
channel. The slice bench at tt_3v3_27c without mismatch, with the schematic
channel at commit 3528707 (bias mirrors still 10 um long), gives 0.707 mV
of output error, 0.244 mV of deviation, 18.1 us of calibration and
0.260 mA of supply current. The margins on the ladder's near end are the
lowest, and the
unity-gain frequency on the ladder is below the 4.5 MHz of the first cut,
which costs nothing in settling because the ladder's own time constant
dominates.

9.1 Headroom of the class-AB stack
----------------------------------

The stack from vdda to vss is the source-gate voltage of M7, the floating
pair and the gate-source voltage of M6. MF and MS each sit across one of the
two gate voltages, and the floating pair must stay saturated in the
remainder. The largest saturation voltage of the control branch is that of
MF, which is taken as the control branch's share. The table gives the
figures of a scratch operating point with the output at 0.5 V (commit
286d97b, schematic). The crossing is ss transistors, -40 C, 3.6 V, vddl
1.62 V and low resistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_3v0_m40c
     - Crossing
   * - M7 idle current (uA)
     - 6.28
     - 6.95
   * - M7 source-gate voltage (V)
     - 1.210
     - 1.213
   * - M6 gate-source voltage (V)
     - 0.924
     - 0.928
   * - Saturation voltage of MF / MAP / MAN (V)
     - 0.198 / 0.090 / 0.059
     - 0.199 / 0.089 / 0.058
   * - Sum against 3.0 V (V)
     - 2.332
     - 2.340
   * - Spare in 3.0 V (V)
     - 0.668
     - 0.660
   * - Drain-source voltage of MAP and MAN (V)
     - 0.866
     - 1.458

The output devices run close to weak inversion at their idle current, so
both gate voltages are lower than the 1.25 V and 1.1 V that a square-law
estimate gives when cold. The replica's sink MRS keeps 0.56 V of drain
voltage at ss_3v0_m40c against its 0.27 V of saturation voltage.

9.2 Replica stack with 0.25 V left for its sink
-----------------------------------------------

With the wells of MAP and of its replica MRPA on vdda, body effect added
about 0.3 V to the PMOS stack, and abp sat at 0.25 V at ss_3v0_m40c. The
replica sink MRS left saturation and carried 0.86 uA instead of the
0.95 uA that it carries with room. MAP now has its well on gp and MRPA its
well on rp, each in a well of its own, and abp is at 0.56 V.

9.3 Phase margin of 49 degrees with the near end alone
------------------------------------------------------

The 2 um nulling resistor of the class-A design was sized for about 2 mS of
output transconductance. With about 0.45 mS at 8 uA of idle current, the
output pole with 5 pF on out fell near the crossover, and the loop had 49
degrees at tt_3v3_27c with the ladder's near end alone. A longer nulling
resistor puts the zero near that pole.

9.4 Second crossing with no ladder
----------------------------------

With RZ 24 um long, the loop gain with no ladder fell through 0 dB at
18 MHz, came back to +1 dB near 67 MHz at ss_3v0_m40c (cold, high
resistors), and crossed again with 55 degrees. Above the zero the loop gain
levels off at about the input pair's transconductance times RZ, which is
near 1 there. The bench read the first crossing only and printed 134
degrees. output_amp_loop now reads the last crossing. RZ is 16 um long and
Cc 24 um square (23 um since note 10.7), and the floating current is
doubled (MF and MS two units, MAP and MAN 4 um wide), which pushes the pole
at gp out. The worst margin is
now 63.7 degrees (ff_3v6_105c, near end alone). With no ladder at
ss_3v0_m40c the loop gain now peaks at -3.2 dB near 67 MHz, and the gain
margin is 9.9 dB (scratch copy of the loop bench that reads the gain
beyond the crossing, commit 286d97b).

9.5 Slew of 2.7 V/us at ss
--------------------------

A Miller capacitor 26 um square gave 2.74 V/us on the rising step at
ss_3v0_m40c, because the input pair has only about 5.7 uA to steer once the
trim units and the level shift have left the tail. Cc was reduced, and the
level-shift sink MCS was halved to 8 units, which gives the pair another
0.25 uA a side. M1 keeps 0.13 V of drain-source voltage at ss_3v0_m40c
against 0.07 V of saturation voltage. The rising slew was then 3.49 V/us
at ss_3v0_m40c, and 3.83 V/us after the change of note 9.7.

9.6 Model bench that could not read the schematic channel
---------------------------------------------------------

model_slice.sp saves the hold-capacitor nets under the names of the drawn
channel only, so the model bench stopped with no vector xch.xsampler.cx on
the schematic channel. benches/model.py now saves the nets that it writes
out in its own control block, under the names that it finds in the netlist.

9.7 Slew of 2.8 V/us with low resistors when cold
-------------------------------------------------

The trim reference follows 1/R, so with low resistors the 64 units take
more of the tail. At ss transistors, -40 C, 3.6 V and low resistors the
pair kept 2.5 uA a side and the rising slew was 2.80 V/us (amp_current on
a scratch corner). The per-amplifier mirrors of the bias block were
shortened from 10 to 9.5 um, which raises the current of MB0 from 1.84 to
1.94 uA and the tail from 11.31 to 11.91 uA at tt_3v3_27c. The same corner
now gives 3.16 V/us and 2.79 uA a side, and the trim range there is
28.2 mV down and 27.3 mV up with a largest step of 0.88 mV.


10. Channel at a 60 um pitch
============================

layout/channel.tcl now draws the channel in two dimensions, 60 um wide and
332.9 um tall (19,974 um2), so that channels abut side by side. The bus,
the mux controls, abp, abn and the supplies run across the whole pitch
and join by abutment, and every other port stays inside the channel.

CX and CY form two columns of six MIM units of 23 um by 27.2 um (1.27 pF
each). Four units of each capacitor sit in rows X Y, Y X, Y X, X Y, so each
column holds two of each and both centroids lie at the centre of the
array, and a vss dummy unit closes each end of both columns. Each strap
runs on metal4 beside the column side that faces its units' top plates.
The other side of every unit shows the generator's bottom-plate contact,
a vss metal4 strip that screens the other capacitor's strap, so X units
are drawn as generated and Y units mirrored. The two columns are mirror
images with X and Y exchanged: cx runs at the left edge and right of the
centre, cy left of the centre and at the right edge, and the two straps
have the same length and the same neighbours. vss lines on metal4 run
between the rows, a vss track runs down the centre between the two inner
straps, and vss guards run along both outer edges inside the pitch. One
metal3 sheet joins all bottom plates. Below the array cx and cy join on
one metal4 track each, and the sample, dummy and mux switches of CY are
the mirror image of those of CX about the centre line.

The kit's MIM rules decide what may stand under the array. Its bottom
plate is metal3, via2 must stay 0.1 um from the capacitor (capm.8 in
Magic's rules) and unrelated metal3 1.34 um (capm.11), so only the front
end, metal1 and metal2 may run beneath it. The trim's unit current sinks,
the reference diode MNR0 and the cascode bias sink MCS, long L = 8 um
devices with three nets each, stand under the array, turned so that their
fingers stack upwards. MCS and MNR0 stand at the bottom of the array and
the trim sinks at its top, next to their switches (note 10.7). Their
gates, drains and sources leave on metal2 lines, up to the trim switches
above the array (down to the cascodes for MCS), and the sources reach the
sheet through via2 in the gaps between rows. The switches, the input pair, the cascodes and the class-AB stage
need metal3 and metal4 for the strap tracks, the shielded gate wire and
their crossings, so they stand below the array. The gate wire runs on
metal4 between two out tracks from the mux to the input devices (BAAB
islands with their wells on s1 and s2 and a dummy finger in each end
island), and no switched control line runs beside it. The cascodes are
ABBA islands with their wells on d1 and d2.

The same script draws two channels abutted at the pitch as the cell
channel_pair (PAIR set in the environment), which signoff/channel_pair.toml
checks at the channel's locked corners against spice/channel_pair.spice. Its bench (benches/channel_pair.sp)
holds one capacitor of a channel while the neighbour samples a full-scale
step on the capacitor that faces it across the boundary, in both cases
that a line can give. The table gives the figures of
the layout of commit 9618b86. Capacitances come from the merged extraction
of make layout, and the bench figures from `signoff run` of the two
configurations on the extracted layout, without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Pitch, height, area
     - channel.toml
     - 60 um, 332.9 um, 19,974 um2
     -
     -
   * - Gate node to vss, cx, cy, s2, d2 and the mux controls (fixed)
     - extraction
     - 1.95 fF
     -
     -
   * - Gate node to out (shield), to s1 and d1 (following)
     - extraction
     - 1.84 fF, 4.80 fF
     -
     -
   * - CX to CY
     - extraction
     - 0.46 fF
     -
     -
   * - Held CY of one channel to the neighbour's CX
     - pair extraction
     - 0.11 fF
     -
     -
   * - Sampling error, worst code (mV)
     - sampling
     - 0.360
     - 0.271
     - 0.495
   * - CX against CY, worst code and line (mV)
     - sampling
     - 0.028
     - 0.027
     - 0.034
   * - Held gate moved by the neighbour's full-scale step, worse case (mV)
     - neighbour (pair)
     - 0.015
     - 0.013
     - 0.007

10.1 Trim sinks coupled onto the straps below the array
-------------------------------------------------------

The sink block first started 12 um below the array, under the cx and cy
tracks where no bottom plate screens it. The trim's k nets follow s1 and
s2, and so the gate, and the largest of them coupled 0.24 fF onto cx and
0.45 fF onto cy. CX and CY held 0.15 mV apart at code 0 at tt_3v3_27c
(scratch run of the channel's sampling bench on the layout of commit
3f259b2). The block then started at the bottom of the sheet, and that net
coupled 0.16 fF onto each. The trim columns now stand at the top of the
array (note 10.7), and the coupling is the same.

10.2 Mux controls that coupled unequally onto cx and cy
-------------------------------------------------------

The cx and cy risers from the switches cross the four mux controls. At a
hand-over all four switch, and the kick on the new capacitor cancels only
if mx and myb (which rise together) couple onto it as much as my and mxb.
myb was the lowest control track with no track below it where the risers
cross, so it coupled 0.390 fF onto cx against 0.326 fF for my, and CX and
CY held 0.103 mV apart at ff_3v6_105c (scratch run on the layout of commit
45de91c). A second vss track now runs below the controls (0.315 fF and
0.326 fF), and the difference was 0.032 mV at commit 198fae6.

10.3 Guard rings tapped on their bare side
------------------------------------------

The first rails joined the guard rings of a row from side to side. The
generator covers only one side of each ring with metal1, so LVS found the
wells of M2A, MC1A and the trim switches open. Each ring is now tapped on
its metal1 side and the taps of a row join on a metal2 rail. The mux
switches are too short for a tap above their pins, and their rings join
the dummies' rings below them.

10.4 gp joined to vss by two risers
-----------------------------------

The riser that brought gp down from MAN overlapped the vss riser of MND.
Magic's rules see no fault in two overlapping shapes, and LVS found gp
merged with vss. The gp riser now lands beside MAP, where MAP's own gp
riser meets it.

10.5 Gate wire longer than the switch row
-----------------------------------------

The gate track first ran below the tallest sample switch, so the gate
descended 8.7 um from each mux switch, and the gate node had 2.23 fF to
vss. The gate channel now sits just below the mux switches, between the
dummy switches, and the pair row under it. The descent is 3.7 um and the
node has 1.51 fF to vss. The upper out shield first ran on to the out lane
under the pins of the CX switches and coupled 0.199 fF onto cx against
0.013 fF onto cy, so CX and CY held 0.073 mV apart at ff_3v6_105c. It now
stops a micron past the gate track and joins the lower shield, which runs
as far to the right of the centre as to the left (0.065 fF and
0.063 fF).

10.6 CX against CY inside the simulator's tolerance
---------------------------------------------------

With reltol at 1e-4 the channel's sampling bench resolved held values only
to about 90 uV at 0.9 V, and the CX-CY difference jumped from code to code
(0.053 mV at code 128 against 0.017 mV at code 192, ff_3v6_105c). The
sampling and neighbour benches now run with reltol at 1e-5 in the same
CPU time, and the difference falls smoothly from 0.035 mV at code 0 to
0.021 mV at code 255.

10.7 Slew of 2.75 V/us on the extracted channel
-----------------------------------------------

On the extraction of the layout of commit 8f0775f, amp_current read
2.75 V/us on the rising step at ss_3v0_m40c (3.04 V/us at tt_3v3_27c and
3.27 V/us at ff_3v6_105c), against 3.83 V/us on the schematic. On a
rising step the pair's sources follow the output by about 0.8 V, and so do
the k nets of the trim sinks behind their switches, so the tail must charge
their wiring as well as CC. The trim switches stood above the array and the
sinks at its bottom, so the seven k lanes climbed most of the array beneath
the bottom plates, and s1 and s2 ran its whole height on metal2 beside the
nref line. Scratch runs of the slew deck on that extraction gave 3.86 V/us
with every wiring capacitor removed, 3.19 V/us without those of the k nets
(326 fF) and 3.14 V/us without those of s1, s2, tail, d1, d2 and cg
(353 fF).

The trim columns now stand at the top of the array, next to the switches,
and the shared column holds its largest sink lowest, so that each k lane
passes only the smaller sinks above it. Every sink takes its drain on the
inner stripes, on a 0.2 um line, and s1 and s2 cross the array on 0.2 um
metal1. The k nets keep 202 fF and the first-stage nets 334 fF, and the
rising slew at ss_3v0_m40c became 2.93 V/us (commit 420d0de), still below
3 V/us. Most of what is left is the sinks' own drain lines, which run the
height of their stacks of 8 um fingers beneath the bottom plates, and the
wells of the pair and the cascodes on s1, s2, d1 and d2. CC was therefore
reduced from 24 to 23 um square (commit 9618b86), which keeps 55.6 degrees
with the near end alone at ff_3v6_105c.

The table gives the figures of `signoff sim` of amp_current and
output_amp_loop at the three corners, both on the extracted channel. Each
phase margin is the worse of the two output levels.

.. list-table::
   :header-rows: 1

   * - Figure
     - Layout
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Slew, up / down (V/us)
     - 420d0de, CC 24 um
     - 3.25 / 4.73
     - 2.93 / 3.80
     - 3.50 / 5.68
   * - Slew, up / down (V/us)
     - 9618b86, CC 23 um
     - 3.44 / 4.92
     - 3.10 / 3.94
     - 3.69 / 5.95
   * - Phase margin, ladder / near end 5 pF / no ladder (deg)
     - 420d0de, CC 24 um
     - 84.4 / 71.1 / 112.3
     - 91.4 / 80.0 / 79.5
     - 77.0 / 59.4 / 104.1
   * - Phase margin, ladder / near end 5 pF / no ladder (deg)
     - 9618b86, CC 23 um
     - 83.4 / 67.2 / 111.6
     - 90.3 / 76.1 / 84.6
     - 76.1 / 55.6 / 103.4

The rising slew keeps only 3 % over the row at ss_3v0_m40c, and the margin
with the near end alone at ff_3v6_105c falls from 59.4 to 55.6 degrees.
On the layout of commit 9618b86, `signoff sim` of one bench at a time at
ss_3v0_m40c and ff_3v6_105c gives far-end settling of 0.736 us and
0.678 us, a trim range of 28.56 / 27.67 mV and 28.54 / 27.66 mV with a
largest step of 0.894 mV and 0.893 mV, hold droop of 0.017 mV and
0.110 mV, and a sampling error of 0.385 mV and 0.586 mV. These benches
were not run at tt_3v3_27c, and the slice bench was not run.

The 55.6 degrees lie below the 60 degrees that the amplifier was designed
for, although the row asks for 45. The remaining step in the layout is to
place the trim switch row beneath the bottom of the array, so that s1 and
s2 no longer cross it. A scratch
extraction without those two runs removed about 78 fF, which would give
about 3.25 V/us with CC at 23 um, or allow 24 um again. The twelve trim
gate lines would then run beside the cx and cy straps below the array,
where no bottom plate screens them (note 10.1), so that change needs its
own runs of the CX-CY and sampling rows.

The corner sweep at commit 6e10a18 found the rising slew at 2.72 V/us at
the crossing ss_3v0_m40c_rclow (doc/corners.rst), below the 3 V/us that
amp_slew holds at the locked corners. Low resistors raise the trim unit
current, which the tail supplies, so less is left for CC and the wiring.
The crossing stands in signoff/pending until the layout step above, or a
unit current that leaves the slewing current alone, is made.


11. String DAC layout
=====================

layout/rdac.tcl draws rdac as one cell, 130.8 um wide and 153.2 um tall
(20,073 um2). The 64 units of res_high_po_2p85 (L = 5.7 um) are turned to
lie along eight rows of eight, and the string runs left to right in even
rows and right to left in odd ones, turning at the row ends on a metal3
riser. Row r therefore holds taps 8r to 8r+8, which are input r of every
one of the nine stage-1 muxes, all switched by m_r and mb_r. The
transmission gates are grouped by string row for that reason: below each
row stands a strip of nine gates, one under every junction, nfet left and
pfet right of the junction column. Each tap leaves the metal1 that joins
its two units and drops 3.8 um on metal2 to its gate, so every tap wire has
the same length and the same neighbours.

In an odd row the gate under junction j feeds line 8-j instead of line j.
Every junction column therefore carries two metal3 tracks, line j on its
left and line 8-j on its right, and the two tracks of a line join on a
metal4 strap above the top row. Line 4 has one track. Each line has the
same structure, with two tracks the height of the array, eight stage-1
gates and its stage-2 gates. The stage-1 selects, vss and vdda come up the
left edge on metal3, and each strip takes its selects and supplies on four
metal2 rails below its gates. The high and low stage-2 muxes stand in two
strips below row 0, each gate on the column of the line that it takes, and
their outputs and gates drop on metal3 to the vh, vl and stage-2 select
tracks on metal4 at the bottom.

Every row has a dummy unit at both ends with both heads on vss, so every
unit has a neighbour at each end, and each unit is held at its junction
nearer the middle of its row, so that the junctions stay on the gate
columns whatever the length of one unit. The unit pitch of 11.5 um is the
9.86 um of a unit with its heads and a gap of 1.64 um, set by the gate
below each junction: the nfet and pfet of W = 2 um and L = 0.5 um are
2.78 um and 3.08 um wide with their rings and stand 1.6 um apart, with the
two line tracks 1 um either side of the column and the turn riser between
them. The row pitch of 12.8 um holds the unit's 2.85 um, 1.5 um to the
gates, the 4.62 um of the pfet and four rails at 0.8 um. The devices are
those of the schematic, one finger each, so xschem/rstring.sch and
xschem/mux8.sch are unchanged.

The ports are those of spice/rdac.spice, in its order, and the LEF lists
them on the metal below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Metal
     - Place
   * - vrefh, vrefl
     - metal4
     - left edge, at rows 7 and 0
   * - m0 to m7, mb0 to mb7, vdda, vss
     - metal3
     - bottom of the buses at the left edge
   * - l0 to l7, lb0 to lb7
     - metal4
     - left end of the tracks at the bottom
   * - vh, vl
     - metal4
     - right end of the tracks at the bottom

The table gives the figures of the layout of commit 0a31d2f. The
capacitances are wiring only, from the merged extraction of make layout,
and the settling figures come from `signoff run signoff/rdac.toml` on the
extracted DAC, with the interpolating buffer, its bias and the level
shifters as schematics. The last row comes from scratch runs of the same
deck at two corners, with the schematic of spice/rdac.spice and its
estimated wire loads (60 fF a line, 30 fF on vh and vl) in place of the
extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Width, height, area
     - rdac.toml
     - 130.8 um, 153.2 um, 20,073 um2
     -
     -
   * - Tap wiring, inner taps / the seven turn taps
     - extraction
     - 4.2 to 5.0 fF / 10.1 to 10.6 fF
     -
     -
   * - Line wiring, lines 0 to 8 (line 4)
     - extraction
     - 52 to 61 fF (32 fF)
     -
     -
   * - vh, vl wiring
     - extraction
     - 51.2 fF, 37.0 fF
     -
     -
   * - Settling error 150 ns after code 0 or 255 to 128, worst of vh and vl (mV)
     - rdac_settling, extracted
     - 0.0377
     - 0.0698
     - 0.0247
   * - The same, schematic with estimated wire loads (mV)
     - rdac_settling, scratch
     - 0.0205
     - 0.2016
     -

The extraction holds the 176 transistors of the schematic and 80 resistors
(the 64 units and 16 dummies, which LVS drops) on the schematic's 110 nets,
with 1,629 capacitors (127 of them of zero value) against the 11 estimated
wire loads of the schematic. A fifth to a third of each line's wiring
(none of line 4's) is coupling to the other lines, which move with it on a
code change, so the drawn DAC settles faster at ss_3v0_m40c than the
schematic with all of its estimate to vss. In a scratch run of the bench
at ss_3v0_m40c on the layout of commit f17159b, whose vh and vl tracks
still ran to the left edge, the bus was 0.16 mV from its final value when
vh and vl were read, and vl carried the same 0.06 mV as tap 32 behind it.
What is left at 150 ns is therefore the string recovering from the
buffer's input pairs while the bus settles, not the muxes.

Each corner of the bench took 42 to 46 CPU seconds, against 27 s at
tt_3v3_27c with the schematic and its estimates. With `.options klu`, as
the slice bench runs, the extracted DAC took 33 s at tt_3v3_27c, and
leaving out the 932 capacitors below 0.1 fF saved no time that could be
told from the machine's load, so the extraction keeps every capacitor, as
the channel's does. One slice bench at ss_3v0_m40c without mismatch, from
a scratch copy of signoff/slice.toml that lists rdac with its extraction
in place of rstring and mux8, took 20.9 CPU minutes against 19.3 minutes
for the unchanged configuration, both at commit 4dd1311 and run side by
side on the shared machine (function_typ 0.945 mV against 0.943 mV).

The planted string fault now draws R31 (taps 31 to 32) 11.4 um long in
the layout script and in the schematic alike, and make layout extracts it
with l = 11.4.

11.1 Dummy heads left open by a via1
------------------------------------

In the first extraction the left dummies were open at both heads and the
right ones at their inner heads, and LVS counted them as resistors of the
layout. Each
dummy head was reached by a via1 drawn over the unit's li-to-metal1
contact, and Magic's extraction did not join such a via1 to the head,
while the metal1 that covers two heads at a junction did. The heads of a
dummy are now joined by a metal1 strip along its top edge and its outer
head drops on metal1 to the vss rail, and every via1 of the string stands
off the heads.

11.2 Metal1 at the row ends
---------------------------

KLayout found 39 metal1 spacing errors at the row ends. The metal1 that
carries an end junction to its column was drawn from the far side of the
column instead of the near one, so it stopped 0.1 um short of the tap's
via1 pad. It now spans from the column to the far edge of the head, which
also reaches a head that a longer unit moves away from the column.

11.3 Supply buses 0.2 um apart
------------------------------

The vss and vdda buses were 0.8 um wide at 1 um pitch, 0.2 um apart on
metal3 against 0.3 um. They are now 0.6 um wide and 1.2 um apart.

11.4 Settling row judged on the schematic
-----------------------------------------

The first configuration listed the interpolating buffer, its bias and the
level shifters as cells, and sign-off refused the row because those cells
have no layout. As in the channel's configuration, the bench now includes
their schematics itself and only rdac is listed.

11.5 String fault that reached no simulation
--------------------------------------------

The first move of the string fault patched only the layout script. LVS
compares resistor lengths, so signoff refused to simulate an extraction
that no longer matched its schematic, and the clean-clone CI run at commit
aa4f4d5 ended with "no item of spec:inl went from pass to fail (3 of 3 runs
gave no value)". The patch now changes xschem/rstring.sch too, as the
buffer's fault does, so LVS matches and the model bench reads the long
unit through the extracted taps. The next clean-clone run, at commit
d35af13, failed the same way, because ``make netlists`` rebuilt the string's
netlist but not the DAC's level above it (build/netlist/rdac.spice), which
LVS compares. ``make netlists`` now builds the netlists of the drawn levels
(channel, channel pair and DAC) as well.


12. Drawn interpolating buffer
==============================

layout/interp_buffer.tcl draws the buffer in three rows, 274.6 um wide and
77.6 um tall (21,314 um2). The top row holds the bias diode MPB and the
tails MPT0 to MPT3 on the left, and the class-AB PMOS (MPD1, MPD2, MAP) and
the output PMOS MOP on the right, past the end of the input row. The middle row holds the twelve
interpolation switches and the input pairs. The bottom row holds the mirror
load, the class-AB NMOS (MND1, MND2, MAN, MNR, MNSP, MNSA), their current
sources MPSN, MPSR and MPSA, and the output NMOS MON below MOP. Every pin
rises or drops on metal3 to a metal4 track in the channel beside its row,
and vdda, vss and ibias join their tracks down the left edge. The output
stage stands at the right end, beside the feedback resistor RFB, the
nulling resistor RZN, the Miller capacitor CCN and the isolation resistor
RO, and out is labelled on its own short track at the right edge.

Each input device is drawn as two halves of W = 16 um. The halves of one
pair's two devices share an island, a two-finger device whose well and
middle column are that pair's tail, so the row holds eight islands in the
order P0 M0, P1 M1, P2 M2, P3 M3, M3 P3, M2 P2, M1 P1, M0 P0, between two
dummy devices tied to vdda. Every input device has its centroid at the
centre of the row, and each island is the mirror image of its partner. The
switches stand in the same row, left of the inputs, so that g1 to g3 reach
the gates within the channel above them. The mirror load is one device of
four fingers, MLD MLO MLO MLD, with the sources between them and a dummy
tied to vss at each side. The four tails and MPB form one device of twenty
fingers in units of two about a shared drain, in the order
B 0 1 2 3 3 2 1 0 B, so that the tails, which set the interpolation
weights, match about one centre and the diode's units close both ends.

Every fingered device of the schematic now carries the finger count that is
drawn (MOP 14, MON 7, MPSA 8, MPB, MPT0 to MPT3, MPSN and MPSR 4, and MNSA,
MLD, MLO and the input devices 2), which changes only the junction areas
that the schematic simulates. The ports and their places are listed in the
first table.

.. list-table::
   :header-rows: 1

   * - Port
     - Place, metal4
   * - vl, vh, i0, i0b, i1, i1b, i2, i2b
     - tracks above the input row, left edge
   * - ibias, vdda
     - tracks above the top row, left edge
   * - vss
     - track below the bottom row, left edge
   * - out
     - track beside RO, right edge

The second table gives the figures of the buffer_loop bench at the three
locked corners, on the schematic (`signoff sim` with --schematic, commit
362d4dd) and on the extraction (`signoff run` of
signoff/interp_buffer.toml, layout of commit 1eaa755). The settle-phase
load is the bus with all eight hold capacitors, the worse of the two loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Phase margin, settle-phase load (deg)
     - schematic
     - 76.2
     - 87.8
     - 62.3
   * - Phase margin, settle-phase load (deg)
     - extracted
     - 73.5
     - 85.2
     - 59.6
   * - Phase margin, bare bus (deg)
     - schematic
     - 97.6
     - 102.0
     - 90.3
   * - Phase margin, bare bus (deg)
     - extracted
     - 95.6
     - 101.6
     - 87.1
   * - Unity-gain frequency, bare bus (MHz)
     - schematic
     - 14.7
     - 16.5
     - 13.6
   * - Unity-gain frequency, bare bus (MHz)
     - extracted
     - 14.1
     - 15.6
     - 13.1
   * - Phase margin, settle-phase load, sense-point fault (deg)
     - extracted
     - 41.6
     - 50.0
     - 32.0

The merged extraction holds 43 MOS instances (the 41 of the schematic and
the two dummy pairs), two MIM units, three resistors and 242 capacitors,
1,422 fF in all, on exactly the 30 nets of the schematic. out carries
3.4 fF, fb 71.7 fF (14.6 fF to vss and 14.0 fF to xd) and drv 157.9 fF.
92.2 fF of the latter lie between drv and zn beside the MIM device, about
0.09 fF/um2 of capacitor area, as the channel's CC shows.

The slice configuration does not list the drawn buffer yet. With its
extraction listed in a copy of signoff/slice.toml, the sampling bench at
commit 1eaa755 gave a sampling error of 0.442, 0.401 and 0.574 mV and a bus
settling error of 0.021, 0.048 and 0.020 mV at tt_3v3_27c, ss_3v0_m40c and
ff_3v6_105c. One slice run at ss_3v0_m40c without mismatch took
19.1 CPU minutes with the extracted buffer (layout of commit 5b2c710, before
the tails became one device) and 19.1 CPU minutes with the schematic buffer
(commit 1eaa755), with a far-end output error of 1.277 mV and 1.117 mV and
a deviation of 0.322 mV and 0.287 mV. The other slice benches were not run
on the extraction.

12.1 Miller capacitor beyond the kit's MIM size
-----------------------------------------------

CCN was one cap_mim_m3_1 of 32 um by 32 um. Magic's generator stops at
30 um a side and drew 30 um by 30 um without a message, about 1.82 pF
against 2.07 pF. CCN is now two units of 22.6 um in the schematic and in
the layout (2.077 pF against 2.072 pF), one above the other, with their top
plates joined on metal4 down the left side and their bottom plates up the
right side. With this and the finger counts, the schematic's worst margin
moved from 61.8 to 62.3 degrees at ff_3v6_105c. The slice's sampling bench
at commit 362d4dd (schematic buffer) gave a sampling error of 0.381 mV and
0.584 mV and a bus settling error of 0.035 mV and 0.009 mV at ss_3v0_m40c
and ff_3v6_105c.

12.2 Risers that met in the channels
------------------------------------

The first floorplan placed the switches in the top row, above the inputs,
so their pins dropped into the channel into which the islands' pins rose,
and metal3 risers of different nets overlapped. The first extraction joined
vh to vdda, tail1 to tail2 and xd to xn. The switches now stand in the
input row with every pin rising, the tail tracks are the top tracks of
their channel, so that the tails' drops stay short, and the part of the top
row that drops to the channel below the inputs stands right of them. In
the L = 1 um devices the gate contact sits 0.65 um from the column beside
it, so a gate riser steps past the column where the nets differ (MAP, MAN)
and takes the column's x where they are one net (MPD1, MPD2, MND1, MND2),
since two risers of one net 0.15 um apart break met3.2. The mirror's xn
riser steps 1.5 um right of the xd riser of the island above it.

12.3 High-voltage wells too close
---------------------------------

The PMOS devices first stood 1.2 um apart, and Magic's nwell.8 (2.0 um
between high-voltage wells) gave 36 errors. Every PMOS now stands 2.1 um
from its neighbour.

12.4 MIM bottom plates joined on metal3
---------------------------------------

The two CCN units first stood 1.0 um apart with metal3 between their bottom
plates, and the ends of that metal3 broke capm.2b in KLayout's deck and
capm.11 in Magic's rules. The units now stand 1.5 um apart, and metal4
joins their bottom-plate contacts.

12.5 Sense-point fault out of reach of the benches
--------------------------------------------------

The planted fault tests/faults/buffer_sense_point.patch wired the top of
RFB to out in the schematic alone, which no bench reaches once the buffer
is simulated from its extraction. It now makes the same slip in the
schematic and in the layout script (the lower end of RFB on the out track),
so that LVS still matches and the extraction carries it. Its build is
`make netlists layout`, and the fault of signoff/interp_buffer.toml is
caught by buffer_margin_drawn at tt_3v3_27c and ff_3v6_105c (second table).


13. Comparator layout
=====================

layout/comparator.tcl draws the shared comparator in one row of 59 kit
devices standing on a common baseline, with a band of metal4 tracks below
it, one track a net, and the vdda, vss and vddl rails on metal2 above it.
Every source, drain and gate pin drops on its own metal3 riser to its
net's track, and each bulk tap rises on metal1 to its rail. Lanes at both
ends of the row join each rail to its supply track. The cell is 381.7 um
by 80.6 um (30,772 um2, the LEF size). The row holds, from left to right,
the input mux, the bias and enable devices, the first preamp stage with
R_a and R_b, the second stage with R_c and R_d, the reset switches with
C_a and C_b, the StrongARM with its inverters, and the set-reset latch
with the output stage.

The matching of each part is listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawing
   * - Input mux
     - Four equal transmission gates at a 10.06 um pitch, each channel input
       on the outer columns and inp on the inner ones. in0 to in3 are
       metal3 pins at the top edge, each straight above its own gate, so
       the four paths from pin to switch are the same shape. The four
       switch outputs join inp through a tree on the first two tracks:
       gates 0 and 1 meet at the middle of their span, 2 and 3 likewise,
       and the two middles at the middle of theirs.
   * - Preamp pairs
     - Each stage is one device of ten 10 um fingers in its own well on
       its source, in the order dummy, A A, B B B B, A A, dummy. Every drain
       column lies between two source columns, so both sides have two drain
       columns, and the end dummies are shorted to the source.
   * - Tail sources
     - MP_tail1, MP_tail3, MP_diode, MP_tail4, MP_tail2, symmetric about
       the diode.
   * - Load resistors
     - Four-segment snakes of res_high_po_0p35 (segment L 28.44 um,
       extracted L 109.99 um), drawn alike and side by side in pairs.
   * - Offset storage
     - C_a and C_b (12 by 12 um) face the same way, so their bottom-plate
       straps match.
   * - StrongARM
     - The left half is drawn once and mirrored about MN_clk with each net
       exchanged for its partner. The input pair is split into 1 um units
       as A B, clock, B A, so its two halves keep their own nets, and it
       stands 4 um from its neighbours.
   * - Band
     - Partners (pa and pb, ra and rb, la and lb, qn and qp, da and db) lie
       on adjacent tracks between vss shields and span the same length.
       The upper partner's risers run on to its partner's track.

The schematic's preamp devices were changed to W = 10 um with mult = 4 and
the StrongARM input devices to W = 1 um with mult = 2, the drawn units.
The schematic residual moved by 1.1 uV at ss_3v0_m40c and 0.2 uV at
ff_3v6_105c. It was not run at tt_3v3_27c before the change.

The extraction (make layout) holds 53 transistors, the schematic's 51 and
the two shorted dummy fingers, with the equal units merged, 4 resistors,
2 MIM capacitors and 309 non-zero capacitors on 46 nodes. The figures
below come from that extraction at commit 841c357.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted capacitance
   * - inp (mux outputs, auto-zero switch, preamp gates)
     - 37.47 fF
   * - bus
     - 29.53 fF
   * - in0, in1, in2, in3
     - 5.39, 5.29, 5.29, 5.29 fF
   * - qn, qp
     - 62.69, 62.42 fF
   * - la, lb
     - 69.06, 67.64 fF
   * - da, db
     - 46.32, 46.31 fF

Each channel input couples 0.822 to 0.828 fF onto inp. in0 carries
0.1 fF more in all than the other inputs, because its pin riser runs
beside the vdda lane at the left end (1.44 fF to vdda against 0.50 fF).

The residual offset after auto-zero comes from benches/comparator_offset.sp
through `signoff sim signoff/comparator.toml comparator_offset`, one corner
at a time, without mismatch unless stated. It is read to one 25 uV ramp
step. A run takes 27 to 33 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Residual (mV)
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - Schematic, commit 841c357
     - 0.0006
     - 0.0264
     - -0.0007
   * - Extracted, first band order, commit 2becf3f
     - -0.0252
     - -0.0004
     - -0.1753
   * - Extracted, commit 0156736 (the layout of 841c357)
     - -0.0002
     - -0.0002
     - -0.0252
   * - Extracted, magnitude over four mismatch samples, commit 493091f
     - 0.025 to 0.100
     - 0.000 to 0.100
     - 0.075 to 0.150

The row comparator_residual of signoff/comparator.toml holds the magnitude
to 0.2 mV over four mismatch samples at each corner. `signoff run
signoff/comparator.toml -j 2` at commit 493091f ended in SIGNOFF PASS, with
zero DRC errors, an LVS match, a passing LEF check and a worst residual of
0.150 mV at ff_3v6_105c. Its twelve samples took 5.4 CPU minutes. For
comparison, the schematic's residual over the 16 mismatch samples of the row
comparator_residual_sigma (`signoff sim sweeps/mc.toml comparator_offset`
at tt_3v3_27c, commit 7d48ec2, before the schematic took the drawn units)
lay between -0.050 and 0.100 mV with a sigma of 0.047 mV, and the same
run at commit 7ea6a93 gave the same range and a sigma of 0.047 mV.

The merged extraction writes each group of equal units as one instance
with m, and the kit's models size their mismatch from w, l and mult. So
each merged preamp device draws the mismatch of one 10 um finger, twice
the sigma of the 40 um device, and each StrongARM input device that of
one 1 um unit. The mismatch samples of the extraction are pessimistic by
that much.

The slice bench was run once at ss_3v0_m40c without mismatch, with the
channel extracted and every other block a schematic, at commit 6ac9a8f
(`signoff sim`, one thread each): once with the comparator's schematic and
once with its extraction, listed in a scratch copy of signoff/slice.toml.
Both calibrations ended with every trim at 30 after 18.10 us. The
deviation was 0.287 mV in both, and the output error 0.942 mV against
0.932 mV with the extraction. The run took 18.24 CPU minutes with the
schematic and 18.59 with the extraction.

13.1 Wires drawn from their upper or right end
----------------------------------------------

common.tcl's hwire and vwire add half the width beyond each end on the
assumption that the first end is the lower one. The gate stubs, drawn
from the contact down to the gate line, stopped 0.085 um short of the
contact's metal1 (639 met1.2 errors in Magic's rules), and the rail ends
beyond the right of the row came out as slivers (met2.2). hwire and vwire
now order the ends themselves. ``make layout`` before and after that
change gave byte-identical extractions of every drawn block, and the
comparator's own wrappers were dropped.

13.2 Resistor ends on li only
-----------------------------

The snake's end contacts of res_high_po_0p35 stop on li, and the via1 pad
put on them reached nothing. LVS found pa, pb, ra and rb open at the
resistors. Each end now takes a column of mcon cuts under a metal1 pad.

13.3 Supply labels past the rails
---------------------------------

The vdda, vss and vddl labels stood at the left edge of the cell, beyond
the ends of the rails, on patches of their own. LVS found the wells and
the substrate unnamed. The labels now sit on the rails.

13.4 StrongARM input pair mirrored with its partner's nets
----------------------------------------------------------

The right half of the StrongARM took every net of the left half exchanged
for its partner, which gave the right-hand A unit db and the B unit da.
LVS found la driving both sides. The split input pair now keeps its own
nets in both halves.

13.5 Latch nodes loaded unequally by the band
---------------------------------------------

The first band ran the StrongARM's nets in the order clk, sat, da, db,
qn, qp, sa, sb. Every qp riser ran 5.4 um further down than its qn
partner, qp lay beside sa, and the la track was crossed by every da and db
riser while the lb track below them was not. qn carried 52.3 fF and qp
57.0 fF, and the extracted comparator's residual was -0.175 mV at
ff_3v6_105c (-0.001 mV on the schematic), where the preamp's gain is
lowest and the latch's own offset shows most. Partners now lie on adjacent
tracks between vss shields with equal spans, the upper partner's risers
run on to its partner's track, and the latch's input pair stands 4 um from
its neighbours. qn and qp now carry 62.69 fF and 62.42 fF, and the
residual is -0.025 mV at ff_3v6_105c.
