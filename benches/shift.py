# ============================================================================
# shift.py : mid-scale code shift over temperature or supply
# ============================================================================
"""Trims at 1.2 V and 27 C, then converts C_S = 8 pF at C_P = 8 pF at both
ends of the temperature range (temp) or of the supply range (vdd), keeping
the corner's process and the other condition. Prints shift_lsb."""

import sys

import conversion as conv

ENDS = {"temp": (-40, 125), "vdd": (1.08, 1.32)}


def main(kind):
    conditions = conv.Conditions()
    zero_code, test_code = conv.measure_trim(conditions)
    weight, offset = conv.trim(zero_code, test_code)
    print(f"weight = {weight}")
    print(f"offset = {offset}")

    codes = []
    for end in ENDS[kind]:
        setting = {kind: end}
        code, _ = conv.convert(conditions, f"{kind}_{end:g}", "8p", weight=weight, offset=offset, **setting)
        codes.append(code)
        label = f"{end:g}".replace("-", "m").replace(".", "p")
        print(f"code_{kind}_{label} = {code:g}")
    print(f"shift_lsb = {abs(codes[1] - codes[0]):g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ENDS:
        print("usage: shift.py temp|vdd", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except conv.BenchError as error:
        print(f"shift: {error}", file=sys.stderr)
        sys.exit(1)
