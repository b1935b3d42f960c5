# ============================================================================
# test_conversion.py : tests of the command benches' measurement code
# ============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import conversion as conv  # noqa: E402


class Values(unittest.TestCase):
    def test_known(self):
        text = "code = 5.000000e+02\nfine_unit_ff = 1.601e+01\n"
        self.assertEqual(conv.values(text, ["code", "fine_unit_ff"]), {"code": 500.0, "fine_unit_ff": 16.01})

    def test_last_print_wins(self):
        self.assertEqual(conv.values("code = 3\ncode = 7\n", ["code"]), {"code": 7.0})

    def test_missing(self):
        with self.assertRaises(conv.BenchError):
            conv.values("fine_unit_ff = 16\n", ["code"])

    def test_garbled(self):
        for text in ("code = nan\n", "code = 5.0e+0x\n", "code = \n", "code = inf\n"):
            with self.assertRaises(conv.BenchError, msg=text):
                conv.values(text, ["code"])


class CodeError(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(conv.code_error(500, 8e-12, 16.0), 0.0)
        self.assertAlmostEqual(conv.code_error(499, 8e-12, 16.0), 1.0)

    def test_factor_and_sign(self):
        self.assertAlmostEqual(conv.code_error(500, 8e-12, 8.0), 500.0)
        self.assertAlmostEqual(conv.code_error(501, 8e-12, 16.0), conv.code_error(499, 8e-12, 16.0))

    def test_bad_unit(self):
        for unit in (0.0, -16.0):
            with self.assertRaises(conv.BenchError):
                conv.code_error(500, 8e-12, unit)


class Trim(unittest.TestCase):
    def test_known(self):
        self.assertEqual(conv.trim(0, 62), (62, 0))
        self.assertEqual(conv.trim(1, 63), (62, 1))

    def test_swapped_readings(self):
        with self.assertRaises(conv.BenchError):
            conv.trim(62, 0)

    def test_not_a_fine_code(self):
        for zero, test in ((0, 64), (-1, 62), (0.5, 62)):
            with self.assertRaises(conv.BenchError):
                conv.trim(zero, test)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(conv.worst({"1p": 0.2, "15p": 0.7}), ("15p", 0.7))
        self.assertEqual(conv.worst({"15p": 0.7, "1p": 0.2}), ("15p", 0.7))

    def test_empty(self):
        with self.assertRaises(conv.BenchError):
            conv.worst({})


class Farads(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(conv.farads("8p"), 8e-12)
        self.assertAlmostEqual(conv.farads("16f"), 16e-15)

    def test_garbled(self):
        for text in ("8x", "p8", ""):
            with self.assertRaises(conv.BenchError):
                conv.farads(text)


class Conditions(unittest.TestCase):
    def test_outside_signoff(self):
        with self.assertRaises(conv.BenchError):
            conv.Conditions({"SIGNOFF_DIR": "/tmp"})

    def test_read(self):
        environ = {"SIGNOFF_DIR": "/tmp/a", "SIGNOFF_HEADER": "/tmp/h", "SIGNOFF_NETLIST": "/tmp/n",
                   "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_VREF": "1.1", "SIGNOFF_VDDD": "1.3"}
        found = conv.Conditions(environ)
        self.assertEqual((found.vdd, found.temp, found.vref, found.vddd), (1.08, -40.0, 1.1, 1.3))


class FullCode(unittest.TestCase):
    def test_known(self):
        self.assertEqual(conv.full_code(62, 0), 993)
        self.assertEqual(conv.full_code(61, 2), 976)

    def test_clamps(self):
        self.assertEqual(conv.full_code(64, 0), 1023)
        self.assertEqual(conv.full_code(66, 0), 1023)
        self.assertEqual(conv.full_code(0, 63), 0)


if __name__ == "__main__":
    unittest.main()
