# ============================================================================
# test_readout.py : tests of the conversion decks' readout lines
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

def bits(code):
    return [(code >> bit) & 1 for bit in range(10)]


def deck(first, second, tread, names=None):
    """q0..q9 carry `first` until 1.2 us, then `second`."""
    names = names or [f"q{bit}" for bit in range(10)]
    sources = []
    for bit, (a, b) in enumerate(zip(bits(first), bits(second))):
        sources.append(f"V{names[bit]} {names[bit]} 0 PWL(0 {a} 1.2u {a} 1.21u {b})")
    return "\n".join([
        "readout test",
        ".param vdd=1.2",
        *sources,
        ".control",
        "tran 10n 2u",
        f"set tread = {tread}",
        ".include $ROOT/benches/readout.inc",
        "print code",
        ".endc",
        ".end",
    ]) + "\n"


def run(text):
    return deckrun.run(text, "readout")


class Readout(unittest.TestCase):
    def test_known_code(self):
        status, log = run(deck(718, 301, "1u"))
        self.assertEqual(status, 0, log[-2000:])
        self.assertEqual(conv.values(log, ["code"])["code"], 718)

    def test_read_time_picks_the_later_code(self):
        status, log = run(deck(718, 301, "1.6u"))
        self.assertEqual(status, 0, log[-2000:])
        self.assertEqual(conv.values(log, ["code"])["code"], 301)

    def test_read_outside_the_run_fails(self):
        status, log = run(deck(718, 301, "5u"))
        self.assertTrue(status != 0 or re.search(r"(?m)^Error", log), "a read after the run's end gave no error")

    def test_missing_bit_fails(self):
        names = [f"q{bit}" for bit in range(10)]
        names[5] = "qx"
        status, log = run(deck(718, 301, "1u", names))
        self.assertTrue(status != 0 or re.search(r"(?m)^Error", log), "a missing code bit gave no error")


if __name__ == "__main__":
    unittest.main()
