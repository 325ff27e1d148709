.. ============================================================================
.. model.rst                    real-number model of the slice
.. ============================================================================

=============================
lladrv real-number model
=============================

1. Design
=========

The model in model/ is a timed real-number SystemVerilog model of the analog
part of the slice. It is driven by the control word of rtl/slice_ctrl.sv, so
the calibration runs in it as on the transistors. Each block of the slice is
one module named after its circuit block, and the top module
``slice_model`` connects them as spice/slice.spice connects the circuits.
The model runs in Icarus Verilog 13 (``iverilog -g2012``) with the sources
in the order of model/sources.f, of which model_params.sv comes first.

Switch events act at once: a sample switch that opens leaves its pedestal on
its capacitor, and a mux switch that closes shares the gate node with its
capacitor. Between events every node moves in solver steps of 10 ns. The bus
and the amplifier's near end approach their targets with a time constant and
a slew limit, a closed sample switch pulls its capacitor towards the bus, a
held capacitor droops, and each column ladder is solved exactly over a step.
A line that is read before it has settled is therefore wrong in the model as
on the transistors. The calibration and 256 lines take about 8 s of CPU time
in the model.

2. Interface
============

The ports of ``slice_model`` are given in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Use
   * - ctl
     - in
     - logic [59:0]
     - control word of slice_ctrl, bit map as in rtl/slice_ctrl.sv
   * - cmp
     - out
     - logic
     - comparator decision, low from time zero until the first strobe
   * - bus_v
     - out
     - real
     - interpolating buffer output (V)
   * - out0_v to out3_v
     - out
     - real
     - far ends of the four column ladders (V)

The parameters are read from a text file given by the plusarg
``+model_params=PATH``, one ``name value`` pair a line in SI units, with ``#``
comments. A missing file, a missing name, a name given twice or a line that
cannot be read stops the simulation with ``$fatal``. The model bench writes
such a file at every corner that it runs, and model/params/tt_3v3_27c.txt
holds the one at tt_3v3_27c, copied there by ``make model``.

A testbench can reach the following variables by hierarchical name.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Use
   * - slice_model.channel_offset_v[0:3]
     - V
     - added to the amplifier offset of each channel, 0 unless a testbench
       sets it before reset release
   * - slice_model.xch[k].xamp.trim_step_v
     - V
     - output change of channel k for one trim code, positive when a higher
       code raises the output
   * - slice_model.xcmp.offset_v
     - V
     - comparator offset after auto-zero: cmp is high when the selected
       output exceeds the bus by more than this

3. Equations
============

Each block of the model follows one equation in a few lines of its module.
The table gives the equations. Tables over the input level hold five
points at the levels level_v_0 to level_v_4 (0.5, 0.7, 0.9, 1.1 and 1.3 V)
and are interpolated linearly.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Equation
     - Parameters
   * - rstring
     - tap k = tap_v_k
     - tap_v_0 to tap_v_64 (V)
   * - mux8, both stages
     - line j = tap (8 msb + j), vl = line lsb, vh = line (lsb + 1); no
       input selected holds the line
     - none
   * - interp_buffer
     - bus target = vl + w(interp) (vh - vl) + buffer_offset(vl), with w(0)
       = 0 and w the number of pairs on vh
     - interp_weight_1 to _3, buffer_offset_v_0 to _4 (V),
       buffer_rise_v_per_s, buffer_fall_v_per_s (V/s), buffer_tau_s (s)
   * - sampler, switch closed
     - capacitor approaches the bus with sample_tau_s
     - sample_tau_s (s)
   * - sampler, switch opens
     - capacitor += pedestal(capacitor), for CX and CY apart
     - cx_pedestal_v_0 to _4, cy_pedestal_v_0 to _4 (V)
   * - sampler, held
     - capacitor += droop_v_per_s x time
     - droop_v_per_s (V/s)
   * - sampler, mux closes
     - gate = held + share (gate - held) + handover_v + handover_per_v
       (held - 0.9 V), and the gate follows the capacitor while the mux is
       closed
     - cx_share_ratio, cy_share_ratio, cx_handover_v, cy_handover_v (V),
       cx_handover_per_v, cy_handover_per_v (V/V)
   * - output_amp
     - near-end target = gate + amp_offset(gate) + (trim - 32)
       trim_step_v + channel_offset_v
     - amp_offset_v_0 to _4 (V), trim_step_v (V), amp_rise_v_per_s,
       amp_fall_v_per_s (V/s), amp_tau_s (s)
   * - ladder
     - C dv/dt of five equal RC sections driven by the near end
     - ladder_section_r_ohm (Ohm), ladder_section_c_f (F)
   * - comparator
     - on a rising cmp_clk with cmp_en high and cmp_az low, cmp = (selected
       near end - bus > offset_v); the latch holds otherwise
     - comparator_offset_v (V)

