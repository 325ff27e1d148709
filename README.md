<!-- ========================================================================
     README.md                 lladrv column-driver slice
     ======================================================================== -->

# lladrv

lladrv is a four-channel slice of a column driver for automotive
instrument-cluster AMOLED panels, in SKY130. One shared 8-bit DAC feeds the
four channels by dual sampling: each channel holds two MIM capacitors, and
while one of them drives the channel's output amplifier for a whole line, the
other samples the DAC in the channel's own 200 ns slot. At reset release the
logic trims the offset of each output amplifier against the DAC, through one
shared comparator. The analog blocks run from vdda (3.0 to 3.6 V,
g5v0d10v5 devices) and the logic from vddl (1.62 to 1.98 V,
sky130_fd_sc_hd). The output range is 0.5 to 1.3 V, 3.125 mV a code.

```
 vrefh ─┬─ rstring (64 x res_high_po) ─┬─ vrefl
        └──── 65 taps ─────────────────┘
 msb_sel ─> stage 1: nine 8:1 TG muxes ─> 9 lines
 lsb_sel ─> stage 2: two 8:1 TG muxes ─> vh, vl
 interp  ─> interp_buffer (4 PMOS pairs, class AB) ─> bus ─┬─────┬─────┬─────┐
                                                           ch0   ch1   ch2   ch3
 channel: sampler (CX, CY, sample and dummy switches, 2:1 mux) ─> output_amp (6-bit trim) ─> out ─> column ladder
 out0..3 ─> 4:1 mux ─┐
 bus ─────────────────┴─> comparator (auto-zeroed preamp, StrongARM, SR latch) ─> cmp
 slice_ctrl (SystemVerilog, vddl) ─> 60 level shifters ─> every switch gate and trim bit
 clk ─> clock_delay ─> clk_late
```

## Results

Each channel's output amplifier has a class-AB second stage, whose floating
control is biased from two replica stacks on the bias block, and draws
24.5 uA from vdda at tt_3v3_27c with its bias diode (102 uA before). The
channel is drawn to a column pitch of 60 um in 19,974 um2 (95,730 um2
before), with CX and CY in a two-column common-centroid array and the trim
sinks beneath it (design notes 9 and 10). The DAC, the interpolating
buffer and the comparator are drawn as well (design notes 11 to 13), so
every block of the signal path is simulated from its extracted layout, and
each drawn block has a LEF abstract for a chip team to place.

Table 1 gives the figures of one run of `.ci/run` (`make test`) on a clean
clone of commit 4e61b0f, with ../shared beside it: `signoff run` of each of
the six configurations in signoff/ ended in SIGNOFF PASS, and
signoff/pending held one row of the project's own, the crossing below. Each figure is
the worst over the corners tt_3v3_27c, ss_3v0_m40c and ff_3v6_105c, and
over two fixed mismatch seeds where the row has samples. In every
transistor bench the blocks of the signal path (rdac, interp_buffer, the
channel and the comparator) are their extracted layouts, capacitance only,
and the level shifters, the bias block and clock_delay are schematics with
estimated wire loads. The INL comes from the real-number model with each
corner's block parameters, taken from the extracted blocks, the logic rows
from the RTL in Icarus, and the flow rows from the routed slice_ctrl.
doc/datasheet.md and its plots are drawn from the same run (make
datasheet).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error at the far end, tt, no mismatch (function_typ) | at most 3.125 mV | 0.92 mV | tt_3v3_27c |
| Output error at the far end, every corner, mismatch (function) | at most 6.25 mV | 2.74 mV | ss_3v0_m40c, seed 1 |
| Channel deviation after trim, codes 0, 128, 255 | at most 5 mV (stretch 3 mV) | 1.12 mV | ff_3v6_105c, seed 2 |
| Offset before trim (reported) | none | 13.4 mV | largest of the six samples |
| Calibration time from reset release | at most 25 us | 18.1 us | every corner |
| Analog supply current while driving lines | at most 0.7 mA | 0.270 mA | tt_3v3_27c, seed 2 |
| Sampling error at codes 0, 64, 128, 192 and 255, previous line at the far end, and with the other capacitor moving | at most 1.5 mV | 0.585 mV | ff_3v6_105c |
| Hold droop over 10 us | at most 1.5 mV | 0.11 mV | ff_3v6_105c |
| Far-end settling, full-scale step | at most 2.5 us (stretch 2.0 us) | 0.74 us | ss_3v0_m40c |
| Interpolating buffer phase margin | at least 45 deg | 59.6 deg | ff_3v6_105c |
| Output amplifier phase margin, with the column ladder, its near end alone (5 pF) and no ladder | at least 45 deg | 55.6 deg | ff_3v6_105c, near end alone |
| INL over all 256 codes, model | at most 1 LSB | 0.131 LSB | ff_3v6_105c |
| Model against transistors, settled far end at eight codes | at most 2 mV | 0.053 mV | ss_3v0_m40c |
| Logic bench failures | 0 | 0 | RTL |
| Unknown outputs after reset release (reset test) | 0 | 0 | RTL |
| Setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.15 ns | routed slice_ctrl |
| Hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.17 ns | routed slice_ctrl |
| Routing, antenna and DRC violations | 0 | 0 | routed slice_ctrl |

