# ============================================================================
# ratio.py : coarse-to-fine ratio and the measured weight
# ============================================================================
"""Measures the coarse unit and the fine unit by charge on the converter's own
cells (the deck dac_units.sp on $SIGNOFF_NETLIST), then runs the trim
conversions (modes 01 and 10 at 1.2 V, 27 C). Prints coarse_fine_ratio,
zero_code, weight and weight_error (weight minus the ratio rounded)."""

import re
import sys

import conversion as conv

UNITS = conv.ROOT / "benches" / "dac_units.sp"


def unit_deck(conditions):
    body = UNITS.read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include\s+\$ROOT/build/xschem/\S+\s*$", "", body)
    body = re.sub(r"(?m)^\.param vdd=\S+\s*$", "", body)
    return f"* dac units by charge\n.include {conditions.header}\n.include {conditions.netlist}\n{body}"


def main():
    conditions = conv.Conditions()
    found = conv.values(conv.simulate(conditions, "units", unit_deck(conditions)),
                        ["coarse_fine_ratio", "fine_unit_ff", "coarse_unit_ff"])
    ratio = found["coarse_fine_ratio"]
    print(f"coarse_fine_ratio = {ratio:.5f}")
    print(f"fine_unit_ff = {found['fine_unit_ff']:.5f}")
    print(f"coarse_unit_ff = {found['coarse_unit_ff']:.4f}")

    zero_code, test_code = conv.measure_trim(conditions)
    weight, offset = conv.trim(zero_code, test_code)
    print(f"zero_code = {zero_code:g}")
    print(f"test_code = {test_code:g}")
    print(f"weight = {weight}")
    print(f"weight_error = {weight - round(ratio)}")


if __name__ == "__main__":
    try:
        main()
    except conv.BenchError as error:
        print(f"ratio: {error}", file=sys.stderr)
        sys.exit(1)
