.. ============================================================================
.. design_review.rst            review findings and the runs that cover them
.. ============================================================================

=======================
lladrv design review
=======================

1. Findings
===========

The plan was reviewed by reading, before design work, for ordinary operation,
limits and mode changes, and budgets. Each finding was worked through a
concrete failing case, and the plan was changed before any block was drawn.
The table gives each finding with the test or run that covers it and its state
in the current design. States name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R1
     - At ff_3v6_105c the MIM is 0.89 of nominal. A gate node of 6 to 10 fF shares 1.35 to 2.25 mV from a 0.8 V step, and the mux hand-over injects +0.46 mV with no budget line.
     - high
     - Input Cgd bootstrapped by a cascode that follows the tail, gate wire shielded by out, mux dummies, Cp/Cs below 6.5e-4 at ff.
     - sampling bench (rdac, buffer, one channel, previous line at the far end) at every corner, sampling_error row: at most 0.63 mV on the schematic (ff_3v6_105c). The gate node is 1.5 to 2.65 fF in scratch .ac runs. On the extracted channel the gate node has 1.75 fF to vss, 0.98 fF to cx and cy and 0.17 fF to the mux controls besides 4.87 fF to out, and the sampling error is at most 0.58 mV in the channel's own bench and 0.42 mV in the sampling bench (ss_3v0_m40c, commit da85963).
   * - R2
     - Untrimmed comparator and buffer offsets reach every output, and a gm-referred trim shrinks to +-15.5 mV at -40 C.
     - high
     - Preamp output offset storage, buffer offset sigma at most 1 mV, trim range at least +-25 mV at ss_3v0_m40c.
     - function_typ and function rows of the slice bench, which prints every final trim code (a code of 0 or 63 would be listed in signoff/pending). With two mismatch seeds at each corner the codes lie between 15 and 45, and the worst output error is 2.36 mV. The trim is now 2 R Iu in the source legs, range -29.4 to +28.5 mV at ss_3v0_m40c (scratch sweep).
   * - R3
     - CY was never sampled in calibration, so the first line drove columns from a capacitor at its power-up voltage, and the bench read one line too early.
     - high
     - Both capacitors track code 128 in the settle phase, the latency is stated, outputs are read at the end of the line in which they are driven.
     - function_typ and function rows over the first three lines after calibration.
   * - R4
     - CX was sampled while the amplifier still slewed from power-up, and its gate charge moved onto CX.
     - high
     - A 12-clock settle phase with both capacitors tracking and CY driving, CX sampled as in a normal line and handed over at its end.
     - function_typ; calibration_time; offset_before_trim read as the auto-zero ends.
   * - R5
     - A 10 uA first stage slews at 0.68 V/us, settling reached 2.45 us at ff, and SAR steps left 1.55 mV unsettled.
     - high
     - At least 4.5 MHz and 60 degrees on the ladder, at least 3 V/us.
     - settling and settling_stretch rows, output_amp_phase_margin, deviation. Each trim bit now has three clocks, one of them for settling after the set clock, and the trim codes of two mismatch seeds at ss_3v0_m40c did not change against four clocks a bit (design note 4.4).
   * - R6
     - The bus had about 50 ns left to settle at ss, and a first-stage-limited buffer left 1.2 mV.
     - medium
     - Class-AB output of at least 400 uA peak, 16 MHz at 60 degrees, Ron Cs at most 8 ns at ss_3v0_m40c.
     - sampling bench with the real rdac and buffer; buffer_phase_margin. The buffer reaches 12 to 14 MHz on the bus with the real DAC source, under the 16 MHz target, and settles a full step in 166 to 173 ns at ss_3v0_m40c (scratch). The string's mid-scale taps then left the bus 0.77 mV high as the switch opened at ss_3v0_m40c, which set the slice's first-slot error. The string units now have 0.39 times the resistance (design note 1.7), and the project row bus_settling holds the bus as the switch opens to 0.2 mV: at most 0.027 mV at the locked corners and 0.056 mV at the crossings (commit da85963, extracted channel).
   * - R7
     - With the same code on all four channels of a line, a sample pulse that ends on clk_late would pass at every corner.
     - medium
     - The lines (0, 255, 0, 255), (255, 0, 255, 0) and (128, 128, 128, 128) after calibration.
     - function and deviation rows of the slice bench.
   * - R8
     - At ss, -40 C, 1.62 V in and 3.6 V out, the level shifter's cross-coupled pull-up is 1.5 to 1.75 times stronger than at the locked corners.
     - medium
     - Current-limited pull-ups with at least 2x margin at that crossing.
     - level_shifter bench, project row level_shifter_drive (at least 2) at every corner. At ss_3v6_m40c the margin is 2.20 and the shifter still switches down to vddl = 1.23 V. The crossed-corner runs are recorded in doc/corners.rst.
   * - R9
     - The slice runs seven times in CI, and a circuit fault on a slice row would rerun six more.
     - high
     - Faults aim at short benches only; one slice run at ss_3v0_m40c with sign-off's options is timed.
     - The planted circuit fault is on the buffer_loop bench and the layout fault on the channel's own bench. The slice bench runs with ``.options klu xtrtol=7 chgtol=3e-15`` (design notes 4.3 and 4.5). On the extracted channel its far-end figures lie within 0.12 mV, and its output error and deviation within 0.05 mV, of a run at trtol = 1 (tt_3v3_27c, commit 7f61fbb). One slice run at ss_3v0_m40c without mismatch took 16.5 CPU minutes at commit 200599a, and 13.3 and 14.7 after the string of design note 1.7 (commits da85963 and 156dc69, signoff sim, with seven and with two other runs beside it), within the 15-minute budget but with little margin. The CI run's wall and CPU time are in the README.

