# ============================================================================
# test_model_params.py         tests of the model's parameter file reader
# ============================================================================

import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/model"

TOP = """
`timescale 1ns/1ps
module reader_top;
    import model_params::*;
    initial begin
        $display("tap_v_3 %.6f", value("tap_v_3"));
        $display("trim_step_v %.6g", value("trim_step_v"));
        $finish;
    end
endmodule
"""


class Reader(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        top = pathlib.Path(cls.folder.name) / "reader_top.sv"
        top.write_text(TOP)
        cls.image = pathlib.Path(cls.folder.name) / "reader.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.image), str(ROOT / "model/model_params.sv"), str(top)],
                       check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def read(self, *arguments):
        return subprocess.run(["vvp", "-n", str(self.image), *arguments], capture_output=True, text=True)

    def test_values_and_comments(self):
        done = self.read(f"+model_params={CASES / 'params_good.txt'}")
        self.assertEqual(done.returncode, 0)
        self.assertIn("tap_v_3 0.537500", done.stdout)
        self.assertIn("trim_step_v 0.00089", done.stdout)

    def test_bad_files_stop(self):
        for name, reason in [("params_garbled.txt", "unparsed line"), ("params_extra.txt", "unparsed line"),
                             ("params_missing.txt", "no parameter trim_step_v"), ("params_twice.txt", "tap_v_3 twice"),
                             ("no_such_file.txt", "can't open")]:
            done = self.read(f"+model_params={CASES / name}")
            self.assertNotEqual(done.returncode, 0, name)
            self.assertIn(reason, done.stdout + done.stderr, name)
        done = self.read()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no +model_params", done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
