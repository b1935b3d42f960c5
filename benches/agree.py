# ============================================================================
# agree.py : the real-number model against the extracted core
# ============================================================================
"""At the corner that the sign-off tool gives (typical in the row), the model
takes its parameters from the block runs (benches/blocks.py) and the core is
simulated as transistors with its extracted cells (benches/conversion.py).
Both are trimmed the same way, with one reading of each mode at C_S = C_P =
8 pF, 1.2 V and 27 C, and then convert C_S = 1, 4, 8, 12 and 15 pF at C_P =
8 pF. Transient runs carry no device noise, so the model runs with its noise
off here. Prints both codes and trims, and max_diff_lsb, the worst
|model code - transistor code|."""

import sys

import blocks
import conversion as conv
import model

POINTS = ["1p", "4p", "8p", "12p", "15p"]


def main():
    conditions = conv.Conditions()
    folder = conditions.folder
    p = blocks.params(conditions)
    params = folder / "params.txt"
    blocks.write_params(p, params, f"paucap_model parameters at {folder.name}")

    vvp = model.compile_model(folder)
    args = [f"+params={params}", f"+cs={blocks.C_SENSE:g}", f"+cp={blocks.C_PAR:g}", "+median=1", "+noise=0",
            f"+points={len(POINTS)}"] + [f"+cs{k}={conv.farads(point):g}" for k, point in enumerate(POINTS)]
    lines = model.run_model(vvp, folder, "points", args)
    model_weight, model_offset = model.trim_of(lines)
    model_codes = {}
    for words in lines:
        if words[0] == "point":
            model_codes[POINTS[int(words[1])]] = int(words[3])
    if sorted(model_codes) != sorted(POINTS):
        raise conv.BenchError(f"the model converted {sorted(model_codes)}")

    zero_code, test_code = conv.measure_trim(conditions)
    weight, offset = conv.trim(zero_code, test_code)
    print(f"model_weight = {model_weight}")
    print(f"model_offset = {model_offset}")
    print(f"weight = {weight}")
    print(f"offset = {offset}")
    print(f"fine_unit_ff = {blocks.fine_unit(p) * 1e15:.5f}")

    diffs = {}
    for point in POINTS:
        code, _ = conv.convert(conditions, f"cs_{point}", point, weight=weight, offset=offset)
        diffs[point] = abs(model_codes[point] - code)
        print(f"model_code_{point}f = {model_codes[point]}")
        print(f"code_{point}f = {code:g}")
        print(f"diff_{point}f = {diffs[point]:g}")
    point, value = conv.worst(diffs)
    print(f"max_diff_lsb = {value:g}")
    print(f"worst_point_pf = {conv.farads(point) * 1e12:g}")


if __name__ == "__main__":
    try:
        main()
    except conv.BenchError as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
