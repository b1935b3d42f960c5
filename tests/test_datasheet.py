# ============================================================================
# test_datasheet.py : the vref ripple limit that the datasheet states
# ============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_tables as tables  # noqa: E402

CORNERS = {"typ": {"params": {"vref": 1.2}}, "fast": {"params": {"vref": 1.32}}}


def run_folder(root, figures):
    """supply_step run folders with a 2 mV vref step and the given
    (measured, expected) figures per corner."""
    for name, (measured, expected) in figures.items():
        folder = root / "supply_step" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(".param dstepr=2m\n")
        (folder / "run.log").write_text(f"dvm_vref_lsb = {measured}\ndvm_vref_expected_lsb = {expected}\n")
    return root


class Ripple(unittest.TestCase):
    def test_known_answer(self):
        # measured as expected: (993 + 62.5) LSB per vref, so 0.5 LSB is 0.5 x 1.2 V / 1055.5
        with tempfile.TemporaryDirectory() as root:
            expected = (849 + 62.5) * 2e-3 / 1.2
            found = tables.ripple(run_folder(Path(root), {"typ": (expected, expected)}), {"typ": CORNERS["typ"]})
        self.assertAlmostEqual(found[0]["limit_mv"], 0.5 * 1200 / 1055.5, places=4)
        self.assertAlmostEqual(found[0]["units"], 849, places=6)

    def test_twice_the_move_halves_the_limit(self):
        with tempfile.TemporaryDirectory() as root:
            expected = (849 + 62.5) * 2e-3 / 1.2
            found = tables.ripple(run_folder(Path(root), {"typ": (2 * expected, expected)}), {"typ": CORNERS["typ"]})
        self.assertAlmostEqual(found[0]["limit_mv"], 0.25 * 1200 / 1055.5, places=4)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(Path(root), {"typ": (1.5, 1.5)})
            (folder / "supply_step" / "typ" / "run.log").write_text("dvm_vref_lsb = 1.5\n")
            with self.assertRaises(tables.DataError):
                tables.ripple(folder, {"typ": CORNERS["typ"]})

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(Path(root), {"typ": (1.5, 1.5)})
            with self.assertRaises(tables.DataError):
                tables.ripple(folder, CORNERS)


if __name__ == "__main__":
    unittest.main()


class FigureOfMerit(unittest.TestCase):
    def energy_run(self, root, text):
        folder = root / "energy" / tables.TYPICAL
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
        return root

    def test_known_answer(self):
        # 1.024 nJ over 2^10 steps is 1000 fJ; half a bit fewer gives sqrt(2) more
        with tempfile.TemporaryDirectory() as root:
            run = self.energy_run(Path(root), "energy_nj = 1.024\n")
            self.assertAlmostEqual(tables.figure_of_merit(run, 10.0), 1000.0, places=6)
            self.assertAlmostEqual(tables.figure_of_merit(run, 9.5), 1000.0 * 2 ** 0.5, places=6)

    def test_missing_energy_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(tables.DataError):
                tables.figure_of_merit(Path(root), 10.0)
            run = self.energy_run(Path(root), "energy_nj = \n")
            with self.assertRaises(tables.DataError):
                tables.figure_of_merit(run, 10.0)
