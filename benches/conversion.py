# ============================================================================
# conversion.py : conversion runs for the command benches
# ============================================================================
"""Each conversion condition is one ngspice process on the netlist that the
sign-off tool gives ($SIGNOFF_NETLIST), with its corner header
($SIGNOFF_HEADER). A mismatch sample is drawn from the header's seed in the
order of the instances, so every process of one sample must simulate the same
netlist; only parameters change between them."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "converter.inc"
READOUT = ROOT / "benches" / "readout.inc"
UNIT = ROOT / "benches" / "unit.inc"
LOGIC = ROOT / "build" / "rtl" / "paucap_cosim.vvp"

# times of the fixture's conversions (clock edges at 0.5 us + n us)
CONVERT_READ = 29e-6      # first conversion, modes 00 and 11
MEASURE_READ = 25e-6      # first conversion, modes 01 and 10
MEASURE2_READ = 37e-6     # second conversion, modes 01 and 10
MODE_SWITCH = 25.0e-6     # between the two trim conversions
UNIT_HOLD = 29.2e-6       # sense pin held from here for the second conversion
UNIT_END = 44.5e-6        # last clock edge of that conversion (unit.inc)
HOLD_LEVEL = 0.25         # below every trip point, so every trial is kept

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|cannot open|This VVP simulation", re.M)


class BenchError(Exception):
    """A run that gives no trustworthy figure."""


def values(text, names):
    """{name: float} for each name printed as 'name = number'; the last print wins."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not hits:
            raise BenchError(f"{name} was not printed")
        if not re.fullmatch(NUMBER, hits[-1]) or not math.isfinite(float(hits[-1])):
            raise BenchError(f"{name} = {hits[-1]} is not a number")
        found[name] = float(hits[-1])
    return found


def code_error(code, cs_farad, unit_ff):
    """|code - C_S / fine unit| in LSB."""
    if unit_ff <= 0:
        raise BenchError(f"fine unit {unit_ff} fF is not positive")
    return abs(code - cs_farad / (unit_ff * 1e-15))


def trim(zero_code, test_code):
    """(weight, offset) from the zero-input and test-mode codes."""
    for name, code in (("zero", zero_code), ("test", test_code)):
        if code != int(code) or not 0 <= code <= 63:
            raise BenchError(f"{name} code {code} is not a fine code")
    weight = int(test_code) - int(zero_code)
    if not 0 < weight < 128:
        raise BenchError(f"weight {weight} does not fit the 7-bit pin")
    return weight, int(zero_code)


def worst(errors):
    """(key, value) of the largest error."""
    if not errors:
        raise BenchError("no error to take the worst of")
    return max(errors.items(), key=lambda item: item[1])


class Conditions:
    """The corner and sample that the sign-off tool gives through the environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.vddd = float(environ["SIGNOFF_VDDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this through signoff") from None


def deck(conditions, title, params, tran_stop, control, vdd=None, temp=None):
    """A conversion deck: header, netlist, fixture, parameters and control lines."""
    fixture = FIXTURE.read_text().replace("$ROOT", str(ROOT))
    fixture = re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./paucap_cosim.vvp"]', fixture)
    readout = READOUT.read_text()
    lines = [f"* {title}", f".include {conditions.header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd} vref={vdd} vddd={vdd}")
    settings = {"tmode": 1, "mode1b": params["mode1"], "mode0b": params["mode0"],
                "ramp0": 0, "tramp": "1u", "trst": "1.2u", "tunit": 1, "vhold": HOLD_LEVEL,
                "tstepa": 1, "dstepa": 0, "tstepr": 1, "dstepr": 0,
                "tpause": 1, "tgap": "2u", "tperiod": "18u"} | params
    lines += [f".param {name}={value}" for name, value in settings.items()]
    lines += [f".include {conditions.netlist}", fixture]
    saved = " ".join(f"v(q{bit})" for bit in range(10)) + " v(qhold) v(vref)"
    lines += [".control", "save " + saved, f"tran 10n {tran_stop:.6g}", *control, ".endc", ".end"]
    text = "\n".join(lines).replace(".include $ROOT/benches/unit.inc", UNIT.read_text())
    return text.replace(".include $ROOT/benches/readout.inc", readout) + "\n"


def simulate(conditions, name, text):
    """Run one deck in its own folder; returns the log. Any error raises."""
    folder = conditions.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing: run make cosim")
    link = folder / "paucap_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} in {folder}")
    if match := ERRORS.search(log):
        line = log[match.start():].split("\n", 1)[0]
        raise BenchError(f"ngspice in {folder}: {line.strip()}")
    return log


def read_code(at):
    return ["set tread = " + f"{at:.6g}", ".include $ROOT/benches/readout.inc", "print code"]


def full_code(weight, offset):
    """Code of a conversion that keeps every trial: 15 coarse units and 63 fine."""
    return min(1023, max(0, 15 * weight + 63 - offset))


def read_unit(weight, offset):
    """Fine unit by charge from the held conversion that follows the first one."""
    return ["let scored_code = code", f"set unit_full = {full_code(weight, offset)}",
            f"set tunit_end = {UNIT_END:.6g}", ".include $ROOT/benches/unit.inc",
            "let code = scored_code", "print code fine_unit_ff"]


def measure_trim(conditions, cs="8p", cp="8p"):
    """Zero-input and test-mode codes at 1.2 V and 27 C, in one process."""
    params = {"cs": cs, "cp": cp, "mode1": 0, "mode0": 1, "weight": 62, "offset": 0,
              "tmode": f"{MODE_SWITCH:.6g}", "mode1b": 1, "mode0b": 0}
    control = read_code(MEASURE_READ) + ["let zero_code = code"] + read_code(MEASURE2_READ)
    control += ["let test_code = code", "print zero_code test_code"]
    text = deck(conditions, "trim: modes 01 and 10 at 1.2 V, 27 C", params, MEASURE2_READ + 0.2e-6,
                control, vdd=1.2, temp=27)
    found = values(simulate(conditions, "trim", text), ["zero_code", "test_code"])
    return found["zero_code"], found["test_code"]


def convert(conditions, name, cs, cp="8p", weight=62, offset=0, vdd=None, temp=None, unit=False):
    """One mode-00 conversion; returns (code, fine unit in fF), the unit only
    where `unit` asks for the held conversion that measures it, else None."""
    params = {"cs": cs, "cp": cp, "mode1": 0, "mode0": 0, "weight": weight, "offset": offset}
    control = read_code(CONVERT_READ)
    stop = CONVERT_READ + 0.2e-6
    if unit:
        params |= {"tunit": f"{UNIT_HOLD:.6g}"}
        control += read_unit(weight, offset)
        stop = UNIT_END + 0.7e-6
    text = deck(conditions, f"conversion {name}", params, stop, control, vdd=vdd, temp=temp)
    found = values(simulate(conditions, name, text), ["code"] + (["fine_unit_ff"] if unit else []))
    return found["code"], found.get("fine_unit_ff")


def farads(text):
    """'8p' -> 8e-12."""
    match = re.fullmatch(rf"({NUMBER})([pfn]?)", text)
    if not match:
        raise BenchError(f"{text} is not a capacitance")
    return float(match[1]) * {"": 1, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]
