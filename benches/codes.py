# ============================================================================
# codes.py : codes at five sensor values after trim
# ============================================================================
"""Trims at 1.2 V and 27 C (modes 01 and 10), sets weight and offset, then
converts C_S = 1, 4, 8, 12 and 15 pF at C_P = 8 pF at the corner. Prints each
point, the worst error over all five (error_lsb) and over the points below the
converter's full scale (in_range_error_lsb)."""

import sys

import conversion as conv

POINTS = ["1p", "4p", "8p", "12p", "15p"]


def main():
    conditions = conv.Conditions()
    zero_code, test_code = conv.measure_trim(conditions)
    weight, offset = conv.trim(zero_code, test_code)
    print(f"zero_code = {zero_code:g}")
    print(f"test_code = {test_code:g}")
    print(f"weight = {weight}")
    print(f"offset = {offset}")

    errors, in_range, units = {}, {}, []
    full_scale = 15 * weight + 63 - offset
    for point in POINTS:
        code, unit_ff = conv.convert(conditions, f"cs_{point}", point, weight=weight, offset=offset)
        cs = conv.farads(point)
        expected = cs / (unit_ff * 1e-15)
        errors[point] = conv.code_error(code, cs, unit_ff)
        if expected <= full_scale:
            in_range[point] = errors[point]
        units.append(unit_ff)
        print(f"code_{point}f = {code:g}")
        print(f"expected_{point}f = {expected:.3f}")
        print(f"error_{point}f = {errors[point]:.3f}")

    # every process of one sample must have drawn the same array
    if max(units) - min(units) > 1e-6 * max(units):
        raise conv.BenchError(f"the fine unit differs between runs of one sample: {units}")
    print(f"fine_unit_ff = {units[0]:.6f}")
    point, value = conv.worst(errors)
    print(f"error_lsb = {value:.3f}")
    print(f"worst_point_pf = {conv.farads(point) * 1e12:g}")
    point, value = conv.worst(in_range)
    print(f"in_range_error_lsb = {value:.3f}")
    print(f"points_in_range = {len(in_range)}")


if __name__ == "__main__":
    try:
        main()
    except conv.BenchError as error:
        print(f"codes: {error}", file=sys.stderr)
        sys.exit(1)
