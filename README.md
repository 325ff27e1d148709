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

The table gives the figures of one run of `make test` on a clean clone
(`signoff run signoff/slice.toml`, SIGNOFF OPEN), worst
case over the corners tt_3v3_27c, ss_3v0_m40c and ff_3v6_105c, and over two
fixed mismatch seeds where the row has samples. Every figure in it comes
from the schematic, because the slice benches do not simulate the drawn
channel yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error at the far end, tt, no mismatch (function_typ) | at most 3.125 mV | 0.81 mV | tt_3v3_27c |
| Output error at the far end, every corner, mismatch (function) | at most 6.25 mV | 2.36 mV | ss_3v0_m40c, seed 2 |
| Channel deviation after trim, codes 0, 128, 255 | at most 5 mV (stretch 3 mV) | 1.63 mV | ss_3v0_m40c, seed 1 |
| Offset before trim (reported) | none | 13.4 mV | ss_3v0_m40c, seed 1 |
| Calibration time from reset release | at most 25 us | 22.9 us | every corner |
| Analog supply current while driving lines | at most 0.7 mA | 0.625 mA | tt_3v3_27c, seed 2 |
| Sampling error at codes 0, 64, 128, 192 and 255, previous line at the far end | at most 1.5 mV | 0.63 mV | ff_3v6_105c |
| Hold droop over 10 us | at most 1.5 mV | 0.069 mV | ff_3v6_105c |
| Far-end settling, full-scale step | at most 2.5 us (stretch 2.0 us) | 0.67 us | ss_3v0_m40c |
| Interpolating buffer phase margin | at least 45 deg | 61 deg | ff_3v6_105c |
| Output amplifier phase margin | at least 45 deg | 84 deg | ff_3v6_105c |
| INL from the model, model agreement, logic bench and reset, flow | see limits | not measured | not built yet |

The drawn channel is signed off on its own by `signoff run
signoff/channel.toml` (SIGNOFF PASS): zero DRC errors in the kit's KLayout
deck and in Magic's rules, an LVS match of 47 devices and 26 ports, and the
figure below from the extracted layout (capacitance only, no mismatch). The
channel's sampling bench drives the bus through the buffer's output
resistance and adds a second line in which the other capacitor swings full
scale while the tested one holds, for CX and for CY in turn.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Sampling error of the extracted channel, codes 0, 64, 128, 192 and 255, both lines, CX and CY | at most 1.5 mV | 0.58 mV | ff_3v6_105c |
| Channel area (figure) | none | 95,730 um2 (1218 um by 78.6 um) | |

signoff/slice.toml now lists the drawn channel, so its sampling, droop,
settling, loop and trim sweep benches simulate the extracted channel with
the other blocks as schematics. Runs of each with `signoff sim` at the three
locked corners without mismatch met every row (worst: sampling error
0.78 mV at ss_3v0_m40c, droop 0.110 mV at ff_3v6_105c, settling 0.70 us at
ss_3v0_m40c, phase margin 81.1 deg at ff_3v6_105c, trim range 27.4 mV and
step 0.89 mV). The slice bench has not run on it yet, so the first table
above is still from the schematic.

The final trim codes of the six mismatch runs lie between 15 and 45, so no
channel reached the end of the trim range. What is not met or not built is
listed in `signoff/pending`, which `make test` prints.

### Simulation time

The slice bench (calibration and four lines, 44 us) took 48.6 and 49.5
minutes of wall time for its two runs at ss_3v0_m40c in that signoff run,
with seven slice runs sharing eight cores and one ngspice thread each. That
is over the 15 CPU minutes that the plan allows, and stands in
`signoff/pending`. The whole `make test` took 52 minutes of wall time.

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
signoff/channel.toml alone.

`make typ CODES="0 255 128 37"` drives the given codes on the first line, and
the same codes turned by one and by two channels on the next two lines.
`make test` is the command that CI runs (`.ci/run`).

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs the project's benches at the three corners, holds
each figure to the specification, and prints the open items of
`signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other tools: ngspice 45 (with XSPICE d_cosim and its Icarus bridge), xschem,
Icarus Verilog 13, Magic 8.3, and the sky130A PDK under `$PDK_ROOT`.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | rdac, channel and slice subcircuits above the leaves, and the column ladder |
| layout/ | the Magic script that draws the channel |
| rtl/ | slice_ctrl, the control and calibration logic |
| benches/ | ngspice decks that signoff runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | corner, crossed-corner and mismatch sweep configurations that CI does not run, and the script that runs and tabulates them |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes and the attempts behind any unmet row |
