# ============================================================================
# test_model_measure.py        tests of the model bench's measurements
# ============================================================================

import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import model
import model_measure as measure
from model_measure import MeasureError

CASES = pathlib.Path("tests/cases/model")


def first_order_step(initial, final, slew, tau, start=10e-9, stop=2e-6, step=0.5e-9):
    """A step that slews at slew V/s until it is slew * tau from final, and
    then settles with time constant tau, as the model's own equation."""
    times, values, now = [], [], initial
    for index in range(round(stop / step) + 1):
        times.append(index * step)
        values.append(now)
        if index * step >= start:
            move = (final - now) * (1 - math.exp(-step / tau))
            now += max(-slew * step, min(slew * step, move))
    return times, values


# ---------------------------------------------------------------- logs
class Logs(unittest.TestCase):
    def test_values_are_read(self):
        values = measure.log_values((CASES / "static_good.log").read_text())
        self.assertEqual(values["bus_00"], 0.500459)
        self.assertEqual(values["residual_mv"], -0.0002)
        self.assertEqual(measure.need(values, "vl_00"), 0.5)

    def test_failed_measure_or_error_stops(self):
        for name in ["static_failed.log", "static_error.log"]:
            with self.assertRaisesRegex(MeasureError, "ngspice"):
                measure.log_values((CASES / name).read_text())

    def test_missing_value_stops(self):
        with self.assertRaisesRegex(MeasureError, "no value out_low"):
            measure.need({"out_high": 1.0}, "out_low")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            measure.need({"out_low": math.nan}, "out_low")

    def test_spice_numbers(self):
        self.assertEqual(measure.spice_number("2k"), 2000.0)
        self.assertAlmostEqual(measure.spice_number("4p"), 4e-12, delta=1e-24)
        self.assertEqual(measure.spice_number("1.5meg"), 1.5e6)
        self.assertAlmostEqual(measure.spice_number("20fF"), 20e-15, delta=1e-27)
        for text in ["", "k2", "2..0", "x"]:
            with self.assertRaises(MeasureError):
                measure.spice_number(text)

    def test_ladder_of_the_project(self):
        self.assertEqual(model.ladder_values(), (2000.0, 4e-12))


