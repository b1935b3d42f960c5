# ============================================================================
# datasheet_tables.py : the datasheet's generated tables from a sign-off run
# ============================================================================
"""Writes doc/electrical.rst, which the datasheet includes in parts: the
electrical characteristics (every row of the sign-off configuration with its
limit, typical and worst figure, source and status), the vref ripple limit
from the supply_step bench, the chain's noise bound with the effective bits
and figure of merit taken from it, the trim figures of the model bench, and
the known limits from signoff/pending. `make datasheet` calls it.

    python3 tools/datasheet_tables.py [--run DIR] [--commit SHA] [--out FILE]

A run folder, file or figure that is missing stops it with an error; nothing
missing is ever written as zero."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import effective_bits  # noqa: E402

CONFIG = "signoff/paucap.toml"
PENDING = "signoff/pending"
RUN = "build/signoff/paucap/spec"
COMMAND = "signoff run signoff/paucap.toml"
TYPICAL = "typ_1p20V_27C"
TOP_CODE = 993            # 15 x 62 + 63
PEDESTAL_TERM = 62.5      # the code's vref term beside C_S/u: 62 units of the MSB trial plus the pedestal
RIPPLE_LSB = 0.5

# The noise that the datasheet gives at the trim point: the chain's input noise
# at 52 pF at typical, a .noise estimate with the auto-zero's weighting (a block
# bench, not part of the sign-off run). It bounds the trim point's noise, whose
# node is smaller: referred to the input charge, the noise falls with the node's
# capacitance. The model bench's own trim-point figure holds the chain's sampled
# noise constant in volts below 52 pF, so it is a lower estimate.
NOISE_BOUND_LSB = 0.0999
NOISE_BOUND_RUN = "tools/ngrun typ benches/chain_noise.sp"
NOISE_BOUND_COMMIT = "f94361c"

# netlists behind each bench's figure
SOURCE = {
    "convert": "extracted core", "powerup": "extracted core", "cp_shift": "extracted core",
    "cp_shift_edges": "extracted core", "energy": "extracted core", "sense_window": "extracted core",
    "supply_step": "extracted core", "codes": "extracted core", "temp_shift": "extracted core",
    "vdd_shift": "extracted core", "ratio": "extracted core", "az_loop": "extracted core",
    "chain_resolve": "extracted chain",
    "model": "model", "agree": "model vs extracted core",
    "logic": "RTL", "reset": "RTL", "handshake": "RTL",
    "flow": "flow",
}

STATUS = {"met": "met", "missed": "missed", "not measured": "not measured"}


class DataError(Exception):
    pass


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def read_config(path):
    """Corners and [[spec]] rows in the order the sign-off tool prints them:
    the included file's rows first."""
    with open(path, "rb") as handle:
        own = tomllib.load(handle)
    included = {}
    if "include" in own:
        with open(ROOT / own["include"], "rb") as handle:
            included = tomllib.load(handle)
    corners = {c["name"]: c for c in included.get("corner", []) + own.get("corner", [])}
    rows = included.get("spec", []) + own.get("spec", [])
    if not corners or not rows:
        raise DataError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path):
    """{row: [(where, value, unit)]} from the run's values.csv."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DataError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def read_table(path):
    """Rows of the run's table.md as lists of cells ('\\|' kept as '|')."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines()[2:]:
        if not line.startswith("|"):
            continue
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DataError(f"{path}: a row with {len(cells)} cells: {line}")
        rows.append(cells)
    return rows


def read_printed(path, names):
    """{name: value} of the 'name = value' lines of a bench's log; every name
    must be there, and the last print of a name counts."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise DataError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_pending(path):
    """[(key, reason, group heading)] of signoff/pending."""
    entries = []
    heading = ""
    for line in path.read_text().splitlines():
        if line.startswith("# ----"):
            heading = line.strip("# -")
            continue
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        entries.append((key, reason.strip(), heading))
    return entries


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise DataError(f"git {' '.join(args)}: {done.stderr.decode().strip()}")
    return done.stdout


def stale_inputs(report, commit):
    """Recorded inputs of the run (report.json) whose hash differs from the
    file at the commit; build products are left out."""
    if not report.is_file():
        raise DataError(f"{report} is missing")
    inputs = json.loads(report.read_text()).get("inputs")
    if not inputs:
        raise DataError(f"{report} records no inputs")
    differ = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/"):
            continue
        done = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=ROOT, capture_output=True)
        if done.returncode != 0 or hashlib.sha256(done.stdout).hexdigest() != digest:
            differ.append(name)
    return differ


# ----------------------------------------------------------------------------
# figures of a row
# ----------------------------------------------------------------------------
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        raise DataError(f"row {row['name']} has no limit")
    return ", ".join(parts)


def worst_of(row, figures):
    """(where, value) farthest into or past the limit."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(figures, key=lambda f: abs(f[1] - middle))
    if "max" in row:
        return max(figures, key=lambda f: f[1])
    return min(figures, key=lambda f: f[1])


