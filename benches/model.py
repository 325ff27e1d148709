#!/usr/bin/env python3
# ============================================================================
# model.py                     model bench: parameters, INL and agreement
# ============================================================================

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_measure as measure
from model_measure import MeasureError, need

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- settings
# Every table of the model is taken at these levels, and the dynamic run
# samples the codes that stand for them (code 255 gives 1.297 V).
LEVELS_V = [0.5, 0.7, 0.9, 1.1, 1.3]
LEVEL_CODES = [0, 64, 128, 192, 255]
MID_LEVEL = 2

# Both ends, mid-scale and every interpolation step (code mod 4)
COMPARE_CODES = [0, 37, 66, 103, 128, 161, 222, 255]
TRIM_CODE = 128
TRIMS = [0, 32, 63]

EDGE_S = 1e-9
SOURCE_OHM = 1000
PERIOD_S = 200e-9
LATE_S = 5e-9
CAPACITORS = ["cx", "cy"]
SIMULTANEOUS = 2


# ---------------------------------------------------------------- control word
def control_word(code, sx=0, sy=0, mx=0, my=0, trim=32):
    """The ctl word of slice_ctrl with channel 0 alone switching."""
    interp = (1 << (code & 3)) - 1
    return ((1 << (code >> 5)) | (1 << ((code >> 2) & 7)) << 8 | interp << 16
            | sx << 19 | sy << 23 | mx << 27 | my << 28 | trim << 36)


SIGNALS = ([(f"m{j}", f"mb{j}", j) for j in range(8)] + [(f"l{j}", f"lb{j}", 8 + j) for j in range(8)]
           + [(f"i{j}", f"ib{j}", 16 + j) for j in range(3)]
           + [("sx", "sxb", 19), ("sy", "syb", 23), ("mx", "mxb", 27), ("my", "myb", 28)]
           + [(f"t{j}", f"tb{j}", 36 + j) for j in range(6)])


class Sequence:
    """Control words at times, and labelled read times."""

    def __init__(self):
        self.words, self.reads = [], []

    def at(self, time, **fields):
        last = dict(self.words[-1][1]) if self.words else {}
        last.update(fields)
        self.words.append((time, last))

    def read(self, time, label):
        self.reads.append((time, label))

    def stimulus(self, vdd):
        """One PWL source a control and one for its complement, each behind
        SOURCE_OHM, with EDGE_S edges."""
        words = [(time, control_word(**fields)) for time, fields in self.words]
        lines = []
        for name, complement, bit in SIGNALS:
            for node, high in ((name, 1), (complement, 0)):
                level = [vdd if ((word >> bit) & 1) == high else 0.0 for _, word in words]
                points = [f"0 {level[0]:g}"]
                for index in range(1, len(words)):
                    if level[index] != level[index - 1]:
                        time = words[index][0]
                        points += [f"{time:.6g} {level[index - 1]:g}", f"{time + EDGE_S:.6g} {level[index]:g}"]
                lines.append(f"v{node} {node}_drive 0 pwl({' '.join(points)})")
                lines.append(f"r{node} {node}_drive {node} {SOURCE_OHM}")
        return "\n".join(lines) + "\n"

    def played(self):
        events = [(time, f"word {control_word(**fields):015x}") for time, fields in self.words]
        events += [(time, f"read {label}") for time, label in self.reads]
        events.sort(key=lambda event: event[0])
        return "".join(f"{time * 1e9:.3f} {text}\n" for time, text in events)

    def stop(self):
        return max(time for time, _ in self.words + self.reads) + 50e-9

    @staticmethod
    def joined(parts):
        """One sequence of several, each moved to its origin. Every word
        holds the whole control state, so each part starts from its own."""
        whole = Sequence()
        for origin, part in parts:
            whole.words += [(origin + time, fields) for time, fields in part.words]
            whole.reads += [(origin + time, label) for time, label in part.reads]
        return whole


