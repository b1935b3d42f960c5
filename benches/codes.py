# ============================================================================
# codes.py : codes at five sensor values after trim
# ============================================================================
"""Trims at 1.2 V and 27 C (modes 01 and 10), sets weight and offset, then
converts C_S = 1, 4, 8, 12 and 15 pF at C_P = 8 pF at the corner. The fine
unit is measured by charge in the runs of the first and the last point, which
must agree, since every run of one sample simulates the same draw. Prints
each point, the worst error over all five (error_lsb) and over the points
below the converter's full scale (in_range_error_lsb)."""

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

    codes, units = {}, []
    for point in POINTS:
        measure = point in (POINTS[0], POINTS[-1])
        codes[point], unit_ff = conv.convert(conditions, f"cs_{point}", point, weight=weight, offset=offset,
                                             unit=measure)
        if measure:
            units.append(unit_ff)

    # both measurements see one draw; they differ only by the simulation's accuracy
    if max(units) - min(units) > 1e-4 * max(units):
        raise conv.BenchError(f"the fine unit differs between runs of one sample: {units}")
    unit_ff = sum(units) / len(units)
    print(f"fine_unit_ff = {unit_ff:.6f}")

    errors, in_range = {}, {}
    full_scale = 15 * weight + 63 - offset
    for point in POINTS:
        cs = conv.farads(point)
        expected = cs / (unit_ff * 1e-15)
        errors[point] = conv.code_error(codes[point], cs, unit_ff)
        if expected <= full_scale:
            in_range[point] = errors[point]
        print(f"code_{point}f = {codes[point]:g}")
        print(f"expected_{point}f = {expected:.3f}")
        print(f"error_{point}f = {errors[point]:.3f}")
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
