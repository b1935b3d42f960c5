# ============================================================================
# test_residue.py : tests of the last-decision reading (residue.inc)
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

LAST = 20e-6


def deck(code, reset, trial8, trial9, probe="i1o"):
    """Code bits held from the start; I1's output at its auto-zeroed level
    until the switch opens, then at trial8 and trial9 in the last two trials."""
    opened, eighth, ninth = LAST - 11.5e-6, LAST - 2e-6, LAST - 1e-6
    points = [(0, reset), (opened, reset), (opened + 10e-9, trial8), (eighth, trial8),
              (eighth + 10e-9, trial8), (ninth, trial8), (ninth + 10e-9, trial9), (LAST + 1e-6, trial9)]
    pwl = " ".join(f"{time:.9g} {value}" for time, value in points)
    lines = ["residue test", ".param vdd=1.2", ".subckt holder", f"Vout {probe} 0 PWL({pwl})",
             f"Rout {probe} 0 1k", ".ends", "Xdut holder"]
    lines += [f"Vq{bit} q{bit} 0 {(code >> bit) & 1}" for bit in range(10)]
    lines += [".control", "tran 10n 21u", f"set last = {LAST:.6g}", ".include $ROOT/benches/residue.inc",
              "print reading residue", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    return deckrun.run(text, "residue")


class Reading(unittest.TestCase):
    def reading(self, *args):
        status, log = run(deck(*args))
        self.assertEqual(status, 0, log[-2000:])
        return conv.values(log, ["reading", "residue"])

    def test_known_even_code(self):
        # bit 0 dropped: the last trial's DAC is 937; V_X 1/6 LSB below the trip point
        found = self.reading(936, 0.5, 0.45, 0.51)
        self.assertAlmostEqual(found["residue"], -0.01 / 0.06, delta=1e-4)
        self.assertAlmostEqual(found["reading"], 937 + 0.01 / 0.06, delta=1e-4)

    def test_known_odd_code_and_sign(self):
        # bit 0 kept: the DAC is the code; V_X above the trip point reads lower
        found = self.reading(499, 0.5, 0.58, 0.48)
        self.assertAlmostEqual(found["residue"], 0.02 / 0.1, delta=1e-4)
        self.assertAlmostEqual(found["reading"], 499 - 0.2, delta=1e-4)

    def test_step_size_scales_the_residue(self):
        small = self.reading(499, 0.5, 0.58, 0.48)["residue"]
        large = self.reading(499, 0.5, 0.68, 0.48)["residue"]
        self.assertAlmostEqual(small, 2 * large, delta=1e-4)

    def test_saturated_output_fails(self):
        status, log = run(deck(993, 0.5, 0.0, 0.001))
        self.assertTrue(status != 0 or re.search(r"(?m)^Error", log), "a saturated output gave a reading")

    def test_missing_probe_fails(self):
        status, log = run(deck(499, 0.5, 0.58, 0.48, probe="other"))
        self.assertTrue(status != 0 or re.search(r"(?m)^Error", log), "a missing probe gave no error")


if __name__ == "__main__":
    unittest.main()
