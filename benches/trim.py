# ============================================================================
# trim.py : the production trim on the transistors
# ============================================================================
"""The trim procedure at 1.2 V and 27 C on the corner's process and passives
and the sample's mismatch: one zero-input conversion (mode 01) and one
test-mode conversion (mode 10) at C_S = C_P = 8 pF, in one process; prints
both codes, the weight (test - zero) and the offset (zero). Transient runs
carry no device noise, so one reading of each mode stands for the median of
15 that the production rule takes (the model bench shows what the median
buys). `make trim` runs it at each corner and sample and writes the table."""

import sys

import conversion as conv


def main():
    conditions = conv.Conditions()
    zero_code, test_code = conv.measure_trim(conditions)
    weight, offset = conv.trim(zero_code, test_code)
    print(f"zero_code = {zero_code:g}")
    print(f"test_code = {test_code:g}")
    print(f"weight = {weight}")
    print(f"offset = {offset}")


if __name__ == "__main__":
    try:
        main()
    except conv.BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