2. Second reading
=================

A second reading of the plan and the specification, with no simulation,
raised three more cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - S1
     - Sampling error, hold droop and settling bind on the extracted channel, but the configuration of kind models judges the schematic, so a drawn gate node of 9 fF (1.6 mV of sharing) would pass.
     - high
     - A configuration of kind analog for the drawn channel with the same rows on the extracted netlist.
     - signoff/channel.toml holds the sampling error of the extracted channel at every corner, and slice.toml lists the drawn channel, so the sampling, droop, settling and slice rows simulate it. CI judges every row of slice.toml on it, and make corners and make mc ran on it at commit da85963 (doc/corners.rst, doc/mc.rst).
   * - S2
     - A trim found cold no longer cancels the offsets when warm, because a gm-referred correction grows 1.4 to 1.6 times from -40 to 105 C.
     - high
     - Trim current steered into source-leg resistors, so a correction is 2 R Iu and follows gm only weakly.
     - Scratch run of the output amplifier at tt: a 12-code correction is 10.2 mV at -40 C and 11.1 mV at 105 C (1.08 times). make drift SEED=7 (slice_drift bench, tt_3v3_27c, sample 70001, schematic, commit b7d937f) calibrates the slice at -40 C and reads it at 105 C with those trims (39, 31, 22, 36): deviation 1.54 mV, against 0.73 mV with the trims found at 105 C (39, 32, 22, 36), so the 5 mV limit is met. Sample 70002, read by hand with its own cold trims (commit 56c3f35), gives 2.30 mV against 1.12 mV. Only tt_3v3_27c was run. Recorded in doc/drift.rst.
   * - S3
     - After calibration both capacitors hold code 128, so the slice pattern never moves a capacitor by more than 0.4 V, and a slow buffer passes.
     - medium
     - The sampling bench starts each code with the bus, the gate and the tested capacitor at the far end of the range.
     - sampling_error at every corner. The slice pattern moves each capacitor by at most 0.4 V, and is kept for R7.

3. Review of the drawn channel and the CI budget
================================================

