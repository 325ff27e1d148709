# ============================================================================
# test_datasheet.py            readers and INL of the datasheet generator
# ============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "doc"))
import datasheet  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling | at most 2.5 | 0.70163 | us | ss_3v0_m40c | 0.58 | 0.70 | met on the schematic |
"""

SAMPLING = """code 0, other capacitor moved 0: gate 0.50161 V, settled bus 0.501245 V
error_mv = 0.3656
bus_error_mv = 0.0047
code 64, other capacitor moved 1: gate 0.70 V, settled bus 0.70 V
error_mv = 1.25
"""


class Linearity(unittest.TestCase):

    def ramp(self):
        return [0.5 + 0.003125 * code for code in range(256)]

    def test_ideal_ramp_is_flat(self):
        inl, dnl = datasheet.inl_dnl(self.ramp())
        self.assertLess(max(abs(v) for v in inl), 1e-9)
        self.assertLess(max(abs(v) for v in dnl), 1e-9)

    def test_half_lsb_bump(self):
        volts = self.ramp()
        volts[100] += 0.5 * 0.003125
        inl, dnl = datasheet.inl_dnl(volts)
        self.assertAlmostEqual(inl[100], 0.5, places=6)
        self.assertAlmostEqual(dnl[99], 0.5, places=6)
        self.assertAlmostEqual(dnl[100], -0.5, places=6)

    def test_gain_error_is_removed_and_sign_kept(self):
        volts = [0.5 + 0.006250 * code for code in range(256)]
        volts[10] -= 0.006250
        inl, _ = datasheet.inl_dnl(volts)
        self.assertAlmostEqual(inl[10], -1.0, places=6)

    def test_falling_output_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.inl_dnl(list(reversed(self.ramp())))


class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_table(self):
        head, rows = datasheet.read_table(write(self.folder, "t.md", TABLE))
        self.assertEqual(rows[0]["Worst"], "0.70163")
        self.assertEqual(head[-1], "Status")

    def test_table_without_separator_fails(self):
        lines = TABLE.splitlines()
        path = write(self.folder, "t.md", "\n".join([lines[0], lines[2]]) + "\n")
        with self.assertRaises(datasheet.DataError):
            datasheet.read_table(path)

    def test_missing_table_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_table(os.path.join(self.folder, "none.md"))

    def test_sampling_pairs(self):
        points = datasheet.sampling_errors(write(self.folder, "run.log", SAMPLING))
        self.assertEqual(points, [(0, 0, 0.3656), (64, 1, 1.25)])

    def test_sampling_code_without_error_fails(self):
        path = write(self.folder, "run.log", SAMPLING.replace("error_mv = 1.25\n", ""))
        with self.assertRaises(datasheet.DataError):
            datasheet.sampling_errors(path)

    def test_sampling_garbled_error_fails(self):
        path = write(self.folder, "run.log", SAMPLING.replace("1.25", "1.2x"))
        with self.assertRaises(datasheet.DataError):
            datasheet.sampling_errors(path)

    def test_wave_with_bad_line_fails(self):
        text = "".join(f"{i}e-9 0.5\n" for i in range(20)) + "1e-6\n"
        with self.assertRaises(datasheet.DataError):
            datasheet.read_wave(write(self.folder, "w.txt", text))

    HEADER = "code_ch0,out0_v,code_ch1,out1_v,code_ch2,out2_v,code_ch3,out3_v\n"

    def lines_csv(self, codes):
        return self.HEADER + "".join(
            ",".join(f"{(c + ch) % 256},{0.5 + ((c + ch) % 256) * 0.003125}" for ch in range(4)) + "\n" for c in codes)

    def test_model_lines_need_every_code(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_model_lines(write(self.folder, "m.csv", self.lines_csv(range(255))))

    def test_model_lines_by_channel_in_any_order(self):
        channels = datasheet.read_model_lines(write(self.folder, "m.csv", self.lines_csv(reversed(range(256)))))
        self.assertEqual(len(channels), 4)
        self.assertAlmostEqual(channels[3][0], 0.5)
        self.assertAlmostEqual(channels[2][255], 0.5 + 255 * 0.003125)

    def test_model_lines_garbled_fails(self):
        text = self.lines_csv(range(256)).replace("0.5,", "0.5x,", 1)
        with self.assertRaises(datasheet.DataError):
            datasheet.read_model_lines(write(self.folder, "m.csv", text))

    def test_mc_table(self):
        samples, runs = datasheet.read_mc_table(os.path.join(os.path.dirname(__file__), "..", "..", "doc", "mc_table.rst"))
        self.assertTrue(runs)
        self.assertTrue(all(len(s["offsets"]) == 4 for s in samples))

    def test_mc_table_garbled_fails(self):
        path = write(self.folder, "mc.rst", "slice\n~~~~~\n\n   * - Corner\n     - Sample\n")
        with self.assertRaises(datasheet.DataError):
            datasheet.read_mc_table(path)


if __name__ == "__main__":
    unittest.main()