CX and CY have parameters of their own because the drawn channel injects
and couples differently on the two capacitors (design note 7.2).

4. Parameter runs
=================

The model bench (``model`` in signoff/slice.toml, benches/model.py) takes
the parameters from two ngspice processes at the corner, through the
corner's models and the project's cells. The first is one transient of
benches/model_slice.sp (rdac, interp_buffer, the channel and its ladder,
every control from vdda through 1 kOhm) in three phases: the static
levels, the dynamic sequence and the comparison with the model. All three
phases use the same devices, so in a mismatch sample the model is given
the draw that it is then compared with. The second process is the
comparator's offset run. The table gives each phase and the parameters that
it gives.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Phase
     - Circuit and sequence
     - Parameters
   * - static (29 us)
     - CX tracks the bus and drives the gate. Codes 0, 4, ..., 252 for
       0.25 us each put tap k on vl and tap k + 1 on vh through the DAC's
       own muxes. Codes 0, 64, 128, 192 and 252 then take the four
       interpolation steps for 0.5 us each, and code 128 takes trims 24
       and 40 for 1.5 us each. Every value is read 2 ns before its dwell
       ends.
     - the 65 taps, the interpolation weights (bus step over vh - vl, mean
       over the five levels), buffer_offset (bus - vl), amp_offset (out -
       gate), trim_step_v (out - gate at trim 40 less at trim 24, over 16).
       Code 252 (vl = 1.2875 V) stands for the 1.3 V level.
   * - dynamic (16.3 us)
     - Ten phases of 1.6 us, CX and CY in turn sampling codes 255, 0, 128,
       64, 0, 255, 192, 128, 64 and 192 in the first slot and taking over
       the gate 0.6 us into the phase.
     - pedestals (capacitor 150 ns after its switch opens less the bus
       before), share ratio and hand-over pedestal of each capacitor (least
       squares over its five hand-overs), bus and near-end slew over 20 to
       50 % of the full-scale steps and time constants from 10 to 1 % of
       the step, sample_tau_s (how much later the capacitor than the bus
       stays within 1 mV), droop of each capacitor while idle
   * - comparison (59 us)
     - as described below
     - none
   * - comparator (benches/comparator_offset.sp, own process)
     - the comparator after auto-zero with input 0 ramped across the bus
     - comparator_offset_v

The transient's largest time step is 10 ns. Against a 5 ns step the taps
moved by at most 9 uV and the pedestals by at most 20 uV at tt_3v3_27c,
while the ngspice time of the transient fell from 159 s to 68 s.

The ladder's section values are read from spice/ladder.spice. The INL
(inl_lsb, with dnl_lsb beside it) is read from the model run with
slice_ctrl: calibration, then 256 lines in which line n drives code
(n + 64 k) mod 256 on channel k. Each far end is read 120 ns before the end
of the line in which it is driven, and the 256 outputs of every channel go
to model_lines.csv in the run folder. The INL of a channel is the largest
distance of an output from the straight line through its outputs at codes
0 and 255, in LSB of 3.125 mV. The DNL is the largest distance of one step
from that line's step, in the same LSB. The bench prints the worst channel.

