# ============================================================================
# model_measure.py             readers and figures of the model bench
# ============================================================================

import bisect
import math
import re

LSB_V = 3.125e-3
CODES = 256
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- ngspice logs
def log_values(text):
    """The 'name = number' lines of an ngspice log. A failed measure or an
    error line stops the bench, since a figure resting on it means nothing."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR|Fatal)\b|.*\bfailed!|.*Timestep too small|.*simulation\(s\) aborted", line):
            raise MeasureError(f"ngspice: {line.strip()}")
    values = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        values[name.lower()] = float(value)
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"no value {name}")
    value = values[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value


def waveforms(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by vector name, time first."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("waveform file has no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise MeasureError(f"waveform row of {len(row)} values under {len(names)} names")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"waveform row is not numbers: {' '.join(row)}") from None
        for name, number in zip(names, numbers):
            columns[name].append(number)
    times = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("waveform time does not rise")
    return columns


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 2k, 4p or 1.5meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# ---------------------------------------------------------------- waveform reads
def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    share = (at - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def last_crossing(times, values, level, start, stop):
    """Time of the last crossing of level between start and stop."""
    found = None
    for index in range(bisect.bisect_left(times, start), bisect.bisect_right(times, stop)):
        if index == 0:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before == 0 or before * after < 0:
            found = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    if found is None:
        raise MeasureError(f"no crossing of {level:g} from {start:g} to {stop:g} s")
    return found


def last_outside(times, values, final, band, start, stop):
    """Time after which the waveform stays within band of final."""
    upper = last_crossing_or_none(times, values, final + band, start, stop)
    lower = last_crossing_or_none(times, values, final - band, start, stop)
    crossings = [time for time in (upper, lower) if time is not None]
    if not crossings:
        raise MeasureError(f"never outside {band:g} V of {final:g} V from {start:g} to {stop:g} s")
    return max(crossings)


def last_crossing_or_none(times, values, level, start, stop):
    try:
        return last_crossing(times, values, level, start, stop)
    except MeasureError:
        return None


def step_response(times, values, start, stop):
    """Slew rate (V/s, positive) over 20 to 80 % of a step that begins at
    start and has settled by stop, and the time constant of its tail from
    the last exits of 10 mV and 1 mV about the final value."""
    initial = value_at(times, values, start)
    final = value_at(times, values, stop)
    swing = final - initial
    if abs(swing) < 0.1:
        raise MeasureError(f"step of {swing:g} V is too small to time")
    t20 = last_crossing(times, values, initial + 0.2 * swing, start, stop)
    t80 = last_crossing(times, values, initial + 0.8 * swing, start, stop)
    if t80 <= t20:
        raise MeasureError("the step reaches 80 % before 20 %")
    slew = 0.6 * abs(swing) / (t80 - t20)
    t10 = last_outside(times, values, final, 10e-3, start, stop)
    t1 = last_outside(times, values, final, 1e-3, start, stop)
    if t1 <= t10:
        raise MeasureError("the tail leaves 1 mV before 10 mV")
    return slew, (t1 - t10) / math.log(10.0)


# ---------------------------------------------------------------- fits
def handover_fit(rows, mid_v):
    """Least-squares fit of jump = share (gate - held) + pedestal
    + slope (held - mid_v) over rows of (gate, held, jump)."""
    if len(rows) < 3:
        raise MeasureError("the hand-over fit needs three hand-overs")
    columns = [(gate - held, 1.0, held - mid_v) for gate, held, _ in rows]
    normal = [[sum(a[i] * a[j] for a in columns) for j in range(3)] for i in range(3)]
    right = [sum(a[i] * row[2] for a, row in zip(columns, rows)) for i in range(3)]
    return solve3(normal, right)


def solve3(matrix, right):
    rows = [list(matrix[i]) + [right[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-18:
            raise MeasureError("the hand-over fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][3] / rows[i][i] for i in range(3)]


# ---------------------------------------------------------------- linearity
def linearity(outputs):
    """INL and DNL in LSB of 3.125 mV, from the straight line through the
    outputs at codes 0 and 255. outputs maps every code to its volts. DNL is
    each step less the line's step."""
    if sorted(outputs) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(outputs))
        raise MeasureError(f"outputs of codes {missing[:4]} are missing" if missing else "codes outside 0 to 255")
    if not all(math.isfinite(volts) for volts in outputs.values()):
        raise MeasureError("an output is not a number")
    step = (outputs[CODES - 1] - outputs[0]) / (CODES - 1)
    if step <= 0:
        raise MeasureError("the output falls from code 0 to code 255")
    inl = max(abs(outputs[code] - outputs[0] - code * step) for code in range(CODES)) / LSB_V
    dnl = max(abs(outputs[code + 1] - outputs[code] - step) for code in range(CODES - 1)) / LSB_V
    return inl, dnl


def read_lines_csv(text):
    """Outputs by channel and code from the model's CSV of driven lines."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "code_ch0,out0_v,code_ch1,out1_v,code_ch2,out2_v,code_ch3,out3_v":
        raise MeasureError("the CSV of the model's lines has no header")
    channels = [{} for _ in range(4)]
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != 8:
            raise MeasureError(f"CSV row of {len(words)} fields: {line}")
        try:
            for ch in range(4):
                code, volts = int(words[2 * ch]), float(words[2 * ch + 1])
                if code in channels[ch]:
                    raise MeasureError(f"code {code} twice on channel {ch}")
                channels[ch][code] = volts
        except ValueError:
            raise MeasureError(f"CSV row is not numbers: {line}") from None
    return channels


# ---------------------------------------------------------------- agreement
def worst(differences):
    """The largest magnitude of a list of (label, volts) and its label."""
    if not differences:
        raise MeasureError("nothing to compare")
    for label, volts in differences:
        if not math.isfinite(volts):
            raise MeasureError(f"{label} is not a number")
    label, volts = max(differences, key=lambda pair: abs(pair[1]))
    return label, abs(volts)
