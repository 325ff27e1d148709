#!/usr/bin/env python3
# ============================================================================
# datasheet.py                 datasheet and plots from a signoff run
# ============================================================================
"""Write doc/datasheet.md and its plots from one run of `signoff run`.

usage: datasheet.py RUN [--mc doc/mc_table.rst] [--pending signoff/pending]
                        [--commit C] [--out doc]

RUN is the folder that `signoff run signoff/slice.toml` leaves
(build/signoff/slice). Every input must be there and parse, or nothing is
written.
"""

import argparse
import csv
import glob
import os
import re
import sys

CORNERS = ["tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_105c"]
LSB_MV = 3.125


class DataError(Exception):
    pass


# ---------------------------------------------------------------- readers
def read_table(path):
    """Rows of signoff's spec/table.md as dicts keyed by its header."""
    if not os.path.exists(path):
        raise DataError(f"no table {path}")
    lines = [l.strip() for l in open(path) if l.strip().startswith("|")]
    if len(lines) < 3:
        raise DataError(f"{path}: no table rows")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head[:2] != ["Row", "Limit"] or "Status" not in head:
        raise DataError(f"{path}: unexpected header {head}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].replace(" ", "")):
        raise DataError(f"{path}: no separator line")
    rows = []
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise DataError(f"{path}: row with {len(cells)} cells: {line}")
        rows.append(dict(zip(head, cells)))
    return head, rows


def read_values(path):
    """signoff's spec/values.csv: row, where, value, unit, netlist."""
    if not os.path.exists(path):
        raise DataError(f"no values {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    need = {"row", "where", "value", "unit", "netlist"}
    if not rows or not need <= set(rows[0]):
        raise DataError(f"{path}: missing columns or rows")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DataError(f"{path}: value '{row['value']}' of {row['row']} is not a number")
    return rows


SAMPLING_CODE = re.compile(r"^code (\d+), other capacitor moved (\d)")
SAMPLING_ERROR = re.compile(r"^error_mv = (\S+)$")


def sampling_errors(log):
    """(code, moved, error in mV) from a sampling bench log, in order."""
    text = open(log).read().splitlines()
    out, pending = [], None
    for line in text:
        match = SAMPLING_CODE.match(line)
        if match:
            if pending is not None:
                raise DataError(f"{log}: code {pending[0]} has no error_mv")
            pending = (int(match.group(1)), int(match.group(2)))
            continue
        match = SAMPLING_ERROR.match(line)
        if match:
            if pending is None:
                raise DataError(f"{log}: error_mv with no code line")
            try:
                value = float(match.group(1))
            except ValueError:
                raise DataError(f"{log}: unparsed error_mv '{match.group(1)}'")
            out.append(pending + (value,))
            pending = None
    if pending is not None or not out:
        raise DataError(f"{log}: no complete code and error pairs")
    return out


def read_wave(path):
    """Two columns (time, volts) as written by ngspice's wrdata."""
    times, volts = [], []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected two columns")
        times.append(float(fields[0]))
        volts.append(float(fields[1]))
    if len(times) < 10:
        raise DataError(f"{path}: too few points")
    return times, volts


def read_mc_table(path):
    """Slice samples of doc/mc_table.rst: corner, sample, offsets, trims, deviation."""
    if not os.path.exists(path):
        raise DataError(f"no mismatch table {path}")
    lines = open(path).read().splitlines()
    try:
        start = lines.index("slice")
    except ValueError:
        raise DataError(f"{path}: no slice section")
    runs = next((l for l in lines[start:] if l.startswith("Runs:")), None)
    cells = []
    for line in lines[start:]:
        if line and not line.startswith(" ") and line not in ("slice",) and not line.startswith("~") \
                and not line.startswith("Runs:") and not line.startswith(".."):
            break
        match = re.match(r"^   [* ] - (.*)$", line)
        if match:
            cells.append(match.group(1).strip())
    if len(cells) < 12 or len(cells) % 6:
        raise DataError(f"{path}: slice table has {len(cells)} cells")
    header, body = cells[:6], cells[6:]
    if header[0] != "Corner" or not header[2].startswith("Offset before trim"):
        raise DataError(f"{path}: unexpected slice header {header}")
    samples = []
    for i in range(0, len(body), 6):
        corner, sample, offsets, trims, deviation = body[i:i + 5]
        try:
            samples.append({
                "corner": corner, "sample": sample,
                "offsets": [float(v) for v in offsets.split(",")],
                "trims": [int(v) for v in trims.split(",")],
                "deviation": float(deviation),
            })
        except ValueError:
            raise DataError(f"{path}: unparsed slice row {body[i:i + 6]}")
        if len(samples[-1]["offsets"]) != 4 or len(samples[-1]["trims"]) != 4:
            raise DataError(f"{path}: a slice row without four channels")
    return samples, (runs or "").replace("Runs:", "").strip()


def read_model_lines(path):
    """Far-end outputs of the four channels against code, from the model bench."""
    lines = [l for l in open(path).read().splitlines() if l.strip()]
    if not lines or lines[0] != "code_ch0,out0_v,code_ch1,out1_v,code_ch2,out2_v,code_ch3,out3_v":
        raise DataError(f"{path}: not the model's CSV of driven lines")
    channels = [{} for _ in range(4)]
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != 8:
            raise DataError(f"{path}: row of {len(words)} fields: {line}")
        try:
            for ch in range(4):
                channels[ch][int(words[2 * ch])] = float(words[2 * ch + 1])
        except ValueError:
            raise DataError(f"{path}: row is not numbers: {line}")
    for ch, outputs in enumerate(channels):
        if sorted(outputs) != list(range(256)):
            raise DataError(f"{path}: channel {ch} does not hold exactly codes 0 to 255")
    return [[outputs[code] for code in range(256)] for outputs in channels]


def inl_dnl(volts):
    """INL and DNL in LSB against the line through codes 0 and 255."""
    step = (volts[255] - volts[0]) / 255
    if step <= 0:
        raise DataError("output does not rise from code 0 to code 255")
    inl = [(v - (volts[0] + step * code)) / step for code, v in enumerate(volts)]
    dnl = [(volts[code] - volts[code - 1]) / step - 1 for code in range(1, 256)]
    return inl, dnl


# ---------------------------------------------------------------- plots
def plots(run, out, commit, mc_samples, mc_runs, plt):
    made = []
    spec = os.path.join(run, "spec")

    # model linearity
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for colour, corner in zip(("C0", "C1", "C2"), CORNERS):
        found = sorted(glob.glob(os.path.join(spec, "model", corner, "**", "model_lines.csv"), recursive=True))
        if not found:
            raise DataError(f"no model_lines.csv for {corner} under {spec}/model")
        for ch, volts in enumerate(read_model_lines(found[0])):
            inl, dnl = inl_dnl(volts)
            top.plot(range(256), inl, ".", ms=1.5, color=colour, label=corner if ch == 0 else None)
            bottom.plot(range(1, 256), dnl, ".", ms=1.5, color=colour)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=7, ncol=3, markerscale=4)
    top.set_title(f"Model, nominal devices, four channels a corner, signoff run at {commit}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "inl_dnl.png"), dpi=90)
    plt.close(fig)
    made.append("inl_dnl.png")

    # far-end settling at the slow corner
    wave = os.path.join(spec, "settling", "ss_3v0_m40c", "settling_far.txt")
    if not os.path.exists(wave):
        raise DataError(f"no settling waveform {wave}")
    times, volts = read_wave(wave)
    fig, (axis, error) = plt.subplots(2, 1, figsize=(6.4, 4.2))
    axis.plot([t * 1e6 for t in times], volts, lw=1.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("far end (V)")
    axis.set_xlim(2.5, 15)
    axis.grid(alpha=0.3)
    axis.set_title(f"Extracted channel and ladder, ss_3v0_m40c, signoff run at {commit}", fontsize=9)
    # error against the value 6 us after each hand-over, as the bench reads it
    for start, end, label in ((3.005e-6, 9.0e-6, "rising"), (9.005e-6, 15.0e-6, "falling")):
        final = next(v for t, v in zip(times, volts) if t >= end)
        after = [(t - start, abs(v - final)) for t, v in zip(times, volts) if start <= t <= end]
        error.semilogy([t * 1e6 for t, e in after], [max(e * 1e3, 1e-3) for t, e in after], lw=1.0, label=label)
    error.axhline(1.5, color="k", lw=0.8, ls="--")
    error.set_xlim(0, 3)
    error.set_ylim(1e-2, 1e3)
    error.set_xlabel("time after the hand-over (us)")
    error.set_ylabel("|error| (mV)")
    error.legend(fontsize=7)
    error.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "settling.png"), dpi=100)
    plt.close(fig)
    made.append("settling.png")

    # sampling error against code
    fig, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner in CORNERS:
        log = os.path.join(spec, "sampling", corner, "run.log")
        if not os.path.exists(log):
            raise DataError(f"no sampling log {log}")
        points = sampling_errors(log)
        for moved, marker in ((0, "o"), (1, "s")):
            chosen = [(c, e) for c, m, e in points if m == moved]
            if chosen:
                axis.plot([c for c, e in chosen], [e for c, e in chosen], marker=marker, lw=0.8,
                          label=f"{corner}" + (", other capacitor moving" if moved else ""))
    axis.axhline(1.5, color="k", lw=0.8, ls="--")
    axis.set_xlabel("code")
    axis.set_ylabel("|sampling error| (mV)")
    axis.set_ylim(0, 1.6)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(f"Extracted rdac, buffer and channel, signoff run at {commit}", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "sampling_error.png"), dpi=100)
    plt.close(fig)
    made.append("sampling_error.png")

    # offsets before trim and deviation after it
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for corner in CORNERS:
        rows = [s for s in mc_samples if s["corner"] == corner and s["sample"] != "nominal"]
        offsets = [o for s in rows for o in s["offsets"]]
        left.plot(offsets, [corner] * len(offsets), "|", ms=12)
        right.plot([s["deviation"] for s in rows], [corner] * len(rows), "o")
    left.set_xlabel("channel offset before trim (mV)")
    right.set_xlabel("deviation after trim (mV)")
    right.axvline(5.0, color="k", lw=0.8, ls="--")
    right.set_yticklabels([])
    for axis in (left, right):
        axis.grid(alpha=0.3)
    fig.suptitle(f"Whole slice, extracted channel, make mc SEED=7 N=8 ({mc_runs})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "offsets.png"), dpi=100)
    plt.close(fig)
    made.append("offsets.png")
    return made


# ---------------------------------------------------------------- text
def markdown_table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write_datasheet(run, out, commit, verdict, head, rows, pending, mc_runs):
    table = markdown_table(head, [[r[h] for h in head] for r in rows])
    pending_rows = [l for l in pending if l.strip() and not l.startswith("#")]
    if pending_rows:
        pending_text = ("The pending list committed with this datasheet (signoff/pending) holds the\n"
                        "following rows, which stand open:\n\n"
                        + "\n".join(f"    {l.rstrip()}" for l in pending_rows))
    else:
        pending_text = ("The pending list committed with this datasheet (signoff/pending) holds no\n"
                        "rows: every row of the specification is built and met in the run above.")
    text = f"""<!-- ========================================================================
     datasheet.md              lladrv slice datasheet
     ======================================================================== -->

<!-- Generated by doc/datasheet.py (make datasheet) from the signoff run in
     build/signoff/slice at commit {commit}. Do not edit; rerun the make
     target. -->

# lladrv slice datasheet

## 1. Design

The lladrv slice drives four AMOLED columns from one shared 8-bit DAC in
SKY130. A two-stage 6-bit resistor string and a 2-bit interpolating buffer
set the bus, and each channel samples the bus in its own 200 ns slot onto
one of two MIM hold capacitors while the other drives the channel's output
amplifier for the whole line. The amplifier drives a five-section column
ladder of 10 kOhm and 20 pF. At reset release the logic trims the offset
of each amplifier against the DAC at mid code, one channel after another,
through one shared comparator. The analog blocks run from vdda (3.0 to
3.6 V) and the logic from vddl (1.62 to 1.98 V). The output range is 0.5
to 1.3 V, 3.125 mV a code.

## 2. Operating corners

The figures below are the worst over the following corners, and over two
fixed mismatch seeds where a row has samples.

| Corner | Process | vdda (V) | vddl (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| tt_3v3_27c | tt | 3.3 | 1.8 | 27 | typical |
| ss_3v0_m40c | ss | 3.0 | 1.62 | -40 | high |
| ff_3v6_105c | ff | 3.6 | 1.98 | 105 | low |

## 3. Performance

The table is signoff's own table of the run (spec/table.md), whose verdict
was {verdict}. It comes from `signoff run signoff/slice.toml` at commit
{commit}. In every slice bench the blocks of the signal path (rdac,
interp_buffer, the channel and the comparator) are extracted layouts,
capacitance only, and the level shifters, the bias block and clock_delay
are schematics with estimated wire loads; signoff's Status column calls all
of these "on the schematic". The INL and model agreement
rows come from the real-number model, and the logic and flow rows from the
RTL and its routed netlist.

{table}

## 4. Linearity

Figure 1 shows the INL and DNL of the model's four channels over all 256
codes at the three corners, with each corner's string taps, interpolation
weights, pedestals and offsets taken from that corner's block simulations in
the same run. INL is measured against the line through the far-end outputs
at codes 0 and 255. Odd codes are sampled on CY and even codes on CX in this
run, and the drawn CY holds 0.3 to 0.6 mV lower than CX, which shows as the
fine comb of the DNL.

![INL and DNL](inl_dnl.png)

## 5. Settling

Figure 2 shows the far end of the column ladder at ss_3v0_m40c while the
extracted channel hands over from the 0.5 V capacitor to the 1.3 V one
at 3 us and back at 9 us, and below it the error against the value 6 us
after each hand-over, which the settling bench reads (settling bench of the
same run). The dashed line is the 1.5 mV band.

![Far-end settling](settling.png)

## 6. Sampling error

Figure 3 shows the magnitude of the sampling error at codes 0, 64, 128,
192 and 255 at the three corners (sampling bench of the same run: extracted
rdac, interpolating buffer and channel, previous line at the far end of the
range). The dashed line is the 1.5 mV limit.

![Sampling error against code](sampling_error.png)

## 7. Offsets and calibration

Figure 4 shows each channel's offset before trim and the channel-to-channel
deviation after trim for the mismatch samples of `make mc SEED=7 N=8`
({mc_runs}), on the whole slice with the extracted channel and the other
blocks as schematics. It is drawn from the committed table
doc/mc_table.rst, not from the signoff run, and those samples were run
before the extraction gave merged devices their mult, so the channel's
mismatch in them is overstated (design note 6.9). The dashed line is the
5 mV deviation limit.

![Offsets before and deviation after trim](offsets.png)

## 8. Layout

Figures 5 to 8 are the four drawn blocks of the signal path (make
layout-png). The channel holds its two hold capacitors in common centroid
with their dummy units, and the amplifier's input pair as ABBA islands
(60 um by 332.9 um). The DAC's string is a serpentine of 64 units with
dummies at both ends of every row, each row above the stage-1 gates that its
taps feed (130.8 um by 153.2 um). The buffer's four input pairs are one
common-centroid row of islands (274.6 um by 77.6 um), and the comparator's
preamp and latch input pairs are in common centroid, with its 4:1 mux on
equal paths (381.7 um by 80.6 um). Each block has a LEF abstract that
`make layout` writes beside its GDS.

![Channel layout](channel_layout.png)

![DAC layout](rdac_layout.png)

![Interpolating buffer layout](interp_buffer_layout.png)

![Comparator layout](comparator_layout.png)

## 9. Open items

{pending_text}
"""
    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--mc", default="doc/mc_table.rst")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet: matplotlib is not installed", file=sys.stderr)
        return 1
    try:
        head, rows = read_table(os.path.join(args.run, "spec", "table.md"))
        read_values(os.path.join(args.run, "spec", "values.csv"))
        report = os.path.join(args.run, "report.json")
        if not os.path.exists(report):
            raise DataError(f"no {report}")
        import json
        verdict = json.load(open(report)).get("verdict")
        if verdict not in ("PASS", "OPEN"):
            raise DataError(f"the run's verdict is {verdict}, not PASS or OPEN")
        samples, mc_runs = read_mc_table(args.mc)
        plots(args.run, args.out, args.commit, samples, mc_runs, plt)
        write_datasheet(args.run, args.out, args.commit, "SIGNOFF " + verdict, head, rows,
                        open(args.pending).read().splitlines(), mc_runs)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
