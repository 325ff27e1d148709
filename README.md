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

Table 1 gives the figures of one run of `.ci/run` (`make test`) on a clean
clone of commit 3380e09: `signoff run signoff/slice.toml` ended in SIGNOFF
OPEN, and `signoff run signoff/channel.toml` in SIGNOFF PASS. Each figure
is the worst over the corners tt_3v3_27c, ss_3v0_m40c and ff_3v6_105c, and
over two fixed mismatch seeds where the row has samples. In every bench the
channel (sampler, 2:1 mux and output amplifier) is the extracted layout,
capacitance only, and every other block is the schematic.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error at the far end, tt, no mismatch (function_typ) | at most 3.125 mV | 1.42 mV | tt_3v3_27c |
| Output error at the far end, every corner, mismatch (function) | at most 6.25 mV | 2.31 mV | ff_3v6_105c, seed 1 |
| Channel deviation after trim, codes 0, 128, 255 | at most 5 mV (stretch 3 mV) | 1.41 mV | ff_3v6_105c, seed 1 |
| Offset before trim (reported) | none | 16.5 mV | ss_3v0_m40c, seed 1 |
| Calibration time from reset release | at most 25 us | 18.1 us | every corner |
| Analog supply current while driving lines | at most 0.7 mA | 0.569 mA | tt_3v3_27c, seed 2 |
| Sampling error at codes 0, 64, 128, 192 and 255, previous line at the far end, and with the other capacitor moving | at most 1.5 mV | 0.42 mV | ss_3v0_m40c |
| Hold droop over 10 us | at most 1.5 mV | 0.11 mV | ff_3v6_105c |
| Far-end settling, full-scale step | at most 2.5 us (stretch 2.0 us) | 0.70 us | ss_3v0_m40c |
| Interpolating buffer phase margin | at least 45 deg | 61.8 deg | ff_3v6_105c |
| Output amplifier phase margin | at least 45 deg | 81.1 deg | ff_3v6_105c |
| INL from the model, model agreement, logic bench and reset, flow | see limits | not measured | not built yet |

The project holds some figures of its own in the same run (Table 2).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Trim range, code 32 to 0 and to 63 (trim_range_low, trim_range_high) | at least 25 mV | 27.4 mV | ss_3v0_m40c |
| Largest single trim step (trim_step) | at most 1 mV | 0.89 mV | ff_3v6_105c |
| Bus against its settled value as the sample switch opens (bus_settling) | at most 0.2 mV | 0.027 mV | ss_3v0_m40c |
| Level-shifter pull-down over pull-up current (level_shifter_drive) | at least 2 | 3.09 | ss_3v0_m40c |

The final trim codes of the six mismatch runs lie between 20 and 49, so no
channel reached the end of the trim range. The string of 64 res_high_po
units draws 14.3 uA from the references at ss_3v0_m40c (outside the supply
row), and each end of the range loses about 0.7 mV across the benches' 50 Ohm
reference sources, which sets the output error at codes 0 and 255 (design
note 1.7). The planted faults were caught:
the interpolating buffer sensing the bus behind its isolation resistor
(buffer_phase_margin) and the missing shield between the cx and cy straps
of the drawn channel (the channel's sampling_error).

The drawn channel passes on its own in signoff/channel.toml (Table 3):
zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS
match of 47 devices and 26 ports, and the sampling error of the extracted
channel alone, with the bus driven through the buffer's output resistance
and with CX and CY tested in turn. Its layout is in doc/channel_layout.png.

| Figure | Limit | Value | Where |
|---|---|---|---|
| Sampling error of the extracted channel, both lines, CX and CY | at most 1.5 mV | 0.58 mV | ff_3v6_105c |
| Channel area (channel.area_um2) | none | 95,730 um2 (1218 um by 78.6 um) | |
| Gate node to vss, cx, cy and the mux controls (fixed) | | 2.9 fF | extracted |
| Gate node to out (shield) | | 4.87 fF | extracted |
| CX to CY coupling | | 0.33 fF | extracted |

What is not met or not built is listed in `signoff/pending`, which
`make test` prints. The corner sweeps, the crossings, the mismatch runs and
the cold-to-hot trim run are recorded in doc/corners.rst, doc/mc.rst and
doc/drift.rst.

### Simulation time

The clean-clone run of `.ci/run` at commit 3380e09 took 20 min 13 s of
wall time and 135 min 48 s of CPU time (user 135 min 13 s, system 35 s,
from bash's `time`) on eight cores, with seven slice runs in parallel and
one ngspice thread each. The run before it, at 156dc69, took 18 min 8 s
and 122 min 20 s with the same figures. The slice bench runs with
`.options klu xtrtol=7 chgtol=1e-15` (design note 4.3). One slice run at
ss_3v0_m40c without mismatch took 13.3 CPU minutes at commit da85963 with
seven other runs beside it and 14.7 minutes at 156dc69 with two, within the
15 CPU minutes that the plan allows but with little margin, since the same
deck varies by about 10 % from run to run. Without the options the bench
took 30.9 CPU minutes on the first-cut circuit.

## Set-up and use

Two commands set up and check the project on a machine that has the tools
listed below:

```
make typ                    # calibrate, then drive three lines at tt_3v3_27c
make test                   # build everything, run signoff on every configuration
make corners                # every bench at the locked and crossed corners
make mc SEED=7 N=8          # mismatch samples of the slice and sampling benches
make drift SEED=7           # trims found at -40 C, deviation read at 105 C
```

`make corners`, `make mc` and `make drift` stay outside CI. Their
configurations are in `sweeps/`, and their results are recorded in
`doc/corners.rst`, `doc/mc.rst` and `doc/drift.rst`, failures included.

`make layout` draws the channel into build/layout/channel.gds with Magic,
and `make drc`, `make lvs` and `make pex` run those checks of
signoff/channel.toml alone. `make layout-png` redraws doc/channel_layout.png.

`make flow` takes slice_ctrl through OpenROAD-flow-scripts (`$FLOW_HOME`,
sky130hd) into build/flow and prints its worst slacks and violations, as the
flow bench of signoff/slice.toml does (`doc/flow.rst`). `make flow-png`
redraws doc/slice_ctrl_layout.png from its GDS.

`make typ CODES="0 255 128 37"` drives the given codes on the first line, and
the same codes turned by one and by two channels on the next two lines.
`make test` is the command that CI runs (`.ci/run`).

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs the project's benches at the three corners, holds
each figure to the specification, and prints the open items of
`signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other tools: ngspice 45 (with XSPICE d_cosim and its Icarus bridge), xschem,
Icarus Verilog 13, Magic 8.3, netgen, KLayout, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Debian's time and
libjemalloc2, and the sky130A PDK under `$PDK_ROOT`.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | rdac, channel and slice subcircuits above the leaves, and the column ladder |
| layout/ | the Magic script that draws the channel, its extraction script and the KLayout script that draws doc/channel_layout.png |
| rtl/ | slice_ctrl, the control and calibration logic |
| flow/ | the OpenROAD flow script for slice_ctrl, its settings, constraints and report readers |
| benches/ | ngspice decks that signoff runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | corner, crossed-corner, mismatch and cold-to-hot configurations that CI does not run, and the scripts that run and tabulate them |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| tests/flow/, tests/cases/flow/ | tests of the flow report readers and the reports they read |
| doc/ | design review, design notes, sweep records, the logic flow and the layout pictures |