# ---------------------------------------------------------------- static run
# The settled levels come from the same DAC, buffer and channel as the
# dynamic and comparison runs, so that a mismatch sample gives the model the
# devices that it is compared with. CX tracks the bus and drives the gate
# throughout. Code 4k puts tap k on vl and tap k + 1 on vh, so the taps are
# read through the DAC's own muxes. Each level then takes the four
# interpolation steps, and code 128 the trims 24 and 40. Code 252 stands for
# the top level, since vl reaches no higher than tap 63.
TAP_DWELL_S = 0.25e-6
STEP_DWELL_S = 0.5e-6
TRIM_DWELL_S = 1.5e-6
STATIC_CODES = [0, 64, 128, 192, 252]
STATIC_TRIMS = [24, 40]


def static_sequence():
    sequence = Sequence()
    time = 0.0
    for tap in range(64):
        sequence.at(time, code=4 * tap, sx=1, sy=0, mx=1, my=0, trim=32)
        time += TAP_DWELL_S
        sequence.read(time - 2e-9, f"tap{tap}")
    for code in STATIC_CODES:
        for steps in range(4):
            sequence.at(time, code=code + steps)
            time += STEP_DWELL_S
            sequence.read(time - 2e-9, f"level{code}_step{steps}")
    for trim in STATIC_TRIMS:
        sequence.at(time, code=128, trim=trim)
        time += TRIM_DWELL_S
        sequence.read(time - 2e-9, f"trim{trim}")
    return sequence


def static_parameters(columns, reads):
    times = columns["time"]
    value = {}
    for time, label in reads:
        for node in ("vl", "vh", "bus", "out", "gate"):
            value[label, node] = measure.value_at(times, columns[f"v({NODES[node]})"], time)
    found = {f"tap_v_{tap}": value[f"tap{tap}", "vl"] for tap in range(64)}
    found["tap_v_64"] = value["tap63", "vh"]
    weights = [[], [], []]
    for level, code in enumerate(STATIC_CODES):
        flat = value[f"level{code}_step0", "bus"]
        found[f"buffer_offset_v_{level}"] = flat - value[f"level{code}_step0", "vl"]
        for steps in (1, 2, 3):
            unit = value[f"level{code}_step{steps}", "vh"] - value[f"level{code}_step{steps}", "vl"]
            weights[steps - 1].append((value[f"level{code}_step{steps}", "bus"] - flat) / unit)
        found[f"amp_offset_v_{level}"] = value[f"level{code}_step3", "out"] - value[f"level{code}_step3", "gate"]
    for steps in (1, 2, 3):
        found[f"interp_weight_{steps}"] = sum(weights[steps - 1]) / len(weights[steps - 1])
    offsets = [value[f"trim{trim}", "out"] - value[f"trim{trim}", "gate"] for trim in STATIC_TRIMS]
    found["trim_step_v"] = (offsets[1] - offsets[0]) / (STATIC_TRIMS[1] - STATIC_TRIMS[0])
    return found


# ---------------------------------------------------------------- dynamic run
# Ten phases of 1.6 us. In each, one capacitor samples a level code in the
# first slot and takes over the amplifier gate 0.6 us after the phase starts,
# CX in even phases and CY in odd ones. Each capacitor meets every level, and
# the gate comes to it from above and from below.
PHASE_S = 1.6e-6
FIRST_PHASE_S = 0.3e-6
HANDOVER_S = 0.6e-6
PHASE_CODES = [255, 0, 128, 64, 0, 255, 192, 128, 64, 192]


def phase_start(phase):
    return FIRST_PHASE_S + phase * PHASE_S