def expected_conditions(row, corners):
    if "samples" in row:
        return row["samples"]
    return len(row.get("corners", corners))


def number(value):
    return f"{value:.5g}"


def source_of(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCE:
        raise DataError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCE[bench]


def judge(rows, corners, values, table):
    """One dict a row; the status is the sign-off's own, as its table gives it."""
    if len(table) != len(rows):
        raise DataError(f"table.md has {len(table)} rows, the configuration {len(rows)}")
    judged = []
    stale = []
    for row, cells in zip(rows, table):
        about, limit, status_text = cells[0], cells[1], cells[7]
        if limit != limit_text(row):
            raise DataError(f"row {row['name']}: table.md gives '{limit}', the configuration "
                            f"'{limit_text(row)}': the run is not of this configuration")
        if about != row.get("about", row["name"]):
            stale.append(row["name"])
        stretch = status_text.endswith("(stretch)")
        status = status_text.removesuffix("(stretch)").strip()
        status = next((v for k, v in STATUS.items() if status.startswith(k)), None)
        if status is None:
            raise DataError(f"row {row['name']}: unknown status '{status_text}'")
        figures = [(where, value) for where, value, _ in values.get(row["name"], [])]
        if status == "not measured":
            entry = {"typical": None, "worst": None, "where": None, "count": len(figures)}
        else:
            if not figures:
                raise DataError(f"row {row['name']}: status '{status_text}' but no figure in values.csv")
            where, worst = worst_of(row, figures)
            typical = [v for w, v in figures if w == TYPICAL]
            entry = {"typical": typical[0] if typical else None, "worst": worst, "where": where,
                     "count": len(figures)}
        entry |= {"row": row, "status": status, "stretch": stretch, "limit": limit,
                  "expected": expected_conditions(row, corners), "source": source_of(row)}
        judged.append(entry)
    return judged, stale


# ----------------------------------------------------------------------------
# vref ripple and model figures
# ----------------------------------------------------------------------------
def ripple(run, corners):
    """Per corner: the vref step of the bench, the measured and expected
    moves at the bench's C_S, and the step that moves a full-scale code by
    half an LSB. The expected move (C_S/u + 62.5) dV/vref gives the bench's
    C_S/u, and the measured move is scaled from there to 993 units."""
    found = []
    for name, corner in corners.items():
        folder = run / "supply_step" / name
        deck = folder / "run.sp"
        if not deck.is_file():
            raise DataError(f"{deck} is missing")
        match = re.search(r"\bdstepr\s*=\s*(\S+)", deck.read_text())
        if not match:
            raise DataError(f"{deck}: no vref step (dstepr)")
        step = spice_number(match.group(1))
        figures = read_printed(folder / "run.log", ["dvm_vref_lsb", "dvm_vref_expected_lsb"])
        vref = corner.get("params", {}).get("vref")
        if not vref or step <= 0 or figures["dvm_vref_expected_lsb"] <= 0 or figures["dvm_vref_lsb"] <= 0:
            raise DataError(f"supply_step at {name}: vref, step or figure not positive")
        units = figures["dvm_vref_expected_lsb"] * vref / step - PEDESTAL_TERM
        per_mv = figures["dvm_vref_lsb"] / (step * 1e3) * (TOP_CODE + PEDESTAL_TERM) / (units + PEDESTAL_TERM)
        found.append({"corner": name, "vref": vref, "step_mv": step * 1e3, "units": units,
                      "measured": figures["dvm_vref_lsb"], "expected": figures["dvm_vref_expected_lsb"],
                      "per_mv": per_mv, "limit_mv": RIPPLE_LSB / per_mv})
    return found


def fine_units(run, corners):
    """{corner: fine unit in fF} from the convert bench, which measures it by
    charge on the netlists that the conversion simulates."""
    return {name: read_printed(run / "convert" / name / "run.log", ["fine_unit_ff"])["fine_unit_ff"]
            for name in corners}


MODEL_NAMES = ["fine_unit_ff", "eps_lsb", "noise_trim_lsb", "weight", "offset", "parts",
               "mistrim_median_pct", "mistrim_single_pct"]


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
def plain(text):
    """Text from the configuration or the pending list, with reStructuredText's
    inline markup characters escaped."""
    return re.sub(r"([\\|*`])", r"\\\1", text)


def cell(text):
    text = str(text)
    return text if text else "-"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header] + rows:
        lines.append(f"   * - {cell(line[0])}")
        lines += [f"     - {cell(item)}" for item in line[1:]]
    return lines + [""]


