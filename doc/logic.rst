.. ============================================================================
.. logic.rst                    logic bench and reset test of slice_ctrl
.. ============================================================================

===========================
lladrv logic bench
===========================

1. Design
=========

slice_ctrl (rtl/slice_ctrl.sv) is verified by two Icarus testbenches. The
self-checking bench (benches/slice_ctrl_tb.sv) drives slice_ctrl around the
real-number model of the slice (model/), so the calibration runs through the
model's comparator and trim, and every code passes through the model's DAC,
sampler, amplifier and ladder. The reset test
(benches/slice_ctrl_reset_tb.sv) drives slice_ctrl alone and counts every
unknown output bit. Both are built and run by benches/logic.sh, which is the
``logic`` bench of signoff/slice.toml and the target ``make logic``. The
bench prints ``failures`` and the reset test ``unknown_outputs``, and the
rows logic_bench and logic_reset hold both at zero.

The clock is 5 MHz and clk_late follows clk by 5 ns, the nominal delay of
the clock_delay cell. Every input moves on the falling edge of clk, as in
the slice bench. A line is 25 clocks, and its four bytes are sampled from
clock 6 of the line unless a case says otherwise. The model reads
model/params/tt_3v3_27c.txt. The bench also takes ``+clock_delay_ns=``.

2. Checks
=========

The bench judges every line whose bytes were written in a complete line
(started by one stb, with exactly four bytes) and that is itself started by
one stb. Such a line converts the codes written in the line before it, and
drives them in the line after it. The checks are listed in the table below.

.. list-table:: Table 1. Checks of the self-checking bench
   :header-rows: 1
   :widths: 22 58 20

   * - Check
     - Condition
     - Tolerance
   * - calibration_time
     - cal_done rises after reset release
     - at most 25 us
   * - trim_residual
     - far end minus bus minus the comparator offset, 3 us after cal_done,
       for every channel
     - at most one trim step
   * - slot_count
     - one sample pulse for each channel in a converting line
     - exact
   * - sample_capacitor
     - the pulse is on sx while my is high and on sy while mx is high
     - exact
   * - sample_rise, sample_fall
     - slot k rises on clk_late after clock k+1 and falls on clock k+2
     - 0.01 ns
   * - slot_code, code_steady
     - the selects carry the code of byte k, one-hot and thermometer, and do
       not move while the switch is closed
     - exact
   * - mux_handover
     - at a line start the falling mux control falls on clk and the rising
       one rises on clk_late
     - 0.01 ns
   * - driven_output
     - far end at the end of the driving line against the bus as the slot's
       switch opened plus the channel's offset after calibration
     - 1.5 mV
   * - driven_level
     - the same far end against 0.5 V plus the code times 3.125 mV
     - 3.125 mV
   * - trim_held, cal_done_held, comparator_off
     - trims as calibration left them, cal_done high, and cmp_clk, cmp_en,
       cmp_az and cmp_sel low in every line
     - exact
   * - outputs_defined, mux_overlap, model_defined
     - no unknown bit of ctl or cal_done at any clock, mx and my never high
       together, and the model's bus and far ends finite
     - exact
   * - next_complete_line
     - after each bad input, at least one line converted and driven from
       bytes written after it
     - exact

The tolerance of driven_output is under half an LSB, so the output of a
neighbouring code lies outside it. It must still cover the sampling
pedestal, the hand-over and the amplifier offset, which change with the
level while the calibration offset is taken at code 128. The slot, code and
timing checks on ctl identify the code exactly, so driven_level only guards
against a model and a control word that disagree, and it uses the output
error limit of the slice at typical.

The trim search of slice_ctrl keeps the highest code whose output stays at
or below the bus plus the comparator offset. The bench therefore places
each channel's balance point, the trim code at which the output meets that
threshold, at a chosen position. The power-up calibration adds a fraction
of a step to each channel and measures where the balance points lie. The
later calibrations set ``channel_offset_v`` before reset release. The one
after reset_in_line moves the balance points to 0.4, 63.6, 1.5 and 62.5
(both ends of the trim range and next to them), and the two whole
calibrations after it move them to eight positions drawn from 0 to 64 with
the fixed seed. With the trim step of the parameter file (0.889 mV) the added
offsets reach 28.1 mV either way.

3. Cases
========

The bench runs the cases of the table below in this order in one
simulation. Every bad input is followed by three complete lines.

