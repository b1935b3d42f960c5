# ============================================================================
# chain_loop.py : loop gain of I1's shunt regulator (the FVF on a1)
# ============================================================================
"""I1's rail a1 is held by a flipped voltage follower: MF (source a1, gate
vfg) feeds x, the shunt MS (gate x) sinks from a1. The loop is broken at MS's
gate, which a deck cannot reach inside the cell: this script copies the chain
of $SIGNOFF_NETLIST with MS's gate moved to a node of its own, found by its
terminals (gate x, drain and source a1 and vss in either order, since an
extraction may swap them and renumbers every device).

The deck closes I1 through the auto-zero switch (az high) on C_IN, with the
bias sampled (bh high), so every node has a DC path. A 1 MH inductor closes
the loop at DC and the test signal enters through 1 mF:

    T(f) = -v(x) / v(xg)

Middlebrook's voltage half is enough here: MS's gate draws no current.
One chain for each C_IN (17.5 pF and 52 pF) in one run. Prints, for each,
the phase margin, the loop gain at 10 kHz and the unity-gain frequency, then
the worst of each: shunt_pm_deg, shunt_loop_db, shunt_ugf_mhz. Any failed
run, missing device or unreadable result exits with status 1."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWITCH = ROOT / "build" / "xschem" / "azsw.spice"
CELL = "chain"
SHUNT_GATE = "x"
SHUNT_ENDS = {"a1", "vss"}
BREAK = "xg_brk"                          # MS's gate once the loop is broken
C_IN = {"least": 17.5e-12, "largest": 52e-12}
F_LOOP = 1e4                              # the loop gain is read here (Hz)
F_START, F_STOP, PER_DECADE = 100.0, 1e10, 40

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|cannot open|singular matrix", re.M | re.I)


class BenchError(Exception):
    """A run that gives no trustworthy figure."""


# ---- netlist


def logical_lines(text):
    """The netlist's lines with continuations ('+') joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def break_shunt(text, cell=CELL):
    """The netlist with the shunt's gate in `cell` moved to BREAK. Exactly one
    MOS device (X line, NMOS model) must have gate x and its channel between
    a1 and vss."""
    lines = logical_lines(text)
    inside, found, seen_cell = False, [], False
    for k, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, seen_cell = True, True
            if BREAK in (w.lower() for w in words):
                raise BenchError(f"node {BREAK} already exists in {cell}")
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or len(words) < 6:
            continue
        if BREAK in (w.lower() for w in words[1:5]):
            raise BenchError(f"node {BREAK} already exists in {cell}")
        drain, gate, source, _bulk, model = (w.lower() for w in words[1:6])
        if "nmos" in model and gate == SHUNT_GATE and {drain, source} == SHUNT_ENDS:
            found.append(k)
    if not seen_cell:
        raise BenchError(f"no .subckt {cell} in the netlist")
    if len(found) != 1:
        raise BenchError(f"{len(found)} devices with gate {SHUNT_GATE} between a1 and vss in {cell}, "
                         "expected exactly one")
    words = lines[found[0]].split()
    words[2] = BREAK
    lines[found[0]] = " ".join(words)
    return "\n".join(lines)


# ---- loop gain


def read_loop(path):
    """(frequencies, complex T) from an ngspice wrdata file of one complex
    vector: a header line, then rows 'f re im' with f rising."""
    try:
        rows = Path(path).read_text().strip().split("\n")
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err.strerror}") from None
    if len(rows) < 3 or not rows[0].split() or rows[0].split()[0] != "frequency":
        raise BenchError(f"{path}: no wrdata header or too few rows")
    freqs, values = [], []
    for row in rows[1:]:
        words = row.split()
        if len(words) != 3 or not all(re.fullmatch(NUMBER, w) for w in words):
            raise BenchError(f"{path}: unreadable row '{row.strip()}'")
        f, re_t, im_t = map(float, words)
        if not all(map(math.isfinite, (f, re_t, im_t))) or (freqs and f <= freqs[-1]) or f <= 0:
            raise BenchError(f"{path}: bad row '{row.strip()}'")
        freqs.append(f)
        values.append(complex(re_t, im_t))
    return freqs, values


def unwrapped_phase(values):
    """Phase of each value in degrees, continuous from the first."""
    phases, last = [], None
    for value in values:
        p = math.degrees(cmath.phase(value))
        if last is not None:
            p -= 360 * round((p - last) / 360)
        phases.append(p)
        last = p
    return phases


def at(freqs, ys, f):
    """ys at f, linear in log f."""
    if not freqs[0] <= f <= freqs[-1]:
        raise BenchError(f"{f:g} Hz lies outside the sweep")
    for k in range(1, len(freqs)):
        if freqs[k] >= f:
            a, b = math.log(freqs[k - 1]), math.log(freqs[k])
            w = (math.log(f) - a) / (b - a)
            return ys[k - 1] + w * (ys[k] - ys[k - 1])
    return ys[-1]