The project holds some figures of its own in the same run (Table 2).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Slice supply current at every corner (supply_current_low) | at most 0.35 mA | 0.274 mA | ff_3v6_105c, seed 2 |
| Amplifier idle current from vdda with its bias diode (amp_idle_current) | at most 27 uA | 24.5 uA | tt_3v3_27c (26.3 uA at ff_3v6_105c) |
| Amplifier peak output current, source and sink (amp_source_current, amp_sink_current) | at least 100 uA | 306 uA and 588 uA | ss_3v0_m40c |
| Input pair current a side, trim at 0 and at 63 (amp_pair_current) | at least 2 uA | 3.39 uA | ss_3v0_m40c |
| Amplifier slew on the column ladder, up and down (amp_slew) | at least 3 V/us | 3.10 V/us | ss_3v0_m40c, rising |
| Trim range, code 32 to 0 and to 63 (trim_range_low, trim_range_high) | at least 25 mV | 27.7 mV | ff_3v6_105c |
| Largest single trim step (trim_step) | at most 1 mV | 0.89 mV | tt_3v3_27c |
| Bus against its settled value as the sample switch opens (bus_settling) | at most 0.2 mV | 0.044 mV | ss_3v0_m40c |
| Level-shifter pull-down over pull-up current (level_shifter_drive) | at least 2 | 3.09 | ss_3v0_m40c |
| Model against transistors on out minus bus at trims 0, 32 and 63 (model_trim_agreement) | at most 1 mV | 0.027 mV | tt_3v3_27c |

The near end of the column overshoots a full-scale rising step by 2.4 mV at
ss_3v0_m40c (180 mV with the class-A amplifier) and by 4.8 mV at
ff_3v6_105c, from the amp_current bench of the same run. Two of the
margins are thin: the rising slew is 3 % above its row at ss_3v0_m40c, and
55.6 degrees with the ladder's near end alone at ff_3v6_105c lie below the
60 degrees that the amplifier was designed for (design note 10.7). In
that run the final trim codes lie between 19 and 47, so no channel reached
the end of the trim range. The string of 64 res_high_po units draws
14.3 uA from the references at ss_3v0_m40c (outside the supply row), and
each end of the range loses about 0.7 mV across the benches' 50 Ohm
reference sources, which sets the output error at codes 0 and 255 (design
note 1.7). The four planted faults were caught: the interpolating buffer
sensing the bus behind its isolation resistor, in its schematic and layout
alike (buffer_phase_margin, and buffer_margin_drawn of its own
configuration), the missing vss track between the cx and cy straps of the
drawn channel (the channel's sampling_error), one string unit drawn at
twice its length in the DAC's schematic and layout (the model's INL, read
through the taps of the extracted DAC), and sample pulses that end on
clk_late (the logic bench).

The drawn channel passes on its own in signoff/channel.toml, and two
abutted channels drawn by the same script pass in
signoff/channel_pair.toml (Table 3, same run): zero DRC errors in the
kit's KLayout deck and in Magic's rules, LVS matches of 53 devices and
28 ports and of 106 devices and 47 ports, the sampling error of the
extracted channel alone, with the bus driven through the buffer's output
resistance and with CX and CY tested in turn, and the held capacitor of
one channel while its neighbour samples a full-scale step. The capacitances
come from the channel's merged extraction (commit 9618b86, design note 10).
The layout is in doc/channel_layout.png.

