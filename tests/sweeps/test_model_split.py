# ============================================================================
# test_model_split.py          tests of the model's per-block INL split
# ============================================================================

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "sweeps"))
import model_split
from model_measure import MeasureError

PARAMS = pathlib.Path("model/params/tt_3v3_27c.txt")


class Split(unittest.TestCase):
    def test_every_parameter_but_the_ladder_and_levels_has_a_block(self):
        names = model_split.read_params(PARAMS)
        loose = sorted(name for name in names if model_split.block_of(name) is None)
        self.assertEqual(loose, ["ladder_section_c_f", "ladder_section_r_ohm"] + [f"level_v_{i}" for i in range(5)])

    def test_hybrid_takes_one_block(self):
        nominal = {"tap_v_0": "0.5", "interp_weight_1": "0.25", "amp_offset_v_0": "0.002", "level_v_0": "0.5"}
        sample = {"tap_v_0": "0.501", "interp_weight_1": "0.26", "amp_offset_v_0": "0.003", "level_v_0": "0.6"}
        mixed = model_split.hybrid(nominal, sample, "buffer")
        self.assertEqual(mixed, {"tap_v_0": "0.5", "interp_weight_1": "0.26", "amp_offset_v_0": "0.002", "level_v_0": "0.5"})

    def test_different_names_stop(self):
        with self.assertRaises(MeasureError):
            model_split.hybrid({"tap_v_0": "0.5"}, {"tap_v_1": "0.5"}, "string")

    def test_comments_and_blank_lines_are_skipped(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            path.write_text("# header\n\ntap_v_0   0.5  # end\n")
            self.assertEqual(model_split.read_params(path), {"tap_v_0": "0.5"})
