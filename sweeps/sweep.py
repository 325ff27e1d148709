#!/usr/bin/env python3
# ============================================================================
# sweep.py                     corner and mismatch sweeps into tables
# ============================================================================

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
LIMIT = re.compile(r"\((at (?:most|least) [^)]*)\)")
HEADER = re.compile(r"^run (\S+) (\S+) commit (\S+) date (\S+)$")
EXIT = re.compile(r"^exit (-?\d+)$")


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- configuration
def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"no configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"bench": [], "corner": []}
    if "include" in config:
        merged = load(config["include"])
    for key in ("bench", "corner"):
        merged[key] += config.get(key, [])
    return merged


def names(config, key):
    return [entry["name"] for entry in config[key]]


def pick(text, known, what):
    chosen = text.split()
    if not chosen:
        return list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise SweepError(f"unknown {what} {' '.join(unknown)} (known: {' '.join(known)})")
    return chosen


def count(text, what, least):
    if not re.fullmatch(r"\d+", text or "") or int(text) < least:
        raise SweepError(f"{what} must be a whole number of at least {least}, not '{text}'")
    return int(text)


# ---------------------------------------------------------------- runs
def commit():
    # The generated tables are left out, since every sweep rewrites them.
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc/corners_table.rst", ":!doc/mc_table.rst"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + ("-dirty" if changed else "")


def run(config, bench, corner, runs, extra, revision):
    folder = runs / f"{bench}.{corner}"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)] + extra
    result = subprocess.run(command, capture_output=True, text=True)
    with open(runs / f"{bench}.{corner}.log", "w") as log:
        log.write(f"run {bench} {corner} commit {revision} date {stamp}\n")
        log.write(result.stdout + result.stderr)
        log.write(f"exit {result.returncode}\n")
    return bench, corner, result.returncode


def launch(config, pairs, runs, extra, jobs):
    runs.mkdir(parents=True, exist_ok=True)
    revision = commit()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, config, bench, corner, runs, extra, revision) for bench, corner in pairs]
        for future in concurrent.futures.as_completed(futures):
            bench, corner, code = future.result()
            print(f"{bench} at {corner}: exit {code}", flush=True)


# ---------------------------------------------------------------- reading runs
def read_run(log_path):
    lines = log_path.read_text().splitlines()
    header = HEADER.match(lines[0]) if lines else None
    status = EXIT.match(lines[-1]) if lines else None
    if not header or not status:
        raise SweepError(f"{log_path} is not a sweep log (header or exit line missing)")
    bench, corner, revision, date = header.groups()
    rows = []
    for line in lines[1:-1]:
        match = ROW.match(line)
        if match:
            limit = LIMIT.search(match.group(3))
            summary = match.group(3).split(";")[0]
            rows.append((match.group(1), limit.group(1) if limit else "", match.group(2), summary))
    folder = log_path.with_suffix("")
    samples = {}
    for run_log in sorted(folder.glob(f"spec/{bench}/*/run.log")):
        sample = run_log.parent.name.removeprefix(corner).removeprefix("_sample_") or "nominal"
        samples[sample] = figures(run_log)
    if int(status.group(1)) == 0 and not samples:
        raise SweepError(f"{log_path} reports success but {folder} holds no run log")
    errors = [line.strip() for line in lines[1:-1] if "Error" in line]
    missed = [row for row in rows if not row[2].startswith("met")]
    failure = errors[0] if errors else ""
    if int(status.group(1)) != 0 and not errors and not missed:
        failure = f"signoff exit {status.group(1)} with no missed row"
    return {"bench": bench, "corner": corner, "commit": revision, "date": date,
            "rows": rows, "samples": samples, "failure": failure, "status": int(status.group(1))}


def figures(run_log):
    found = {}
    for line in run_log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def read_runs(runs, config):
    logs = sorted(pathlib.Path(runs).glob("*.log"))
    if not logs:
        raise SweepError(f"no sweep logs in {runs}")
    order = {name: index for index, name in enumerate(names(config, "bench") + names(config, "corner"))}
    found = [read_run(log) for log in logs]
    return sorted(found, key=lambda entry: (order.get(entry["bench"], 99), order.get(entry["corner"], 99)))


# ---------------------------------------------------------------- tables
def cell(lines):
    lines = [line for line in lines if line] or ["none"]
    return "| " + "\n       | ".join(lines)


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(out) + "\n"


def corners_table(entries, source):
    rows = []
    for entry in entries:
        values = entry["samples"].get("nominal", {})
        shown = [f"{name} = {', '.join(f'{v:.4g}' for v in numbers)}" for name, numbers in values.items()]
        limits = [f"{name}: {limit or 'no limit'}" for name, limit, _, _ in entry["rows"]]
        results = [f"{name}: {status}, {summary.split(' (')[0]}" for name, _, status, summary in entry["rows"]]
        if entry["failure"]:
            results.append(f"run failed: {entry['failure']}")
        elif not entry["rows"]:
            results.append("no row, figures only")
        rows.append([entry["bench"], entry["corner"], cell(shown), cell(limits), cell(results),
                     f"{entry['commit']} {entry['date']}"])
    header = ["Bench", "Corner", "Figures", "Limits", "Result", "Run"]
    return banner(source) + list_table(header, rows, [8, 10, 40, 16, 16, 10])