| Figure | Limit | Value | Where |
|---|---|---|---|
| Sampling error of the extracted channel, both lines, CX and CY | at most 1.5 mV | 0.495 mV | ff_3v6_105c |
| CX against CY at the same code and line (cx_cy_match) | at most 0.1 mV | 0.034 mV | ff_3v6_105c |
| Held capacitor moved by the neighbour's full-scale step (neighbour_coupling) | at most 0.2 mV | 0.015 mV | tt_3v3_27c |
| Channel width, the column pitch (channel_pitch) | at most 60 um | 60 um | |
| Channel area (channel_area) | at most 25,000 um2 | 19,974 um2 (60 um by 332.9 um) | |
| Gate node to vss, cx, cy, s2, d2 and the mux controls (fixed) | | 1.95 fF | extracted |
| Gate node to out (shield) | | 1.84 fF | extracted |
| CX to CY coupling | | 0.46 fF | extracted |
| Held CY of one channel to the neighbour's CX | | 0.11 fF | extracted pair |

The DAC, the interpolating buffer and the comparator pass on their own in
signoff/rdac.toml, signoff/interp_buffer.toml and signoff/comparator.toml
(Table 4, same run): zero DRC errors, LVS matches, a LEF abstract whose
size, pins and cover signoff checks, and one row on the extracted block
alone at every locked corner. The comparator's row runs four mismatch
samples at each corner. The layouts are in doc/rdac_layout.png,
doc/interp_buffer_layout.png and doc/comparator_layout.png.

| Figure | Limit | Value | Where |
|---|---|---|---|
| vh and vl settled 150 ns after code 0 to 128 and 255 to 128, buffer inputs as load (rdac_settling) | at most 0.1 mV | 0.076 mV | ss_3v0_m40c |
| Buffer phase margin, extracted, bare bus and settle-phase load (buffer_margin_drawn) | at least 45 deg | 59.6 deg | ff_3v6_105c, settle-phase load |
| Comparator residual offset after auto-zero, extracted, four samples a corner (comparator_residual) | at most 0.2 mV | 0.100 mV | ff_3v6_105c, sample 3 |
| DAC size and LVS | | 130.8 um by 153.2 um (20,073 um2), 240 devices and 38 ports | |
| Interpolating buffer size and LVS | | 274.6 um by 77.6 um (21,314 um2), 45 devices and 12 ports | |
| Comparator size and LVS | | 381.7 um by 80.6 um (30,772 um2), 59 devices and 24 ports | |

What is not met or not built is listed in `signoff/pending`, which
`make test` prints. It holds one row of the project's own. The
amplifier's rising slew is 2.72 V/us at the crossing of ss transistors,
-40 C and low resistors, below the 3 V/us that amp_slew holds at the
locked corners (make corners at commit 54bc49f, doc/corners.rst, design
note 10.7). In `make mc
SEED=7 N=8` at commit 6e10a18 every row held in all 24 slice samples, and
one sample at ss_3v0_m40c gave 3.04 mV of deviation, above the 3 mV
stretch (doc/mc.rst). That record precedes the drawn DAC, buffer and
comparator and the mult of merged devices (design note 6.9). Five slice
samples at ss_3v0_m40c run again on the drawn blocks gave 0.37 to 1.16 mV
of deviation (1.12 mV for sample 70005), and the whole record was not run
again. `make model-mc SEED=7 N=8` on the drawn blocks gave at most
0.247 LSB of INL and 0.042 mV of agreement, and the string's mismatch sets
the INL (doc/model.rst). The corner sweeps, the crossings, the mismatch
runs and the cold-to-hot trim run are recorded in doc/corners.rst,
doc/mc.rst and doc/drift.rst, the model in doc/model.rst, the logic bench in
doc/logic.rst and the flow in doc/flow.rst.

### Simulation time