The comparison phase runs through ten cases of 5.7 us. In each case both
capacitors track the far end of the range (code 255 for codes below 128,
code 0 above) with CY on the gate, CX samples the code in the first slot of
the next line, takes over the gate 1 us later, and the far end and the bus
are read 3 us after that. The model plays the same control words from its
own reset, with the times counted from the start of the phase
(benches/model_player.sv). The first case leads with 2 us of both
capacitors tracking, so the phases before it leave no trace. The cases are codes 0, 37, 66, 103, 128, 161, 222
and 255 at trim 32, which cover both ends, mid-scale and every
interpolation step, and code 128 at trims 0 and 63. agreement_mv is the
worst far-end difference of the eight codes. trim_agreement_mv is the worst
difference of out minus bus at code 128 and trims 0, 32 and 63, held to
1.0 mV by the project row model_trim_agreement.

5. Figures
==========

The table gives the figures of the model bench at the three corners, from
the clean-clone CI run at commit 65fbb22 (``signoff run
signoff/slice.toml``). The INL comes from the model with this corner's
parameters, and the agreement figures compare the model with the extracted
rdac, interp_buffer and channel. The ngspice time is what the bench prints
for its two processes, which run at once, on the fully loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_105c
   * - inl_lsb
     - at most 1 LSB
     - 0.118
     - 0.112
     - 0.131
   * - dnl_lsb
     - reported
     - 0.111
     - 0.106
     - 0.127
   * - agreement_mv
     - at most 2 mV
     - 0.028
     - 0.053
     - 0.031
   * - trim_agreement_mv
     - at most 1 mV
     - 0.027
     - 0.022
     - 0.019
   * - far-end difference 0.5 us after the hand-over
     - reported
     - 27.7 mV
     - 26.1 mV
     - 30.1 mV
   * - far-end difference 1 us after the hand-over
     - reported
     - 0.49 mV
     - 0.55 mV
     - 0.49 mV
   * - trims after the model's calibration
     - reported
     - 29
     - 30
     - 28
   * - ngspice time, both processes
     - reported
     - 115 s
     - 112 s
     - 107 s

The INL of every corner is set by code 0. At tt_3v3_27c its far end sits
about 0.35 mV above the line through the other low codes, so the line
through codes 0 and 255 tilts, and codes 1 to 8 read 0.11 to 0.12 LSB
below it. CX and CY of the drawn channel now sample within 0.01 mV of each
other at mid-scale (cx_pedestal_v_2 = +0.025 mV, cy_pedestal_v_2 =
+0.034 mV), so odd and even codes no longer part. The model trims every
channel to code 29 at tt_3v3_27c, as the transistor slice does in the same
run without mismatch.

6. Mismatch record
==================

``make model-mc SEED=7 N=8`` runs the model bench on eight mismatch samples
at tt_3v3_27c (sweeps/model_mc.toml). In each sample the static, dynamic
and comparison phases run in one ngspice process on one circuit, so the
model's taps, weights, offsets and pedestals come from the same draw of the
DAC, the buffer and the channel that the comparison then meets. The
comparator's run is a process of its own, and its offset enters only the
model's calibration. The row agreement_mismatch of sweeps/model_mc.toml
holds the agreement of every sample to the 2 mV of the locked row.

The table gives the figures of each sample from ``make model-mc SEED=7
N=8`` at commit 54bc49f (extracted rdac, interp_buffer, channel and
comparator, merged devices with their mult, design note 6.9). The model
gives all four channels the parameters of the one simulated channel, so
the four trims after calibration are equal. Every sample meets 1 LSB of
INL and 2 mV of agreement.

.. list-table::
   :header-rows: 1

   * - Sample
     - inl_lsb
     - dnl_lsb
     - agreement_mv
     - trim_agreement_mv
     - Trim after calibration
   * - none (tt_3v3_27c)
     - 0.118
     - 0.111
     - 0.028
     - 0.027
     - 29
   * - 70001
     - 0.247
     - 0.108
     - 0.037
     - 0.531
     - 40
   * - 70002
     - 0.169
     - 0.108
     - 0.034
     - 0.885
     - 37
   * - 70003
     - 0.163
     - 0.106
     - 0.031
     - 0.299
     - 32
   * - 70004
     - 0.241
     - 0.094
     - 0.025
     - 0.547
     - 24
   * - 70005
     - 0.166
     - 0.102
     - 0.033
     - 0.254
     - 34
   * - 70006
     - 0.227
     - 0.116
     - 0.029
     - 0.390
     - 31
   * - 70007
     - 0.154
     - 0.106
     - 0.037
     - 0.719
     - 33
   * - 70008
     - 0.184
     - 0.103
     - 0.042
     - 0.505
     - 28