The plan for the drawn channel, the model and the CI budget was reviewed
against the first cut before the channel was drawn. The table gives the
findings that bear on the channel and the CI budget, with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - D1
     - Interleaved CX and CY units couple, and no bench moved one capacitor while the other held.
     - high
     - CX and CY as four MIM units each in the row X Y Y X X Y Y X with vss dummy units at its ends, and a vss track on each side of the cx and cy straps. The plan's metal4 guard between adjacent units is not drawn, because the extracted coupling without it is already 0.33 fF.
     - Both sampling benches have a second line per code in which the other capacitor moves full scale while the tested one holds, and the channel's own bench tests CX and CY in turn. Extracted CX-CY coupling 0.33 fF. Channel bench at most 0.58 mV (ff_3v6_105c, extracted), sampling bench at most 0.42 mV (ss_3v0_m40c, extracted, commit da85963). The planted layout fault removes the shield and reads 4.97 mV.
   * - D2
     - An extraction that lists every unit of the amplifier's m and nf devices grows the slice by 43 % and its run past the budget.
     - high
     - Magic's flattened extraction with equal parallel units merged, given to signoff by its extracted key.
     - The merged extraction holds 47 devices against 198 unmerged, and LVS matches the schematic. One slice run at ss_3v0_m40c on it took 13.3 CPU minutes at commit da85963 (see R9).
   * - D3
     - The model rows pass with an ideal model.
     - medium
     - A row of the project's own compares the model with the transistors on the channel's offset at trim 0, 32 and 63.
     - Project row model_trim_agreement (at most 1 mV) of the model bench: 0.016, 0.073 and 0.028 mV at tt_3v3_27c, ss_3v0_m40c and ff_3v6_105c, with agreement_mv 0.032, 0.113 and 0.036 mV (signoff sim, commit 55fbac5, extracted channel). The planted fault string_unit_length raises inl_lsb to 1.67 LSB at tt_3v3_27c and ss_3v0_m40c (doc/model.rst).
   * - D4
     - The trim range was sized only where the resistors are high, and shrinks to about +-21 mV with low resistors when cold.
     - medium
     - The trim unit current is vrefl over a res_high_po of the same type, so 2 R Iu does not follow R (design note 2.9).
     - trim_sweep bench with rows trim_range_low, trim_range_high (at least 25 mV) and trim_step (at most 1 mV) at the locked corners, and the crossing of ss transistors, -40 C and low resistors in sweeps/corners.toml: range at least 26.7 mV and step 0.86 to 0.92 mV at all seven corners on the extracted channel (make corners, commit da85963).
   * - D5
     - One shared well for the input pair shorts s1 to s2 and shunts the trim.
     - medium
     - BAAB islands of the input pair, each in its own well on its own source with its own tap, dummies in the end islands, and ABBA cascodes.
     - LVS of the drawn channel in signoff/channel.toml matches the schematic (47 devices, 26 ports).

4. Review of the work beyond the specification
==============================================