The clean-clone run of `.ci/run` at commit 4e61b0f took 27 min 2 s of
wall time and 160 min 24 s of CPU time (user 159 min 8 s, system 1 min
16 s, from bash's `time`) on eight cores, with seven slice runs in parallel
and one ngspice thread each, within the 30 minutes and 180 CPU minutes of
the budget (at 65fbb22, with the same circuits, 28 min 32 s and 162 min
40 s). The margin is not wide, and the machine's speed moved from one run
to the next: two earlier clean-clone runs of the same circuits, with the
string fault not yet reaching its bench, took 193 CPU minutes and 31 min
52 s (commit aa4f4d5) and 184 CPU minutes and 29 min 29 s (commit d35af13),
their slice runs about 10 % longer each. One slice run at
ss_3v0_m40c without mismatch, with the DAC, buffer, channel and comparator
extracted, took 19.3 CPU minutes alone (commit 9157df2, /usr/bin/time of
signoff sim), within the 20 minutes allowed, against 19.1 to 19.3 minutes
with the channel alone extracted on the same day. The slice bench runs with
`.options klu xtrtol=7 chgtol=3e-15` (design notes 4.3 and 4.5), and its
level shifters are driven from the logic bridges through the output
resistance of a kit buffer rather than by 60 kit buffers (design note 4.6).
The model bench takes two to three CPU minutes at each corner, and the flow
about six.

## Set-up and use

Two commands set up and check the project on a machine that has the tools
listed below:

```
make typ                    # calibrate, then drive three lines at tt_3v3_27c
make test                   # build everything, run signoff on every configuration
```

The other targets are listed below. Those marked as outside CI record their
results in doc/, failures included.

```
make corners                # every bench at the locked and crossed corners (outside CI)
make mc SEED=7 N=8          # mismatch samples of the slice and sampling benches (outside CI)
make drift SEED=7           # trims found at -40 C, deviation read at 105 C (outside CI)
make layout                 # draw, extract and abstract the four drawn blocks and the channel pair with Magic
make drc lvs pex            # those checks of each drawn block's own configuration alone
make layout-png             # redraw the layout pictures doc/*_layout.png
make model                  # the model bench at tt_3v3_27c, against the transistors
make model-mc SEED=7 N=8    # the model bench on mismatch samples (outside CI)
make logic                  # the logic bench and the reset test
make flow                   # slice_ctrl through the OpenROAD flow
make flow-png               # redraw doc/slice_ctrl_layout.png
make datasheet              # doc/datasheet.md and its plots from the last make test
```

The configurations of the sweeps are in `sweeps/`, and their results in
`doc/corners.rst`, `doc/mc.rst`, `doc/drift.rst` and `doc/model.rst`.
`make model` prints the model's INL, its agreement with the transistors at
eight codes and on the channel's offset at trims 0, 32 and 63, and copies
the parameters of tt_3v3_27c to model/params (doc/model.rst). `make logic`
runs the self-checking bench around the model and the Icarus reset test of
slice_ctrl (doc/logic.rst). `make flow` takes slice_ctrl through
OpenROAD-flow-scripts (`$FLOW_HOME`, sky130hd) into build/flow and prints
its worst slacks and violations, as the flow bench of signoff/slice.toml
does (`doc/flow.rst`). `make datasheet` reads build/signoff/slice, which
`make test` leaves, and installs matplotlib into a virtual environment under
build/ for its plots.

`make typ CODES="0 255 128 37"` drives the given codes on the first line, and
the same codes turned by one and by two channels on the next two lines.
The deviation is printed only where a code of 0, 128 or 255 reaches all four
channels, and first_slot_bus_mv only where channels 0 and 3 hold the same
code on the third line (the second and third codes of CODES are equal).
`make test` is the command that CI runs (`.ci/run`).

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs the project's benches at the three corners, holds
each figure to the specification, and prints the open items of
`signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other tools: ngspice 45 (with XSPICE d_cosim and its Icarus bridge), xschem,
Icarus Verilog 13, Magic 8.3, netgen, KLayout, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Debian's time and
libjemalloc2, and the sky130A PDK under `$PDK_ROOT`. `make datasheet` also
needs Python's venv and matplotlib from PyPI.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | rdac, channel, channel pair and slice subcircuits above the leaves, and the column ladder |
| layout/ | one Magic script a drawn block (channel and abutted pair, rdac, interp_buffer, comparator) and the procedures they share, the extraction and LEF scripts, the script that puts each extracted netlist in a fixed order, and the KLayout script that draws the layout pictures |
| rtl/ | slice_ctrl, the control and calibration logic |
| model/ | the real-number SystemVerilog model, one module a block, and its parameters at tt_3v3_27c |
| flow/ | the OpenROAD flow script for slice_ctrl, its settings, constraints and report readers |
| benches/ | ngspice decks that signoff runs, the model bench and its decks, and the SystemVerilog logic benches |
| signoff/ | the slice's sign-off configuration, one configuration for each drawn block and for the channel pair, the locked limits and the pending list |
| sweeps/ | corner, crossed-corner, mismatch and cold-to-hot configurations that CI does not run, and the scripts that run and tabulate them |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| tests/flow/, tests/cases/flow/ | tests of the flow report readers and the reports they read |
| tests/model/, tests/cases/model/ | tests of the model bench's measurements and parameter files |
| tests/datasheet/ | tests of the datasheet generator's readers |
| tests/layout/, tests/cases/layout/ | tests of the extracted netlist's fixed order and the netlists they read |
| doc/ | datasheet and its generator and plots, design review, design notes, sweep records, the model, logic bench and flow, and the layout pictures |
