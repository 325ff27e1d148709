#!/usr/bin/env python3
# ============================================================================
# model_split.py               model INL with one block's mismatch at a time
# ============================================================================
# Reads the folders that make model-mc leaves (the nominal run and each
# sample), and runs the model's line bench again with the nominal
# parameters and one block's parameters taken from the sample.

import argparse
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model
import model_measure as measure
from model_measure import MeasureError

# Every parameter belongs to exactly one block; the ladder is not drawn
# from the sample and stays nominal.
BLOCKS = {
    "string": ("tap_v_",),
    "buffer": ("interp_weight_", "buffer_"),
    "channel": ("cx_", "cy_", "amp_", "trim_step_v", "sample_tau_s", "droop_v_per_s"),
    "comparator": ("comparator_offset_v",),
}


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, value = line.split()
        values[name] = value
    return values


def block_of(name):
    for block, prefixes in BLOCKS.items():
        if name.startswith(prefixes):
            return block
    return None


def hybrid(nominal, sample, block):
    """The nominal parameters with those of one block from the sample."""
    if set(nominal) != set(sample):
        raise MeasureError("the nominal and sample parameter files name different parameters")
    return {name: sample[name] if block_of(name) == block else value for name, value in nominal.items()}


def write_params(values, path):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))


def model_inl(image, params, folder):
    """Worst INL of the four channels from the model's line bench."""
    csv = folder / "lines.csv"
    model.run_model(folder, str(image), [f"+model_params={params}", f"+csv={csv}"], "model_lines")
    channels = measure.read_lines_csv(csv.read_text())
    return max(measure.linearity(outputs)[0] for outputs in channels)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model INL with one block's mismatch at a time")
    parser.add_argument("runs", help="spec/model folder of make model-mc, holding CORNER and CORNER_sample_N")
    parser.add_argument("--corner", default="tt_3v3_27c")
    args = parser.parse_args(argv)
    runs = pathlib.Path(args.runs)
    nominal_folder = runs / args.corner
    image = nominal_folder / "lines.vvp"
    nominal = read_params(nominal_folder / "model_params.txt")
    samples = sorted(runs.glob(f"{args.corner}_sample_*"))
    if not samples or not image.exists():
        raise MeasureError(f"{runs} holds no nominal run with lines.vvp and no samples")
    print("sample " + " ".join(f"{block:>10s}" for block in BLOCKS) + "        all")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = pathlib.Path(scratch)
        for folder in samples:
            sample = read_params(folder / "model_params.txt")
            figures = []
            for block in list(BLOCKS) + [None]:
                values = sample if block is None else hybrid(nominal, sample, block)
                write_params(values, scratch / "params.txt")
                figures.append(model_inl(image, scratch / "params.txt", scratch))
            name = folder.name.rsplit("_", 1)[1]
            print(f"{name:>6s} " + " ".join(f"{inl:10.4f}" for inl in figures))
    print("INL in LSB of 3.125 mV, worst channel, nominal parameters but the named block's")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_split: {error}", file=sys.stderr)
        sys.exit(1)
