# ============================================================================
# bench_times.py : conversions and run time of each bench run
# ============================================================================
"""Reads a sign-off run's folder (build/signoff/paucap/spec by default) and
prints a Markdown table: bench, corner or sample, conversions simulated, and
the wall time of the run from its first file to its log's last write."""

import sys
from pathlib import Path

CONVERSIONS = {"convert": 2, "powerup": 2, "energy": 1, "cp_shift": 3, "cp_shift_edges": 4,
               "sense_window": 1, "supply_step": 4, "codes": 9, "temp_shift": 4, "vdd_shift": 4,
               "ratio": 2, "az_loop": 0, "chain_resolve": 0, "handshake": 0,
               # block runs and Icarus conversions of the model; 2 + 5 transistor conversions
               "model": 0, "agree": 7, "logic": 0, "reset": 0, "flow": 0}


def seconds(run):
    files = [path for path in run.rglob("*") if path.is_file()]
    if not files:
        raise SystemExit(f"{run} holds no files")
    stamps = [path.stat().st_mtime for path in files]
    # the tool writes the header and cells first; a command with no corner has neither
    starts = [path.stat().st_mtime for path in files if path.name in ("cells.spice", "header.spice")]
    first = min(starts or stamps)
    return max(stamps) - first


def main(folder):
    rows = []
    for bench in sorted(Path(folder).iterdir()):
        if not bench.is_dir():
            continue
        if bench.name not in CONVERSIONS:
            raise SystemExit(f"bench {bench.name} has no conversion count here")
        for run in sorted(bench.iterdir()):
            rows.append((bench.name, run.name, CONVERSIONS[bench.name], seconds(run)))
    print("| Bench | Corner or sample | Conversions | Seconds |")
    print("|---|---|---|---|")
    for bench, run, count, time in rows:
        print(f"| {bench} | {run} | {count} | {time:.0f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/paucap/spec")