def where_text(where):
    if not where:
        return ""
    where = re.sub(r" temp=(\S+)", r", \1 C", where)
    return where.replace(" sample ", ", sample ")


def electrical_rows(judged):
    rows = []
    for entry in judged:
        row = entry["row"]
        status = entry["status"]
        if status != "not measured" and entry["count"] < entry["expected"]:
            status += f" ({entry['count']} of {entry['expected']} conditions)"
        if status == "not measured" and entry["count"]:
            status += f" (figures at {entry['count']} of {entry['expected']} conditions)"
        if entry["stretch"]:
            status += " (stretch)"
        worst = ""
        if entry["worst"] is not None:
            worst = f"{number(entry['worst'])} ({where_text(entry['where'])})"
        typical = number(entry["typical"]) if entry["typical"] is not None else ""
        if entry["status"] == "not measured":
            typical = worst = "not measured"
        rows.append([f"``{row['name']}``", plain(row.get("about", row.get("reason", ""))), entry["limit"], typical,
                     worst, row.get("unit", ""), entry["source"], status])
    return rows


def pending_misses(entries, judged):
    """Rows missed in the run and the pending entries under a 'missed' or
    'not met' heading, each with its reason; a missed row that is not
    pending stops the generator, since the sign-off would then fail."""
    by_name = {e["row"]["name"]: e for e in judged}
    pending = {key.split(":")[-1]: (key, reason, heading) for key, reason, heading in entries if ":spec:" in key}
    misses = []
    for name, entry in by_name.items():
        if entry["status"] == "missed" and not entry["stretch"]:
            if name not in pending:
                raise DataError(f"row {name} is missed in the run and not in {PENDING}")
            figure = f"{number(entry['worst'])} {entry['row'].get('unit', '')}".strip()
            misses.append([f"``{name}``", f"{entry['limit']} {entry['row'].get('unit', '')}".strip(),
                           f"{figure} ({where_text(entry['where'])})", plain(pending[name][1])])
    for key, reason, heading in entries:
        if ":" in key or not re.search(r"missed|not met", heading):
            continue
        misses.append([f"``{key}``", "block budget of the plan", "in the reason", plain(reason)])
    return misses


def not_measured(entries, judged):
    pending = {key.split(":")[-1]: reason for key, reason, _ in entries if ":spec:" in key}
    return [[f"``{e['row']['name']}``", plain(pending.get(e["row"]["name"], "not in the pending list"))]
            for e in judged if e["status"] == "not measured"]


def figure_of_merit(run, enob):
    """Energy per conversion at typical over 2^ENOB, in fJ a step: the energy
    bench's figure and the given effective bits."""
    energy = read_printed(run / "energy" / TYPICAL / "run.log", ["energy_nj"])["energy_nj"]
    return energy * 1e6 / 2 ** enob