With one draw, the model meets the transistors within 42 uV at the eight
codes of every sample. Before, the block runs and the comparison were
separate ngspice processes, each with its own draw, so the agreement of a
mismatch sample compared two different circuits and was not recorded. trim_agreement_mv rises to 0.885 mV
under mismatch, against 0.027 mV without, because the model's trim is one
step (trim_step_v, from trims 24 and 40) while the six trim bits of the
transistors carry their own mismatch, so the ends of the trim range depart
from the straight line. The row model_trim_agreement holds it to 1 mV
without mismatch only.

The last step of ``make model-mc`` (sweeps/model_split.py) runs the model's
line bench of each sample again with the nominal parameters and one block's
parameters taken from the sample. The table gives the INL of each such run
(worst channel, LSB), from the folders of the same run.

.. list-table::
   :header-rows: 1

   * - Sample
     - string
     - buffer
     - channel
     - comparator
     - all blocks
   * - 70001
     - 0.243
     - 0.117
     - 0.119
     - 0.118
     - 0.247
   * - 70002
     - 0.168
     - 0.117
     - 0.119
     - 0.118
     - 0.169
   * - 70003
     - 0.170
     - 0.117
     - 0.119
     - 0.118
     - 0.163
   * - 70004
     - 0.240
     - 0.116
     - 0.118
     - 0.118
     - 0.241
   * - 70005
     - 0.163
     - 0.117
     - 0.119
     - 0.118
     - 0.166
   * - 70006
     - 0.221
     - 0.116
     - 0.119
     - 0.118
     - 0.227
   * - 70007
     - 0.152
     - 0.121
     - 0.118
     - 0.118
     - 0.154
   * - 70008
     - 0.173
     - 0.117
     - 0.119
     - 0.118
     - 0.184

The string's mismatch bends the transfer. With the string of the sample
alone the INL is within 0.011 LSB of the sample's, while the buffer, the
channel and the comparator of the sample each leave it within 0.004 LSB of
the nominal 0.118 LSB. The 64 res_high_po_2p85 units of 5.7 um each carry
their own draw, and their sum walks along the string. A longer or wider
unit would narrow that walk, at the cost of the string's area or its
current.

The run took about 25 CPU minutes for the nominal run and the eight
samples, with the corner sweep of doc/corners.rst sharing the machine, and
the split about 6 CPU minutes.

7. Planted fault
================

tests/faults/string_unit_length.patch makes string unit R31, between taps
31 and 32, 11.4 um long instead of 5.7 um, in layout/rdac.tcl and in
xschem/rstring.sch alike, so that LVS still matches. The extracted DAC then
holds that unit at twice the resistance of the others, and the [[fault]]
entry of signoff/slice.toml (build ``make netlists layout``) expects it to
fail the row inl, which the model bench reads through the taps of the
extracted DAC.

8. Limits of the model
======================

The model leaves out the following, each small against the limits that it
serves or outside them.

- The level shifters' delay and the logic's edges: a control word acts at
  once.
- The settling of the string and the mux lines: vl and vh move at once, and
  the bus carries all of the DAC's timing.
- The bus load of the other channels: every bus step is timed as in the
  dynamic run, with one channel's capacitor on the bus.
- The pedestal of a capacitor that opens while its mux is closed (the end of
  the settle phase): it is taken as that of the capacitor alone, which
  differs by Cp/Cs, about 6e-4 of the pedestal.
- The comparator's timing, hysteresis and offset before auto-zero.
- Noise, and the droop's level dependence.
- The mismatch of the six trim bits: the trim is one step, trim_step_v, so
  under mismatch the ends of the trim range depart from the transistors'
  by up to 0.9 mV (section 6).
- Mismatch between the four channels, which take the parameters of the one
  drawn channel. A testbench seeds channel offsets through
  channel_offset_v.

The near end approaches its target as one time constant with a slew limit,
so the model's far end runs up to 30 mV from the transistors' 0.5 us after a
hand-over and within 0.55 mV after 1 us (section 5). A read is settled in both
well before the end of a 5 us line.