def margin(freqs, values):
    """(unity-gain frequency, phase margin in degrees, gain in dB at
    F_LOOP) of a loop gain T. T must be negative feedback (its phase within
    90 degrees of 0 at the lowest frequency) and cross |T| = 1; where it
    crosses more than once, the worst margin is taken."""
    if any(v == 0 for v in values):
        raise BenchError("loop gain is zero at some frequency")
    gains = [20 * math.log10(abs(v)) for v in values]
    phases = unwrapped_phase(values)
    if abs(phases[0]) > 90:
        raise BenchError(f"phase {phases[0]:.1f} deg at {freqs[0]:g} Hz: not negative feedback")
    if gains[0] <= 0:
        raise BenchError(f"loop gain {gains[0]:.2f} dB at {freqs[0]:g} Hz: no gain to cross over")
    worst = None
    for k in range(1, len(freqs)):
        if (gains[k - 1] > 0) != (gains[k] > 0):
            w = gains[k - 1] / (gains[k - 1] - gains[k])
            lf = math.log(freqs[k - 1]) + w * (math.log(freqs[k]) - math.log(freqs[k - 1]))
            phase = phases[k - 1] + w * (phases[k] - phases[k - 1])
            pm = 180 + phase
            if worst is None or pm < worst[1]:
                worst = (math.exp(lf), pm)
    if worst is None:
        raise BenchError("the loop gain never crosses 0 dB within the sweep")
    return worst[0], worst[1], at(freqs, gains, F_LOOP)


def report(paths):
    """Figures from the wrdata files {case: path}; returns the printed lines."""
    lines, worst = [], {}
    for case, path in paths.items():
        ugf, pm, loop_db = margin(*read_loop(path))
        lines += [f"pm_{case}_deg = {pm:.4g}", f"loop_{case}_db = {loop_db:.4g}",
                  f"ugf_{case}_mhz = {ugf / 1e6:.4g}"]
        for name, value in (("pm", pm), ("loop", loop_db), ("ugf", ugf / 1e6)):
            worst[name] = min(worst.get(name, value), value)
    lines += [f"shunt_pm_deg = {worst['pm']:.4g}", f"shunt_loop_db = {worst['loop']:.4g}",
              f"shunt_ugf_mhz = {worst['ugf']:.4g}"]
    return lines


# ---- run


def deck(header, netlist):
    lines = ["* chain shunt loop, broken at MS's gate", f".include {header}", f".include {netlist}",
             f".include {SWITCH}",
             "Vdd vsup 0 {vdd}", "Rdd vsup vdda 1", "Ven en 0 {vdd}", "Vbh bh 0 {vdd}",
             "Vaz az 0 {vdd}", "Vinj inj 0 0 ac 1"]
    saves = []
    for case, cap in C_IN.items():
        x = f"xch_{case}"
        lines += [f"{x} vdda 0 en bh vx_{case} i1o_{case} o4_{case} o5_{case} chain",
                  f"xsw_{case} vdda 0 az vx_{case} i1o_{case} azsw",
                  f"Cin_{case} vx_{case} 0 {cap:g}",
                  f"Co4_{case} o4_{case} 0 20f", f"Co5_{case} o5_{case} 0 20f",
                  f"Lb_{case} {x}.x {x}.{BREAK} 1e6", f"Cb_{case} {x}.{BREAK} inj 1m"]
        saves += [f"v({x}.x)", f"v({x}.{BREAK})"]
    lines += [".control", "save " + " ".join(saves),
              f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}", "set wr_vecnames", "set wr_singlescale"]
    for case in C_IN:
        x = f"xch_{case}"
        lines += [f"let t_{case} = -v({x}.x)/v({x}.{BREAK})", f"wrdata loop_{case}.txt t_{case}"]
    lines += ["echo loop_written = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None
    for path in (header, netlist, SWITCH):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain_broken.spice").write_text(break_shunt(netlist.read_text()))
    (folder / "deck.sp").write_text(deck(header, folder / "chain_broken.spice"))
    for case in C_IN:
        (folder / f"loop_{case}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} in {folder}")
    if match := ERRORS.search(log):
        raise BenchError(f"ngspice in {folder}: {log[match.start():].split(chr(10), 1)[0].strip()}")
    if not re.search(r"(?m)^loop_written = 1", log):
        raise BenchError(f"ngspice in {folder} stopped before writing the loop gain")
    print("\n".join(report({case: folder / f"loop_{case}.txt" for case in C_IN})))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"chain_loop: {error}", file=sys.stderr)
        sys.exit(1)