def dynamic_sequence():
    sequence = Sequence()
    sequence.at(0.0, code=0, sx=1, sy=1, mx=0, my=1)
    for phase, code in enumerate(PHASE_CODES):
        start, on_x = phase_start(phase), phase % 2 == 0
        sequence.at(start, sx=0, sy=0)
        sequence.at(start + PERIOD_S + LATE_S, code=code, sx=int(on_x), sy=int(not on_x))
        sequence.at(start + 2 * PERIOD_S, sx=0, sy=0)
        sequence.at(start + HANDOVER_S, mx=0, my=0)
        sequence.at(start + HANDOVER_S + LATE_S, mx=int(on_x), my=int(not on_x))
    sequence.at(phase_start(len(PHASE_CODES)))
    return sequence


def dynamic_parameters(columns, origin):
    # Times of the dynamic sequence, which starts at origin in the run
    times = [time - origin for time in columns["time"]]
    bus, gate, out = columns["v(bus)"], columns[f"v({NODES['gate']})"], columns["v(out)"]
    caps = [columns[f"v({NODES['cx']})"], columns[f"v({NODES['cy']})"]]
    at = lambda values, time: measure.value_at(times, values, time)
    found = {}

    # Pedestal as each sample switch opens, against the bus before it opened,
    # and the hand-over, with the gate read at the end of the phase
    rows = [[], []]
    for phase, code in enumerate(PHASE_CODES):
        start, side = phase_start(phase), phase % 2
        opened, before = start + 2 * PERIOD_S, start + HANDOVER_S - 2e-9
        pedestal = at(caps[side], opened + 150e-9) - at(bus, opened - 2e-9)
        found[f"{CAPACITORS[side]}_pedestal_v_{LEVEL_CODES.index(code)}"] = pedestal
        held = at(caps[side], before)
        rows[side].append((at(gate, before), held, at(gate, start + PHASE_S - 10e-9) - held))
    for side, name in enumerate(CAPACITORS):
        share, handover, per_v = measure.handover_fit(rows[side], LEVELS_V[MID_LEVEL])
        found.update({f"{name}_share_ratio": share, f"{name}_handover_v": handover, f"{name}_handover_per_v": per_v})

    # Bus: full-scale rise in phase 0 and fall in phase 1, within the slot
    taus = []
    for phase, name in ((0, "buffer_rise_v_per_s"), (1, "buffer_fall_v_per_s")):
        start = phase_start(phase) + PERIOD_S + LATE_S
        found[name], tau = measure.step_response(times, bus, start, phase_start(phase) + 2 * PERIOD_S - 2e-9)
        taus.append(tau)
    found["buffer_tau_s"] = sum(taus) / len(taus)

    # Sample switch: how much later the capacitor than the bus stays within
    # 1 mV of its final value. For a switch much faster than the buffer this
    # is the switch's own time constant.
    delays = []
    for phase in (0, 1):
        start = phase_start(phase) + PERIOD_S + LATE_S
        stop = phase_start(phase) + 2 * PERIOD_S - 2e-9
        cap = caps[phase % 2]
        bus_done = measure.last_outside(times, bus, at(bus, stop), 1e-3, start, stop)
        cap_done = measure.last_outside(times, cap, at(cap, stop), 1e-3, start, stop)
        delays.append(cap_done - bus_done)
    found["sample_tau_s"] = max(sum(delays) / len(delays), 0.5e-9)

    # Amplifier near end: full-scale rise in phase 0 and fall in phase 1
    taus = []
    for phase, name in ((0, "amp_rise_v_per_s"), (1, "amp_fall_v_per_s")):
        start = phase_start(phase) + HANDOVER_S
        found[name], tau = measure.step_response(times, out, start, phase_start(phase + 1) - 10e-9)
        taus.append(tau)
    found["amp_tau_s"] = sum(taus) / len(taus)

    # Droop of CX in phase 1 and of CY in phase 2, each idle after it has
    # handed over the gate
    rates = []
    for phase in (1, 2):
        first, last = phase_start(phase) + HANDOVER_S + 0.2e-6, phase_start(phase + 1) + PERIOD_S
        cap = caps[(phase + 1) % 2]
        rates.append((at(cap, last) - at(cap, first)) / (last - first))
    found["droop_v_per_s"] = sum(rates) / len(rates)
    return found


