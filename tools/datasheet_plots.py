# ============================================================================
# datasheet_plots.py : the datasheet's main curves from a sign-off run
# ============================================================================
"""Writes four small PNGs into doc/: the code against C_S and the INL and DNL
against code (the model bench's ramp and linearity at typical), the code
shift against C_P (cp_shift and cp_shift_edges at each corner) and the
energy of one conversion by supply (energy at typical). `make datasheet`
calls it with the project's matplotlib.

    python tools/datasheet_plots.py [--run DIR] [--commit SHA] [--out DIR]

A run folder, file or figure that is missing stops it with an error."""

import argparse
import csv
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = "build/signoff/paucap/spec"
COMMAND = "signoff run signoff/paucap.toml"
TYPICAL = "typ_1p20V_27C"
CORNERS = ["typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_125C"]
STEP_UNITS = 0.05         # the model bench's ramp step in fine units
SIZE = (6, 4)             # inches at 100 dpi
DPI = 100


class DataError(Exception):
    pass


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def need(path):
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path


def printed(path):
    """{name: value} of the 'name = value' lines of a bench's log."""
    found = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figures(path, names):
    found = printed(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def fine_unit(params_path):
    """The fine array's full scale over 63 (F), from the model's params.txt."""
    values = {}
    for line in need(params_path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not line.startswith("#"):
            values[words[0]] = float(words[1])
    names = [f"c_fine{k}" for k in range(6)]
    if any(name not in values for name in names):
        raise DataError(f"{params_path}: c_fine0..5 missing")
    return sum(values[name] for name in names) / 63


def ramp(path):
    """Codes of the model's C_S ramp, in order of its steps."""
    steps = []
    for line in need(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "ramp":
            steps.append((int(words[1]), int(words[2])))
    if not steps or [k for k, _ in steps] != list(range(len(steps))):
        raise DataError(f"{path}: the ramp's steps are missing or out of order")
    return [code for _, code in steps]


def linearity(path):
    codes, inl, dnl_codes, dnl = [], [], [], []
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["code", "edge_lsb", "inl_lsb", "dnl_lsb"]:
            raise DataError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            codes.append(int(line["code"]))
            inl.append(float(line["inl_lsb"]))
            if line["dnl_lsb"] != "":
                dnl_codes.append(int(line["code"]))
                dnl.append(float(line["dnl_lsb"]))
    if len(codes) < 2 or not dnl:
        raise DataError(f"{path}: no linearity figures")
    return codes, inl, dnl_codes, dnl


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------
# PNGs are kept in memory and written only once every plot has its data
PENDING = []


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.4")
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    PENDING.append((path, image.getvalue()))


def plot_transfer(model, out, footer):
    unit = fine_unit(model / "params.txt")
    codes = ramp(model / "ramp.txt")
    step = STEP_UNITS * unit
    # keep the first step of each code, so the curve draws as steps
    xs, ys = [], []
    for k, code in enumerate(codes):
        if not ys or code != ys[-1]:
            xs.append(k * step * 1e12)
            ys.append(code)
    xs.append((len(codes) - 1) * step * 1e12)
    ys.append(codes[-1])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(xs, ys, where="post", linewidth=1.2, label="code (model, trimmed)")
    axes.plot([0, xs[-1]], [0, xs[-1] * 1e-12 / unit], "--", color="0.5", linewidth=0.8,
              label=f"C_S / u, u = {unit * 1e15:.2f} fF")
    axes.set_xlabel("C_S (pF)")
    axes.set_ylabel("code")
    axes.set_xlim(0, xs[-1])
    axes.set_ylim(0, 1023)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"Code against C_S at {TYPICAL}", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "code_vs_cs.png", footer)


def plot_linearity(model, out, footer):
    codes, inl, dnl_codes, dnl = linearity(model / "linearity.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(codes, inl, linewidth=0.8)
    top.set_ylabel("INL (LSB)")
    top.axhline(0, color="0.5", linewidth=0.5)
    top.grid(alpha=0.3)
    top.set_title(f"INL and DNL of the trimmed code at {TYPICAL} (model)", fontsize=10)
    bottom.plot(dnl_codes, dnl, linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("DNL (LSB)")
    bottom.axhline(0, color="0.5", linewidth=0.5)
    bottom.grid(alpha=0.3)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, codes[-1])
    for axes, values in ((top, inl), (bottom, dnl)):
        reach = max(0.1, 1.2 * max(abs(v) for v in values))
        axes.set_ylim(-reach, reach)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "inl_dnl.png", footer)


CODE_NAME = re.compile(r"^code_(?:(\d+)p_)?cp(\d+)$")


def cp_points(run, corner):
    """{C_S in pF: [(C_P in pF, code)]} of both C_P benches at one corner;
    code_cpN is at C_S = 8 pF, code_Kp_cpN at K pF."""
    points = {}
    for bench, names in (("cp_shift", ["code_cp0", "code_cp16", "code_cp32"]),
                         ("cp_shift_edges", ["code_1p_cp0", "code_1p_cp16", "code_14p_cp0", "code_14p_cp16"])):
        for name, code in figures(run / bench / corner / "run.log", names).items():
            sensor, parasitic = CODE_NAME.match(name).groups()
            points.setdefault(int(sensor or 8), []).append((int(parasitic), code))
    return points


def plot_cp_shift(run, out, footer):
    figure, panels = plt.subplots(1, 3, figsize=SIZE, sharey=True)
    markers = {"typ_1p20V_27C": ("o", 9), "slow_1p08V_m40C": ("s", 6), "fast_1p32V_125C": ("^", 4)}
    by_corner = {corner: cp_points(run, corner) for corner in CORNERS}
    for axes, sensor in zip(panels, sorted(by_corner[TYPICAL])):
        for corner, points in by_corner.items():
            series = sorted(points[sensor])
            base = dict(series)[0]
            marker, size = markers[corner]
            axes.plot([p for p, _ in series], [c - base for _, c in series], marker=marker, markersize=size,
                      fillstyle="none", linewidth=0.8, label=corner.split("_")[0])
        axes.axhspan(-1, 1, color="tab:green", alpha=0.08)
        axes.set_title(f"C_S = {sensor} pF", fontsize=9)
        axes.set_xlabel("C_P (pF)")
        axes.set_xticks([0, 16, 32])
        axes.set_xlim(-2, 34)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("code - code at C_P = 0 (LSB)")
    panels[0].set_ylim(-2, 2)
    panels[0].legend(loc="lower left", fontsize=7)
    figure.suptitle("Code shift against C_P, before trim (extracted core)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "cp_shift.png", footer)


def plot_energy(run, out, footer):
    names = ["energy_vdda_nj", "energy_vref_nj", "energy_vddd_nj", "energy_nj"]
    found = figures(run / "energy" / TYPICAL / "run.log", names)
    parts = [found[name] for name in names[:3]]
    if abs(sum(parts) - found["energy_nj"]) > 0.01 * found["energy_nj"]:
        raise DataError(f"energy: the supplies add to {sum(parts)} nJ, the total is {found['energy_nj']} nJ")
    figure, axes = plt.subplots(figsize=SIZE)
    bars = axes.bar(["vdda", "vref", "vddd"], parts, color=["tab:blue", "tab:orange", "tab:green"], width=0.5)
    for bar, value in zip(bars, parts):
        axes.annotate(f"{value:.4f} nJ", (bar.get_x() + bar.get_width() / 2, value), ha="center", va="bottom",
                      fontsize=8, xytext=(0, 2), textcoords="offset points")
    axes.set_ylabel("energy per conversion (nJ)")
    axes.set_ylim(0, 1.2 * max(parts))
    axes.grid(axis="y", alpha=0.3)
    axes.set_title(f"Energy by supply at {TYPICAL}, C_S = 15 pF, C_P = 16 pF: {found['energy_nj']:.3f} nJ in all",
                   fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "energy.png", footer)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", default=RUN, help="the run's spec folder")
    parser.add_argument("--model", help="the model bench's folder at typical (default RUN/model/typ_1p20V_27C)")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse --short HEAD)")
    parser.add_argument("--command", default=COMMAND, help="command that made the run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    plt.rcParams.update({"font.size": 8, "savefig.dpi": DPI})
    try:
        run = ROOT / args.run
        if not run.is_dir():
            raise DataError(f"{run} is missing")
        commit = args.commit
        if not commit:
            done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
            commit = done.stdout.strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
            raise DataError(f"'{commit}' is not a commit")
        model = ROOT / (args.model or run / "model" / TYPICAL)
        out = ROOT / args.out
        out.mkdir(parents=True, exist_ok=True)
        footer = f"{args.command}, commit {commit}; tools/datasheet_plots.py"
        plot_transfer(model, out, footer)
        plot_linearity(model, out, footer)
        plot_cp_shift(run, out, footer)
        plot_energy(run, out, footer)
        for path, image in PENDING:
            path.write_bytes(image)
            print(f"wrote {path}")
    except (DataError, OSError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
