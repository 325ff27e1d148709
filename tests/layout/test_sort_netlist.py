# ============================================================================
# test_sort_netlist.py         tests of the extracted netlist's fixed order
# ============================================================================

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import sort_netlist
from sort_netlist import NetlistError, sort_netlist as sort

CASES = ROOT / "tests/cases/layout"

SORTED = """* NGSPICE file created from pair.ext - technology: sky130A

.subckt pair a b
+ vss
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29
+ w=2 l=8
C0 a b 0.2f
C1 a vss 1.5f
C2 b vss 1.4f
Cload b vss 9f
.ends

"""


class Order(unittest.TestCase):
    def test_known_order(self):
        self.assertEqual(sort((CASES / "order_a.spice").read_text()), SORTED)

    def test_both_orders_alike(self):
        self.assertEqual(sort((CASES / "order_a.spice").read_text()),
                         sort((CASES / "order_b.spice").read_text()))

    def test_elements_kept(self):
        source = (CASES / "order_b.spice").read_text()
        bodies = lambda text: sorted(line.split(None, 1)[1] for line in text.splitlines() if line[:1] in ("X", "C"))
        self.assertEqual(bodies(source), bodies(sort(source)))

    def test_two_subcircuits_apart(self):
        text = ".subckt one a\nC1 a 0 2f\nC0 a 0 1f\n.ends\n.subckt two a\nC0 a 0 3f\n.ends\n"
        self.assertEqual(sort(text), ".subckt one a\nC0 a 0 1f\nC1 a 0 2f\n.ends\n"
                                     ".subckt two a\nC0 a 0 3f\n.ends\n")


class BadInput(unittest.TestCase):
    def test_garbled_files_fail(self):
        for name in ("no_ends", "loose_continuation", "outside", "no_subckt"):
            with self.subTest(name):
                with self.assertRaises(NetlistError):
                    sort((CASES / f"{name}.spice").read_text())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "out.spice"
            done = subprocess.run([sys.executable, sort_netlist.__file__, str(CASES / "absent.spice"), str(target)],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(target.exists())

    def test_empty_file_fails(self):
        with self.assertRaises(NetlistError):
            sort("")


if __name__ == "__main__":
    unittest.main()