# ---------------------------------------------------------------- comparison run
# Each case starts with both capacitors tracking the far end of the range
# and CY driving, as two far-end lines leave them. CX samples the code in
# the first slot of the next line and drives from the line after, and the
# far end and the bus are read 3 us into that line.
CASE_S = 5.7e-6
LEAD_S = 2e-6
# Reads after the hand-over that show the model's timing, reported only
EARLY_READS_S = [0.5e-6, 1e-6]


def compare_cases():
    return [(code, 32) for code in COMPARE_CODES] + [(TRIM_CODE, trim) for trim in TRIMS if trim != 32]


def compare_sequence():
    sequence = Sequence()
    for case, (code, trim) in enumerate(compare_cases()):
        start = LEAD_S + case * CASE_S
        far = 255 if code < 128 else 0
        if case == 0:
            sequence.at(0.0, code=far, sx=1, sy=1, mx=0, my=1, trim=trim)
        else:
            sequence.at(start - 1.6e-6, code=far, sx=1, sy=1, mx=0, trim=trim)
            sequence.at(start - 1.6e-6 + LATE_S, my=1)
        sequence.at(start, sx=0, sy=0)
        sequence.at(start + PERIOD_S + LATE_S, code=code, sx=1)
        sequence.at(start + 2 * PERIOD_S, sx=0)
        sequence.at(start + 1e-6, my=0)
        sequence.at(start + 1e-6 + LATE_S, mx=1)
        for after in EARLY_READS_S:
            sequence.read(start + 1e-6 + after, f"code{code}_trim{trim}_after{round(after * 1e9)}ns")
        sequence.read(start + 4e-6, f"code{code}_trim{trim}")
    return sequence


# ---------------------------------------------------------------- decks
def deck(body_path, header, netlist, extra="", control=""):
    lines = pathlib.Path(body_path).read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    return (f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{extra}{body}\n{control}.end\n")


def run_child(command, folder, name):
    """Run a tool with its output in NAME.log, keep the CPU seconds that it
    used in CPU_SECONDS, and return its exit code."""
    with open(folder / f"{name}.log", "w") as log:
        child = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    return child.returncode


CPU_SECONDS = {}


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    code = run_child(["ngspice", "-b", f"{name}.sp"], folder, name)
    if code != 0:
        raise MeasureError(f"ngspice {name} exited with {code}; see {folder / name}.log")
    try:
        return measure.log_values((folder / f"{name}.log").read_text(errors="replace"))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def channel_nodes(netlist_text):
    """Node names inside the channel, drawn (flattened) or schematic."""
    body = re.search(r"(?ims)^\.subckt channel\b.*?^\.ends", netlist_text)
    if body is None:
        raise MeasureError("the netlist holds no channel")
    inner = "xch.xsampler_" if re.search(r"\bxsampler_cx\b", body[0]) else "xch.xsampler."
    return {"vl": "vl", "vh": "vh", "bus": "bus", "out": "out", "far": "far",
            "gate": "xch.gate", "cx": inner + "cx", "cy": inner + "cy"}


NODES = {}


def transient_control(stop, data, step):
    saved = " ".join(f"v({node})" for node in NODES.values())
    # The deck's .save names the drawn channel's nets, so the schematic's are
    # saved here too.
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"save {saved}\ntran {step:g} {stop:.6g}\nwrdata {data} {saved}\nrusage all\n.endc\n")


# ---------------------------------------------------------------- parameters
def ladder_values():
    """Section resistance and capacitance of the column ladder, all equal."""
    text = (ROOT / "spice/ladder.spice").read_text()
    resistors = {measure.spice_number(value) for value in re.findall(r"(?im)^r\d+\s+\S+\s+\S+\s+(\S+)", text)}
    capacitors = {measure.spice_number(value) for value in re.findall(r"(?im)^c\d+\s+\S+\s+\S+\s+(\S+)", text)}
    if len(resistors) != 1 or len(capacitors) != 1:
        raise MeasureError("the ladder's sections are not all equal")
    return resistors.pop(), capacitors.pop()