The plan for the work beyond the specification was reviewed against the
signed-off design and its figures before any of it was built. It takes
three steps in turn: the channel at a quarter of the current and area
(class-AB output stage and a channel drawn to a 60 um pitch), then the DAC,
interpolating buffer and comparator drawn, then standby, blanking
recalibration and trim load. The table gives the findings, each with the
test or run that will cover it and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - E1
     - The clean-clone CI run took 165.6 CPU minutes, about 136 of them in the seven slice runs. Slice runs grown to 25 minutes give 7 x 25 + 30 = 205 minutes, and a standby bench that calibrates the slice at three corners adds about 24, against 180. Seven slice runs and three standby runs on 8 cores need two waves, 35 to 40 minutes of wall time.
     - high
     - One slice run at ss_3v0_m40c stays within 20 CPU minutes with the new extractions and is timed once before they are listed. Every new bench stays within 4 CPU minutes a corner, and the standby bench starts from trim_load instead of a calibration.
     - A timed slice run at ss_3v0_m40c, and the clean-clone CI run's wall and CPU time in the README, after each step. With the class-AB amplifier and the channel drawn at a 60 um pitch (commit 82d5e25, extracted channel, no mismatch), one slice run at ss_3v0_m40c took 14.7 CPU minutes (signoff sim, other runs sharing the machine), within 20. The slice bench drives the level shifters through the logic buffer's output resistance instead of 60 kit buffers (design note 4.6). With the DAC, the buffer, the channel and the comparator all extracted, one slice run at ss_3v0_m40c without mismatch took 19.3 CPU minutes (user 1151 s, system 5 s, /usr/bin/time of signoff sim at commit 9157df2, before it went into CI), against 19.1 to 19.3 minutes for the same run with only the channel extracted on the same day, so the machine had slowed and the three extractions added about 3 %. The clean-clone CI run of each step is recorded in the README.
   * - E2
     - Once rdac and interp_buffer are simulated from their extractions, the planted faults buffer_sense_point (xschem/interp_buffer.sch) and string_unit_length (xschem/rstring.sch) reach no bench. The phase margin stays at 61.8 degrees and the INL at 0.273 LSB, and the faults check fails. LVS does not compare resistor bodies, so it cannot catch the string fault either.
     - high
     - The string fault moves into the rdac layout script (a unit drawn at twice its length, read by the model's INL through the extracted taps). The buffer fault moves into a block that stays a schematic, or into both the buffer's schematic and its layout script.
     - The faults check of each configuration that lists a drawn block, in the same landing as that block. tests/faults/string_unit_length.patch now draws unit R31 at 11.4 um in layout/rdac.tcl and in xschem/rstring.sch alike (build ``make netlists layout``) and is expected to fail inl in signoff/slice.toml, which reads the taps of the extracted DAC. signoff's LVS compares resistor lengths after all, and refuses to simulate an extraction that does not match, so a patch of the layout alone reached no simulation (design note 11.5). tests/faults/buffer_sense_point.patch makes the same slip in xschem/interp_buffer.sch and layout/interp_buffer.tcl (build ``make netlists layout``), so LVS still matches, and is expected to fail buffer_phase_margin in signoff/slice.toml and buffer_margin_drawn in signoff/interp_buffer.toml (41.6, 50.0 and 32.0 degrees on the extracted buffer at the three corners, design note 12).
   * - E3
     - recal seen at the stb of blanking line B1 runs from clock 0 to clock 88 (clock 13 of B4). The first active line A1 is driven from codes converted in B4's slots, which belong to the search, and A1's bytes, written in B3, are dropped, so every column shows code 128 in A1 of every frame that recalibrates.
     - high
     - Five lines of blanking: four for the search and one in which A1's codes are converted. Bytes are accepted again from the end of the search, and ready rises at the stb of the first active line.
     - A case of the logic bench with recal that checks the fifth blanking line and the first two active lines code by code, on the model. This belongs to the step that adds standby, recalibration and trim load, which has not started.
   * - E4
     - Every bench feeds ibias as 10 uA from vdda. With pd high the mirrors are off but the source still draws 10 uA, and with the pin left open ngspice drives it far above vdda and the run fails. Standby current is then at least 10 uA against 1 uA.
     - medium
     - The external references (ibias and the string's ends) are the system's to turn off in standby and lie outside the row, as the string already does. The bias block clamps its ibias pin to vss while pd is high.
     - The standby bench, with its ibias source following sleep and the pin's voltage printed. This belongs to the step that adds standby, recalibration and trim load, which has not started.
   * - E5
     - In a line every channel samples the same capacitor, so channel k's held CY faces channel k+1's sampling CX across the pitch boundary: about 0.9 fF a facing unit edge, 3.7 fF for an inner channel. A neighbour stepping 0.8 V moves the held capacitor by 0.67 mV at ff_3v6_105c, against 0.2 mV in the budget. channel.toml extracts one channel and slice.spice places four separate extractions, so no bench holds this coupling.
     - medium
     - A vss guard along both outer edges of the capacitor array inside the pitch. The channel's configuration extracts two abutted channels as one cell, and its bench steps the neighbour full scale while the tested capacitor holds.
     - The neighbour_coupling row of signoff/channel_pair.toml on the extracted pair (two channels abutted at the 60 um pitch, one cell), at every corner: 0.015, 0.013 and 0.007 mV at tt_3v3_27c, ss_3v0_m40c and ff_3v6_105c against 0.2 mV (signoff run at commit 9618b86). The vss guards along the array's outer edges leave 0.11 fF between one channel's held CY and its neighbour's CX (design note 10).
