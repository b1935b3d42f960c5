# ============================================================================
# test_chain_loop.py : tests of the shunt loop bench's reading (chain_loop.py)
# ============================================================================
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chain_loop as cl  # noqa: E402

NETLIST = """* two cells
.subckt other a1 x vss
XMS a1 x vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends
.subckt chain vdda vss en bh vx i1o out4 out5
XMF x vfg a1 a1 sg13_lv_pmos w=32u l=1u ng=8 m=1
XMS a1 x vss vss sg13_lv_nmos
+ w=2u l=0.5u ng=1 m=1
XMCC vss x vss vss sg13_lv_nmos w=5u l=5u ng=1 m=1
.ends
"""


def sweep(t_of_f, f0=100.0, f1=1e10, per_decade=40):
    """(frequencies, values) of a loop gain on the bench's grid."""
    n = int(round(per_decade * math.log10(f1 / f0)))
    freqs = [f0 * 10 ** (k / per_decade) for k in range(n + 1)]
    return freqs, [t_of_f(f) for f in freqs]


def two_pole(a0, f1, f2):
    return lambda f: a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


class BreakShunt(unittest.TestCase):
    def test_moves_only_the_chain_shunt_gate(self):
        text = cl.break_shunt(NETLIST)
        lines = text.split("\n")
        self.assertIn(f"XMS a1 {cl.BREAK} vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1", lines)
        # the other cell's device and the chain's capacitor keep gate x
        self.assertIn("XMS a1 x vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1", lines)
        self.assertIn("XMCC vss x vss vss sg13_lv_nmos w=5u l=5u ng=1 m=1", lines)

    def test_swapped_drain_and_source(self):
        text = NETLIST.replace("XMS a1 x vss vss sg13_lv_nmos\n", "XMS vss x a1 vss sg13_lv_nmos\n")
        self.assertIn(f"XMS vss {cl.BREAK} a1 vss", cl.break_shunt(text))

    def test_no_shunt_is_an_error(self):
        text = NETLIST.replace("XMS a1 x vss vss sg13_lv_nmos\n", "XMS a1 y vss vss sg13_lv_nmos\n")
        with self.assertRaises(cl.BenchError):
            cl.break_shunt(text)

    def test_two_shunts_are_an_error(self):
        text = NETLIST.replace(".ends\n\n", ".ends\n").replace(
            "XMCC", "XMS2 a1 x vss vss sg13_lv_nmos w=1u l=0.5u\nXMCC")
        with self.assertRaises(cl.BenchError):
            cl.break_shunt(text)

    def test_no_chain_is_an_error(self):
        with self.assertRaises(cl.BenchError):
            cl.break_shunt(NETLIST.replace(".subckt chain", ".subckt chained"))


class Margin(unittest.TestCase):
    def test_two_pole_loop(self):
        # A0 = 100, poles at 1 MHz and 100 MHz: |T| = 1 where
        # (1 + u^2)(1 + u^2/1e4) = 1e4 with u = f/1 MHz
        a0, f1, f2 = 100.0, 1e6, 1e8
        u = math.sqrt((-(1 + 1e-4) + math.sqrt((1 + 1e-4) ** 2 + 4e-4 * (a0 ** 2 - 1))) / 2e-4)
        fu = u * f1
        pm = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
        ugf, margin, loop_db = cl.margin(*sweep(two_pole(a0, f1, f2)))
        self.assertAlmostEqual(ugf / fu, 1, delta=2e-3)
        self.assertAlmostEqual(margin, pm, delta=0.3)
        self.assertAlmostEqual(loop_db, 20 * math.log10(abs(two_pole(a0, f1, f2)(cl.F_LOOP))), delta=1e-3)

    def test_positive_feedback_is_an_error(self):
        with self.assertRaises(cl.BenchError):
            cl.margin(*sweep(lambda f: -two_pole(100, 1e6, 1e8)(f)))

    def test_no_gain_is_an_error(self):
        with self.assertRaises(cl.BenchError):
            cl.margin(*sweep(two_pole(0.5, 1e6, 1e8)))

    def test_no_crossing_is_an_error(self):
        with self.assertRaises(cl.BenchError):
            cl.margin(*sweep(lambda f: 100.0 + 0j))


class ReadLoop(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_rows(self):
        path = self.write("frequency t_least\n1e2 10 -1\n1e3 9 -2\n1e4 1 -3\n")
        freqs, values = cl.read_loop(path)
        self.assertEqual(freqs, [1e2, 1e3, 1e4])
        self.assertEqual(values[1], complex(9, -2))

    def test_bad_row_is_an_error(self):
        path = self.write("frequency t_least\n1e2 10 -1\n1e3 nan -2\n1e4 1 -3\n")
        with self.assertRaises(cl.BenchError):
            cl.read_loop(path)

    def test_falling_frequency_is_an_error(self):
        path = self.write("frequency t_least\n1e3 10 -1\n1e2 9 -2\n1e4 1 -3\n")
        with self.assertRaises(cl.BenchError):
            cl.read_loop(path)

    def test_missing_header_is_an_error(self):
        path = self.write("1e2 10 -1\n1e3 9 -2\n1e4 1 -3\n")
        with self.assertRaises(cl.BenchError):
            cl.read_loop(path)


if __name__ == "__main__":
    unittest.main()