PARAMETER_ORDER = (
    [f"tap_v_{tap}" for tap in range(65)] + [f"level_v_{i}" for i in range(5)]
    + ["interp_weight_1", "interp_weight_2", "interp_weight_3"] + [f"buffer_offset_v_{i}" for i in range(5)]
    + ["buffer_rise_v_per_s", "buffer_fall_v_per_s", "buffer_tau_s", "sample_tau_s", "droop_v_per_s"]
    + [f"{cap}_{name}" for cap in CAPACITORS
       for name in [f"pedestal_v_{i}" for i in range(5)] + ["share_ratio", "handover_v", "handover_per_v"]]
    + [f"amp_offset_v_{i}" for i in range(5)]
    + ["trim_step_v", "amp_rise_v_per_s", "amp_fall_v_per_s", "amp_tau_s",
       "ladder_section_r_ohm", "ladder_section_c_f", "comparator_offset_v"])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if changed else "")


def parameter_text(parameters, corner):
    lines = ["# " + "=" * 76,
             f"# {corner}.txt{' ' * max(1, 26 - len(corner))}model parameters at {corner}",
             "# " + "=" * 76,
             "# Generated by the model bench of signoff/slice.toml (benches/model.py)",
             f"# at {corner}, at {commit()}. make model copies the file of",
             "# tt_3v3_27c to model/params. Do not edit.", ""]
    for name in PARAMETER_ORDER:
        lines.append(f"{name:<26s} {parameters[name]:.9g}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- model runs
def compile_model(folder, top, out):
    command = ["iverilog", "-g2012", "-o", str(folder / out), "-c", str(ROOT / "model/sources.f")]
    command += [str(ROOT / path) for path in top]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasureError(f"iverilog: {(done.stderr or done.stdout).strip()[:300]}")


def run_model(folder, image, arguments, name):
    code = run_child(["vvp", "-n", image, *arguments], folder, name)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or re.search(r"(?m)^(FATAL|ERROR)", text):
        raise MeasureError(f"model run {name} failed; see {folder / name}.log")
    return text


# ---------------------------------------------------------------- main
def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    NODES.update(channel_nodes(pathlib.Path(netlist).read_text()))

    # The static, dynamic and comparison runs are one transient of one
    # circuit, so that they meet the same mismatch draw. The comparator's
    # run is a circuit of its own beside it.
    static, dynamic, compare = static_sequence(), dynamic_sequence(), compare_sequence()
    dynamic_origin = static.stop()
    compare_origin = dynamic_origin + dynamic.stop()
    whole = Sequence.joined([(0.0, static), (dynamic_origin, dynamic), (compare_origin, compare)])
    (folder / "compare_sequence.txt").write_text(compare.played())
    decks = {
        "slice": deck(ROOT / "benches/model_slice.sp", header, netlist, whole.stimulus(vdd),
                      transient_control(whole.stop(), "slice.txt", 10e-9)),
        "comparator": deck(ROOT / "benches/comparator_offset.sp", header, netlist),
    }
    with concurrent.futures.ThreadPoolExecutor(SIMULTANEOUS) as pool:
        futures = {name: pool.submit(run_ngspice, folder, name, text) for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}
    for name in decks:
        print(f"ngspice {name}: {CPU_SECONDS[name]:.1f} s CPU")
    print(f"ngspice in all: {sum(CPU_SECONDS[name] for name in decks):.1f} s CPU")

    # Parameters from the block runs
    columns = measure.waveforms((folder / "slice.txt").read_text())
    parameters = {f"level_v_{i}": level for i, level in enumerate(LEVELS_V)}
    parameters.update(static_parameters(columns, static.reads))
    parameters.update(dynamic_parameters(columns, dynamic_origin))
    parameters["ladder_section_r_ohm"], parameters["ladder_section_c_f"] = ladder_values()
    parameters["comparator_offset_v"] = need(logs["comparator"], "residual_mv") * 1e-3
    params_path = folder / "model_params.txt"
    params_path.write_text(parameter_text(parameters, corner))
    print(f"parameters written to {params_path}")
    for name in ("interp_weight_1", "interp_weight_2", "interp_weight_3", "trim_step_v", "cx_share_ratio",
                 "cy_share_ratio", "amp_tau_s", "buffer_tau_s", "sample_tau_s", "comparator_offset_v"):
        print(f"  {name:<24s} {parameters[name]:.6g}")

    # The model through calibration and every code
    compile_model(folder, ["rtl/slice_ctrl.sv", "benches/model_lines.sv"], "lines.vvp")
    compile_model(folder, ["benches/model_player.sv"], "player.vvp")
    plusargs = [f"+model_params={params_path}"]
    lines_log = run_model(folder, "lines.vvp", plusargs + [f"+csv={folder / 'model_lines.csv'}"], "model_lines")
    print(lines_log.strip().splitlines()[0])
    channels = measure.read_lines_csv((folder / "model_lines.csv").read_text())
    results = [measure.linearity(outputs) for outputs in channels]
    for ch, (inl, dnl) in enumerate(results):
        print(f"channel {ch}: INL {inl:.4f} LSB, DNL {dnl:.4f} LSB")
    print("INL is read from the straight line through the far-end outputs at codes 0 and 255, in LSB of 3.125 mV")
    print(f"inl_lsb = {max(inl for inl, _ in results):.6g}")
    print(f"dnl_lsb = {max(dnl for _, dnl in results):.6g}")

    # The model against the transistors on the same sequence
    run_model(folder, "player.vvp", plusargs + [f"+sequence={folder / 'compare_sequence.txt'}",
                                                f"+out={folder / 'compare_model.txt'}"], "model_compare")
    model = {}
    for line in (folder / "compare_model.txt").read_text().splitlines():
        label, far, bus = line.split()
        model[label] = (float(far), float(bus))
    agreement, trim_agreement, early = [], [], {round(after * 1e9): [] for after in EARLY_READS_S}
    for time, label in compare.reads:
        if label not in model:
            raise MeasureError(f"the model read no {label}")
        far = measure.value_at(columns["time"], columns["v(far)"], compare_origin + time)
        bus = measure.value_at(columns["time"], columns["v(bus)"], compare_origin + time)
        model_far, model_bus = model[label]
        code, trim, *after = map(int, re.findall(r"\d+", label))
        if after:
            early[after[0]].append((label, model_far - far))
            continue
        print(f"{label}: far end {far:.6f} V on transistors, {model_far:.6f} V in the model; "
              f"out minus bus {1e3 * (far - bus):.3f} and {1e3 * (model_far - model_bus):.3f} mV")
        if trim == 32:
            agreement.append((label, model_far - far))
        if code == TRIM_CODE:
            trim_agreement.append((label, (model_far - model_bus) - (far - bus)))
    for after, differences in early.items():
        label, volts = measure.worst(differences)
        print(f"far end {after} ns after the hand-over: model and transistors differ by up to "
              f"{1e3 * volts:.2f} mV ({label}, reported only)")
    worst_label, worst_v = measure.worst(agreement)
    print(f"worst far-end difference at {worst_label}")
    print(f"agreement_mv = {1e3 * worst_v:.6g}")
    worst_label, worst_v = measure.worst(trim_agreement)
    print(f"worst difference of out minus bus at {worst_label}")
    print(f"trim_agreement_mv = {1e3 * worst_v:.6g}")
    print(f"model runs: {CPU_SECONDS['model_lines'] + CPU_SECONDS['model_compare']:.1f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