def write(out, commit, command, judged, stale, differ, ripples, model, units, misses, unmeasured, enob, fom):
    lines = [
        ".. Generated by `make datasheet` with tools/datasheet_tables.py from the sign-off run",
        f".. ({command}) of commit {commit}, and from the chain's noise bound, set in that",
        f".. tool ({NOISE_BOUND_RUN} on commit {NOISE_BOUND_COMMIT}). Do not edit; run `make datasheet` again.",
        "",
        f".. |run| replace:: ``{command}`` on commit ``{commit}``",
        f".. |commit| replace:: ``{commit}``",
        f".. |ripple_mv| replace:: {math.floor(100 * min(r['limit_mv'] for r in ripples)) / 100:.2f} mV",
        f".. |trim_parts| replace:: {model['parts']:.0f}",
        f".. |mistrim_median| replace:: {model['mistrim_median_pct']:.1f} %",
        f".. |mistrim_single| replace:: {model['mistrim_single_pct']:.1f} %",
        f".. |noise_bound| replace:: {NOISE_BOUND_LSB:.4f} LSB",
        f".. |noise_run| replace:: ``{NOISE_BOUND_RUN}`` on commit ``{NOISE_BOUND_COMMIT}``",
        f".. |model_noise| replace:: {model['noise_trim_lsb']:.2f} LSB",
        f".. |enob| replace:: {math.floor(100 * enob) / 100:.2f}",     # a lower bound: rounded down
        f".. |fom_fj| replace:: {math.ceil(fom):.0f} fJ",               # an upper bound: rounded up
    ]
    for name, unit in units.items():
        label = name.split("_")[0]
        lines += [f".. |unit_{label}| replace:: {unit:.2f} fF",
                  f".. |scale_{label}| replace:: {unit * TOP_CODE / 1000:.2f} pF"]
    lines += [
        "",
        ".. electrical-start",
        "",
    ]
    if stale or differ:
        lines += ["Note that this run does not match the sources of commit "
                  f"``{commit}`` in full."]
        if differ:
            lines += [f"Its recorded inputs differ from that commit in {', '.join(f'``{d}``' for d in differ)}."]
        if stale:
            lines += [f"The run's text of the rows {', '.join(f'``{s}``' for s in stale)} differs from "
                      "the configuration's, which is shown here."]
        lines += [""]
    lines += ["The table below gives every row of the sign-off configuration, from |run|. The typical",
              f"figure is the one at {TYPICAL}; the worst is taken over every corner, sample or crossing",
              "that the row names, and the status is the sign-off's own.", ""]
    lines += list_table(["Row", "Condition", "Limit", "Typical", "Worst (where)", "Unit", "Source", "Status"],
                        electrical_rows(judged), [10, 34, 9, 8, 13, 5, 9, 10])
    lines += [".. electrical-end", "", ".. ripple-start", ""]
    lines += ["The table below gives the supply_step bench's vref figure at each corner of |run|, the",
              "expected move (C_S/u + 62.5) dV/vref at the bench's C_S, and the step that moves a",
              f"full-scale code ({TOP_CODE} units) by {RIPPLE_LSB} LSB.", ""]
    lines += list_table(["Corner", "vref (V)", "Step (mV)", "Bench C_S/u", "Measured (LSB)", "Expected (LSB)",
                         "Full scale (LSB/mV)", f"Limit for {RIPPLE_LSB} LSB (mV)"],
                        [[r["corner"], f"{r['vref']:.2f}", f"{r['step_mv']:.2f}", f"{r['units']:.0f}",
                          f"{r['measured']:.3f}", f"{r['expected']:.3f}", f"{r['per_mv']:.3f}",
                          f"{r['limit_mv']:.2f}"] for r in ripples],
                        [16, 8, 8, 10, 11, 11, 12, 12])
    lines += [".. ripple-end", "", ".. limits-start", ""]
    if misses:
        lines += ["The table below gives every row missed in |run| and every block budget that",
                  "the pending list of the sign-off gives as not met, with the best figure and its reason.", ""]
        lines += list_table(["Item", "Limit", "Figure (where)", "Reason"], misses, [14, 12, 14, 60])
    else:
        lines += ["No row is missed in |run|, and the pending list of the sign-off names no budget",
                  "as not met.", ""]
    if unmeasured:
        lines += ["The rows below have no figure in |run|, with the pending list's reason.", ""]
        lines += list_table(["Row", "Reason"], unmeasured, [16, 84])
    lines += [".. limits-end", ""]
    out.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("--run", default=RUN, help="the run's spec folder")
    parser.add_argument("--model", help="the model bench's folder at typical (default RUN/model/typ_1p20V_27C)")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse --short HEAD)")
    parser.add_argument("--command", default=COMMAND, help="command that made the run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="doc/electrical.rst")
    parser.add_argument("--allow-stale", action="store_true",
                        help="write the tables when the run's inputs differ from the commit, and say so")
    args = parser.parse_args()

    try:
        run = ROOT / args.run
        if not run.is_dir():
            raise DataError(f"{run} is missing")
        commit = args.commit or git("rev-parse", "--short", "HEAD").decode().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise DataError(f"'{commit}' is not a commit")
        git("cat-file", "-e", f"{commit}^{{commit}}")
        corners, rows = read_config(ROOT / args.config)
        judged, stale = judge(rows, corners, read_values(run / "values.csv"), read_table(run / "table.md"))
        differ = stale_inputs(run.parent / "report.json", commit)
        if (stale or differ) and not args.allow_stale:
            raise DataError(f"the run does not match commit {commit}: inputs {differ}, row text {stale}")
        ripples = ripple(run, corners)
        model_folder = Path(args.model) if args.model else run / "model" / TYPICAL
        model = read_printed(ROOT / model_folder / "command.log", MODEL_NAMES)
        entries = read_pending(ROOT / PENDING)
        units = fine_units(run, corners)
        enob = effective_bits(NOISE_BOUND_LSB)
        write(ROOT / args.out, commit, args.command, judged, stale, differ, ripples, model, units,
              pending_misses(entries, judged), not_measured(entries, judged), enob, figure_of_merit(run, enob))
    except (DataError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_tables: {error}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