# ---------------------------------------------------------------- waveforms
class Waveforms(unittest.TestCase):
    def test_columns_and_reads(self):
        columns = measure.waveforms((CASES / "wave_good.txt").read_text())
        self.assertEqual(columns["time"], [0.0, 1e-9, 3e-9])
        self.assertAlmostEqual(measure.value_at(columns["time"], columns["v(bus)"], 2e-9), 0.7)
        self.assertAlmostEqual(measure.value_at(columns["time"], columns["v(out)"], 0.5e-9), 0.95)
        self.assertEqual(measure.value_at(columns["time"], columns["v(out)"], 3e-9), 0.7)

    def test_read_outside_the_run_stops(self):
        columns = measure.waveforms((CASES / "wave_good.txt").read_text())
        for at in [-1e-9, 4e-9]:
            with self.assertRaisesRegex(MeasureError, "outside the run"):
                measure.value_at(columns["time"], columns["v(bus)"], at)

    def test_garbled_waveforms_stop(self):
        for name, reason in [("wave_garbled.txt", "not numbers"), ("wave_short_row.txt", "2 values under 3 names")]:
            with self.assertRaisesRegex(MeasureError, reason):
                measure.waveforms((CASES / name).read_text())
        with self.assertRaisesRegex(MeasureError, "no data"):
            measure.waveforms("")
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            measure.waveforms(" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n")

    def test_step_response_known_answer(self):
        for initial, final in [(0.5, 1.3), (1.3, 0.5)]:
            times, values = first_order_step(initial, final, 4e6, 50e-9)
            slew, tau = measure.step_response(times, values, 10e-9, 2e-6)
            self.assertAlmostEqual(slew / 4e6, 1.0, delta=0.002)
            self.assertAlmostEqual(tau / 50e-9, 1.0, delta=0.02)

    def test_step_response_sees_twice_the_rate(self):
        times, values = first_order_step(0.5, 1.3, 8e6, 25e-9)
        slew, tau = measure.step_response(times, values, 10e-9, 2e-6)
        self.assertGreater(slew, 7.5e6)
        self.assertLess(tau, 27e-9)

    def test_step_too_small_or_unsettled_stops(self):
        times, values = first_order_step(0.9, 0.95, 4e6, 50e-9)
        with self.assertRaisesRegex(MeasureError, "too small"):
            measure.step_response(times, values, 10e-9, 2e-6)
        times, values = [0.0, 1e-9, 2e-9], [0.5, 0.5, 0.5]
        with self.assertRaises(MeasureError):
            measure.step_response(times, values, 0.0, 2e-9)

    def test_last_exit_of_a_band(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        ringing = [0.0, 1.2, 0.85, 1.05, 1.0]
        self.assertAlmostEqual(measure.last_outside(times, ringing, 1.0, 0.1, 0.0, 4.0), 2.25)
        falling = [2.0, 0.8, 1.1, 0.95, 1.0]
        self.assertAlmostEqual(measure.last_outside(times, falling, 1.0, 0.1, 0.0, 4.0), 2.0)
        with self.assertRaisesRegex(MeasureError, "never outside"):
            measure.last_outside(times, [1.0] * 5, 1.0, 0.1, 0.0, 4.0)


# ---------------------------------------------------------------- fits
class HandoverFit(unittest.TestCase):
    def rows(self, share, pedestal, slope):
        cases = [(0.5, 1.3), (1.3, 0.5), (0.5, 0.9), (0.9, 0.7), (0.7, 1.1)]
        return [(gate, held, share * (gate - held) + pedestal + slope * (held - 0.9)) for gate, held in cases]

    def test_known_answer(self):
        share, pedestal, slope = measure.handover_fit(self.rows(6e-4, -1.4e-4, 2e-4), 0.9)
        self.assertAlmostEqual(share, 6e-4, delta=1e-9)
        self.assertAlmostEqual(pedestal, -1.4e-4, delta=1e-9)
        self.assertAlmostEqual(slope, 2e-4, delta=1e-9)

    def test_sign_of_sharing_is_kept(self):
        share, _, _ = measure.handover_fit(self.rows(-6e-4, 0.0, 0.0), 0.9)
        self.assertAlmostEqual(share, -6e-4, delta=1e-9)

    def test_too_few_or_alike_rows_stop(self):
        with self.assertRaisesRegex(MeasureError, "three"):
            measure.handover_fit(self.rows(6e-4, 0, 0)[:2], 0.9)
        with self.assertRaisesRegex(MeasureError, "singular"):
            measure.handover_fit([(0.5, 0.9, 0.0)] * 4, 0.9)


# ---------------------------------------------------------------- linearity
class Linearity(unittest.TestCase):
    def ideal(self, offset=0.5, step=3.125e-3):
        return {code: offset + code * step for code in range(256)}

    def test_straight_line_has_none(self):
        inl, dnl = measure.linearity(self.ideal(0.51, 3.1e-3))
        self.assertAlmostEqual(inl, 0.0, delta=1e-9)
        self.assertAlmostEqual(dnl, 0.0, delta=1e-9)

    def test_one_code_off_by_half_an_lsb(self):
        outputs = self.ideal()
        outputs[100] += 0.5 * 3.125e-3
        inl, dnl = measure.linearity(outputs)
        self.assertAlmostEqual(inl, 0.5, delta=1e-6)
        self.assertAlmostEqual(dnl, 0.5, delta=1e-6)
        outputs[100] -= 1.0 * 3.125e-3
        self.assertAlmostEqual(measure.linearity(outputs)[0], 0.5, delta=1e-6)

    def test_bow_is_read_from_the_end_points(self):
        outputs = {code: 0.5 + code * 3.125e-3 + 2e-3 * math.sin(math.pi * code / 255) for code in range(256)}
        inl, dnl = measure.linearity(outputs)
        self.assertAlmostEqual(inl, 2e-3 / 3.125e-3, delta=1e-4)
        self.assertLess(dnl, 0.01)

    def test_missing_or_bad_outputs_stop(self):
        outputs = self.ideal()
        del outputs[7]
        with self.assertRaisesRegex(MeasureError, r"codes \[7\]"):
            measure.linearity(outputs)
        outputs = self.ideal()
        outputs[300] = 1.0
        with self.assertRaises(MeasureError):
            measure.linearity(outputs)
        outputs = self.ideal()
        outputs[5] = math.nan
        with self.assertRaisesRegex(MeasureError, "not a number"):
            measure.linearity(outputs)
        with self.assertRaisesRegex(MeasureError, "falls"):
            measure.linearity({code: 1.3 - code * 3.125e-3 for code in range(256)})

    def test_csv_of_lines(self):
        rows = ["code_ch0,out0_v,code_ch1,out1_v,code_ch2,out2_v,code_ch3,out3_v"]
        rows += [",".join(f"{(line + 64 * ch) % 256},{0.5 + ch * 1e-3 + line * 1e-6}" for ch in range(4)) for line in range(3)]
        channels = measure.read_lines_csv("\n".join(rows))
        self.assertEqual(channels[2][129], 0.5 + 2e-3 + 1e-6)
        self.assertEqual(sorted(channels[3]), [192, 193, 194])

    def test_garbled_csv_stops(self):
        for name, reason in [("lines_garbled.csv", "not numbers"), ("lines_no_header.csv", "no header")]:
            with self.assertRaisesRegex(MeasureError, reason):
                measure.read_lines_csv((CASES / name).read_text())
        text = "code_ch0,out0_v,code_ch1,out1_v,code_ch2,out2_v,code_ch3,out3_v\n" + "1,0.5,2,0.5,3,0.5,4,0.5\n" * 2
        with self.assertRaisesRegex(MeasureError, "twice"):
            measure.read_lines_csv(text)


# ---------------------------------------------------------------- agreement
class Worst(unittest.TestCase):
    def test_worst_in_either_order(self):
        pairs = [("code0", 0.2e-3), ("code255", -0.7e-3), ("code128", 0.5e-3)]
        for order in (pairs, pairs[::-1]):
            label, volts = measure.worst(order)
            self.assertEqual(label, "code255")
            self.assertAlmostEqual(volts, 0.7e-3)

    def test_empty_or_nan_stops(self):
        with self.assertRaises(MeasureError):
            measure.worst([])
        with self.assertRaisesRegex(MeasureError, "code37"):
            measure.worst([("code0", 1e-4), ("code37", math.nan)])


# ---------------------------------------------------------------- parameters
class Parameters(unittest.TestCase):
    def setUp(self):
        model.NODES.update(model.channel_nodes(".subckt channel bus\nxsampler_cx a b\n.ends\n"))

    def static_columns(self, step_v):
        """The static run's reads with a 0.4 mV buffer offset, weights of
        0.25 + 0.001 steps a step, and amplifier offsets of -20 uV a level."""
        reads = model.static_sequence().reads
        columns = {"time": [], "v(vl)": [], "v(vh)": [], "v(bus)": [], "v(out)": [], "v(xch.gate)": []}
        for time, label in reads:
            if label.startswith("tap"):
                vl = 0.5 + int(label[3:]) * 0.0125
                bus = gate = out = vl
            elif label.startswith("level"):
                code, steps = (int(number) for number in label[5:].split("_step"))
                level = model.STATIC_CODES.index(code)
                vl = 0.5 + (code // 4) * 0.0125
                bus = gate = vl + 0.4e-3 + steps * 0.0125 * (0.25 + 0.001 * steps)
                out = gate - 20e-6 * (1 + level)
            else:
                vl = bus = gate = 0.9
                out = 0.9 + (int(label[4:]) - 32) * step_v
            for name, value in (("time", time), ("v(vl)", vl), ("v(vh)", vl + 0.0125), ("v(bus)", bus),
                                ("v(out)", out), ("v(xch.gate)", gate)):
                columns[name].append(value)
        return columns, reads

    def test_static_known_answer(self):
        found = model.static_parameters(*self.static_columns(0.89e-3))
        self.assertAlmostEqual(found["trim_step_v"], 0.89e-3, delta=1e-12)
        self.assertAlmostEqual(found["interp_weight_2"], 0.504, delta=1e-9)
        self.assertAlmostEqual(found["buffer_offset_v_4"], 0.4e-3, delta=1e-12)
        self.assertAlmostEqual(found["tap_v_64"], 1.3, delta=1e-12)
        self.assertAlmostEqual(found["tap_v_40"], 1.0, delta=1e-12)
        # code 192 is 1.1 V, the fourth level
        self.assertAlmostEqual(found["amp_offset_v_3"], -80e-6, delta=1e-12)
        self.assertAlmostEqual(found["amp_offset_v_2"], -60e-6, delta=1e-12)

    def test_trim_step_keeps_its_sign(self):
        found = model.static_parameters(*self.static_columns(-0.89e-3))
        self.assertAlmostEqual(found["trim_step_v"], -0.89e-3, delta=1e-12)

    def test_read_after_the_run_stops(self):
        columns, reads = self.static_columns(0.89e-3)
        for name in columns:
            del columns[name][-1]
        with self.assertRaisesRegex(MeasureError, "outside the run"):
            model.static_parameters(columns, reads)

    def test_control_word_follows_slice_ctrl(self):
        self.assertEqual(model.control_word(128), (1 << 4) | (1 << 8) | 32 << 36)
        self.assertEqual(model.control_word(255, sx=1, my=1, trim=0), 0x8080 | 0x7 << 16 | 1 << 19 | 1 << 28)
        self.assertEqual(model.control_word(37, sy=1, mx=1, trim=63), 0x2 | 0x200 | 0x1 << 16 | 1 << 23 | 1 << 27 | 63 << 36)

    def test_stimulus_edges(self):
        sequence = model.Sequence()
        sequence.at(0.0, code=0, sx=1, sy=0, mx=0, my=1)
        sequence.at(1e-6, sx=0)
        text = sequence.stimulus(3.3)
        self.assertIn("vsx sx_drive 0 pwl(0 3.3 1e-06 3.3 1.001e-06 0)", text)
        self.assertIn("vsxb sxb_drive 0 pwl(0 0 1e-06 0 1.001e-06 3.3)", text)
        self.assertIn("vm0 m0_drive 0 pwl(0 3.3)", text)
        self.assertIn("rsx sx_drive sx 1000", text)
        self.assertEqual(sequence.played().splitlines()[1], f"1000.000 word {model.control_word(0, my=1):015x}")


if __name__ == "__main__":
    unittest.main()