COLUMNS = {"sampling": ("Sampling error at codes 0, 64, 128, 192, 255 (mV)", "error_mv"),
           "comparator_offset": ("Residual offset after auto-zero (mV)", "residual_mv")}
SLICE_COLUMNS = ["Corner", "Sample", "Offset before trim (mV)", "Trim codes", "Deviation (mV)",
                 "Output error (mV)"]


def mc_tables(entries, source):
    text = banner(source)
    for bench in dict.fromkeys(entry["bench"] for entry in entries):
        if bench == "slice":
            header = SLICE_COLUMNS
        else:
            header = ["Corner", "Sample", COLUMNS.get(bench, ("Figures", ""))[0]]
        rows, results = [], []
        for entry in (entry for entry in entries if entry["bench"] == bench):
            for sample, values in entry["samples"].items():
                rows.append([entry["corner"], sample] + sample_columns(entry, bench, values, len(header) - 2))
            results += [f"* {name} at {entry['corner']}: {status}, {summary}"
                        for name, _, status, summary in entry["rows"]]
            if entry["failure"]:
                results.append(f"* run at {entry['corner']} failed: {entry['failure']}")
        runs = sorted({f"{entry['commit']} {entry['date']}" for entry in entries if entry["bench"] == bench})
        text += f"\n{bench}\n{'~' * len(bench)}\n\nRuns: {', '.join(runs)}.\n\n"
        text += list_table(header, rows, [1] * len(header)) + "\n" + "\n".join(results) + "\n"
    return text


def sample_columns(entry, bench, values, width):
    # A sample of a failed run keeps its row, so that the table shows it.
    try:
        return mc_columns(bench, values)
    except SweepError:
        if entry["status"] == 0:
            raise
        return ["no value"] * width


def mc_columns(bench, values):
    def listed(name):
        if name not in values:
            raise SweepError(f"{bench} printed no {name}")
        return ", ".join(f"{v:.3g}" for v in values[name])
    if bench == "slice":
        for channel in range(4):
            listed(f"off{channel}")
        offsets = ", ".join(f"{1000 * values[f'off{channel}'][0]:.3g}" for channel in range(4))
        trims = ", ".join(listed(f"trim{channel}") for channel in range(4))
        return [offsets, trims, listed("deviation_mv"), listed("output_error_mv")]
    if bench in COLUMNS:
        return [listed(COLUMNS[bench][1])]
    return [", ".join(f"{name} = {listed(name)}" for name in values)]


def banner(source):
    return (".. Generated by sweeps/sweep.py from the logs in "
            f"{source}. Do not edit; rerun the make target.\n\n")


# ---------------------------------------------------------------- command line
def main(argv):
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("mode", choices=["corners", "mc", "table-corners", "table-mc"])
    parser.add_argument("config")
    parser.add_argument("--benches", default="")
    parser.add_argument("--corners", default="")
    parser.add_argument("--slice-corner", default="")
    parser.add_argument("--seed", default="")
    parser.add_argument("--samples", default="")
    parser.add_argument("--runs", default="build/corners")
    parser.add_argument("--out", default="")
    parser.add_argument("--jobs", default="3")
    parser.add_argument("--check", action="store_true", help="check the arguments and run nothing")
    args = parser.parse_args(argv)

    config = load(args.config)
    runs = pathlib.Path(args.runs)
    if args.mode.startswith("table"):
        entries = read_runs(runs, config)
        text = corners_table(entries, runs) if args.mode == "table-corners" else mc_tables(entries, runs)
        pathlib.Path(args.out).write_text(text)
        return

    benches = pick(args.benches, names(config, "bench"), "bench")
    corners = pick(args.corners, names(config, "corner"), "corner")
    jobs = count(args.jobs, "JOBS", 1)
    if args.mode == "corners":
        slice_corner = pick(args.slice_corner, names(config, "corner"), "slice corner") if args.slice_corner else []
        pairs = [("slice", corner) for corner in slice_corner if "slice" in benches]
        pairs += [(bench, corner) for bench in benches if bench != "slice" for corner in corners]
        extra = ["--samples", "0", "-j", "1"]
    else:
        seed = count(args.seed, "SEED", 1)
        samples = count(args.samples, "N", 1)
        pairs = [(bench, corner) for bench in benches for corner in corners]
        extra = ["--samples", str(samples), "--seed", str(seed), "-j", str(jobs)]
        jobs = 1
    if args.check:
        return
    launch(args.config, pairs, runs, extra, jobs)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        sys.exit(f"sweep.py: {error}")