.. list-table:: Table 2. Cases of the self-checking bench
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Input
   * - power_up_calibration
     - reset released after power-up, the first line's bytes written during
       calibration
   * - normal_lines
     - the slice bench's lines (0, 255, 0, 255), (255, 0, 255, 0) and
       (128, 128, 128, 128), then random codes, with the first byte on the
       line's own stb clock in two lines and the last byte on the clock
       before the next stb in three
   * - short_line
     - a line with two bytes
   * - extra_bytes
     - a line with six bytes
   * - missing_stb
     - a line without stb, with its four bytes
   * - doubled_stb
     - a second stb two clocks after the first
   * - long_stb
     - stb held for three clocks, whose line must itself be right
   * - reset_in_line
     - reset asserted in the second slot of a line, then a calibration with
       balance points at both ends of the trim range
   * - reset_in_calibration
     - reset asserted in the settle phase, then in the trim of channel 1,
       then a whole calibration
   * - stb_in_calibration
     - stb pulses in the settle phase and the trim, and stb held for four
       clocks, during a calibration

The reset test drives random bytes, random stb and a random comparator
while the logic calibrates. The comparator output is unknown whenever
cmp_en is low, and din is unknown whenever din_valid is low, so a value
taken outside its window shows up as an unknown output. It checks ctl and
cal_done on every change, on every falling edge of clk and 1 ns after every
rising edge of clk_late, from the first clock after the first reset release.
Its sequence holds a power-up reset, normal and bad lines, a reset in the
second slot of a line, resets between lines, in the settle phase and in the
trim of channel 1, a reset of 20 ns in the first slot of a line, and twelve
lines of random inputs.

4. Results
==========

The figures below come from ``signoff sim signoff/slice.toml logic --corner
tt_3v3_27c`` at commit d4d53d6. The model read the parameter file that the
model bench made at tt_3v3_27c from block simulations (schematic blocks and
the extracted channel), so every analog figure of Table 4 comes from the
model and not from the transistors. The run took 9.2 s of CPU time. Every
case passed, as the table below shows.

.. list-table:: Table 3. Checks and failures by case
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Checks
     - Failures
   * - power_up_calibration
     - 12
     - 0
   * - normal_lines
     - 544
     - 0
   * - short_line
     - 153
     - 0
   * - extra_bytes
     - 153
     - 0
   * - missing_stb
     - 112
     - 0
   * - doubled_stb
     - 112
     - 0
   * - long_stb
     - 185
     - 0
   * - reset_in_line
     - 151
     - 0
   * - reset_in_calibration
     - 157
     - 0
   * - stb_in_calibration
     - 143
     - 0

The reset test made 2,753 output checks and found no unknown bit. The worst
figures of the bench are given in the next table.

.. list-table:: Table 4. Worst figures of the bench
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Worst
     - Limit
   * - Calibration time from reset release, four calibrations
     - 18.063 us
     - 25 us
   * - Trim residual, sixteen channel calibrations
     - 0.83 steps
     - 1 step
   * - Final trim codes
     - 0 to 63
     -
   * - Driven far end against the model's prediction
     - 0.502 mV
     - 1.5 mV
   * - Driven far end against the ideal voltage
     - 1.279 mV
     - 3.125 mV

Most of the 0.50 mV against the prediction is the charge shared between the
amplifier gate and the hold capacitor at the hand-over. The parameter file
gives CX a share of 6.0e-4 of the step between the two levels, 0.48 mV for
a full-scale step.

The same build was also run by hand with ``+clock_delay_ns=3`` and
``+clock_delay_ns=10``, the ends of the clock_delay cell's range, and both
testbenches gave zero at both delays. A scratch parameter file with larger
offsets, pedestals, string errors and droop than the model bench found gave
zero failures at an earlier commit (67fdef2), with 0.93 mV against the
prediction and 2.62 mV against the ideal voltage. None of these runs is part
of the logic bench.

5. Planted fault
================

tests/faults/sample_pulse_late_end.patch takes the sample pulses from their
clk_late registers alone, so every pulse ends on clk_late as the codes of
the next slot arrive. The [[fault]] entry of signoff/slice.toml holds it to
logic_bench. On a copy of commit d4d53d6 with the patch applied, the bench
gave 140 failures, all of them sample_fall, and logic_reset stayed at zero.
In the model the switch opens in the same time step as the next code
arrives, and the bus moves only at its next 10 ns solver step, so the driven
outputs did not move. Only the timing check on ctl catches this slip here.

6. Running
==========

``make logic`` runs the logic bench through signoff at tt_3v3_27c and writes
its logs to build/logic/spec/logic/tt_3v3_27c. ``sh benches/logic.sh DIR``
builds and runs both testbenches into DIR. The script exits non-zero when
iverilog or vvp fails, when model/sources.f or the parameter file is
missing, or when a log lacks its summary line. The bench ends without its
summary if it has not finished after 2 ms of simulated time, and the reset
test does the same.
