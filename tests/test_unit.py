# ============================================================================
# test_unit.py : tests of the fine unit by charge (unit.inc)
# ============================================================================
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import conversion as conv  # noqa: E402
import deckrun  # noqa: E402

END = 10e-6          # last clock edge of the held conversion
FULL = 993           # code of a conversion that keeps every trial


def deck(unit_ff=16.0, vref=1.2, code=FULL, late_bit=None, sign=1, names=("qhold",), leak_na=0):
    """Six binary capacitors between the held node and plates that rise to
    vref at the six edges before END, as the fine trials do; the fixture's
    integrator and code bits around them."""
    lines = ["unit test", f".param vdd={vref}", f"Vref vref 0 {vref}",
             "Vhold held 0 0.25", f"Fhold 0 {names[0]} Vhold {sign}", f"Chold {names[0]} 0 1n",
             f"Rhold {names[0]} 0 1t", f"Ileak held 0 PWL(0 0 1u 0 1.01u {leak_na}n)"]
    for bit in range(6):
        edge = END - (6 - (5 - bit)) * 1e-6
        if bit == late_bit:
            edge = END + 0.2e-6
        lines.append(f"Vb{bit} b{bit} 0 PWL(0 0 {edge:.6g} 0 {edge + 5e-9:.6g} {vref})")
        lines.append(f"C{bit} held b{bit} {unit_ff * 2 ** bit}f")
    for bit in range(10):
        lines.append(f"Vq{bit} q{bit} 0 {(code >> bit) & 1}")
    lines += [".control", "tran 5n 11u", f"set unit_full = {FULL}", f"set tunit_end = {END:.6g}",
              ".include $ROOT/benches/unit.inc", "print fine_unit_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    return deckrun.run(text, "unit")


class UnitByCharge(unittest.TestCase):
    def unit(self, **settings):
        status, log = run(deck(**settings))
        self.assertEqual(status, 0, log[-2000:])
        return conv.values(log, ["fine_unit_ff"])["fine_unit_ff"]

    def test_known_unit(self):
        self.assertAlmostEqual(self.unit(), 16.0, delta=0.002)

    def test_half_unit_and_other_rail(self):
        self.assertAlmostEqual(self.unit(unit_ff=8.0), 8.0, delta=0.001)
        self.assertAlmostEqual(self.unit(vref=1.08), 16.0, delta=0.002)

    def test_leakage_is_taken_out(self):
        self.assertAlmostEqual(self.unit(leak_na=2), 16.0, delta=0.002)
        self.assertAlmostEqual(self.unit(leak_na=-2), 16.0, delta=0.002)

    def test_sign(self):
        self.assertAlmostEqual(self.unit(sign=-1), -16.0, delta=0.002)

    def test_step_after_the_window_is_left_out(self):
        self.assertAlmostEqual(self.unit(late_bit=0), 16.0 * 62 / 63, delta=0.002)

    def test_dropped_trial_fails(self):
        status, log = run(deck(code=FULL - 1))
        self.assertTrue(status != 0 or re.search(r"(?m)^Error", log), "a dropped trial gave no error")

    def test_missing_integrator_fails(self):
        status, log = run(deck(names=("qother",)))
        self.assertTrue(status != 0 or re.search(r"(?m)^Error", log), "a missing integrator gave no error")


if __name__ == "__main__":
    unittest.main()
