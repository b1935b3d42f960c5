# ============================================================================
# blocks.py : block runs that give the real-number model its parameters
# ============================================================================
"""Four ngspice runs at the corner and sample that the sign-off tool gives,
each on its netlist ($SIGNOFF_NETLIST, extracted where drawn) and header:

units  every element that the logic switches, by charge: each fine bit and
       the pedestal of cdac_fine, each coarse bit of cdac_coarse (8, 4, 2 and
       1 cells wired as the converter has them) and the test unit step their
       bottom plates from vss to vref in turn while a source holds the top
       plates, with the chain and the open switch on them; then a 100 mV
       step of the top gives the top-plate capacitance. The cells of one
       coarse bit switch together, so each gets its bit's charge over its
       count as its own capacitance in the model.
leak   the current that the chain's input and the open switch draw from V_X,
       a DC sweep of V_X (gate and junction currents are DC in the models;
       a transient staircase read the slow settling of I1's bias instead).
vx     I1's residual offset on the trim condition (C_S = C_P = 8 pF): V_X
       before and after the switch opens gives the injected charge; a slow
       ramp through 1 pF, up and down, finds the V_X at which out4 and out5
       cross, the decision point of the chain.
noise  the chain's .noise estimate through the auto-zero (benches/chain_noise.sp
       on this netlist): the switch's sampled term and the decision term.

params() returns the model's parameters as {name: value}; write_params()
writes them in the model's file format."""

import re

import conversion as conv

ROOT = conv.ROOT
NLEAK = 8

# ---- units deck timing (s)
T_FIRST = 0.6e-6          # first plate step
T_STEP = 0.3e-6           # one element each
ELEMENTS = [f"b{k}" for k in range(6)] + ["ped"] + [f"c{k}" for k in range(4)] + ["test"]
COARSE_CELLS = {3: range(0, 8), 2: range(8, 12), 1: range(12, 14), 0: range(14, 15)}   # model's c_unit index
T_TOP = T_FIRST + T_STEP * len(ELEMENTS)
TOP_STEP = 0.1            # V
EDGE = 2e-9

# ---- vx deck timing (s)
T_OPEN = 1e-6             # the switch opens (the loop starts settled from the operating point)
T_RAMP = 1.5e-6           # ramp down from here ...
T_LOW = 3e-6              # ... to -RAMP, up to +RAMP ...
T_HIGH = 6e-6             # ... and down again to -RAMP: about 0.3 mV/us at V_X
T_END = 9e-6
RAMP = 0.015              # V on the 1 pF coupling capacitor: about 0.4 mV at V_X, five times
                          # the offset, injection and lag found at any corner or sample
C_SENSE = 8e-12           # trim condition
C_PAR = 8e-12


def header_lines(conditions, title):
    # Sparse, not the KLU of the sign-off's options: on KLU three of ten mismatch
    # samples stopped in these decks (the noise deck asks for Sparse itself)
    return [f"* {title}", f".include {conditions.header}", f".include {conditions.netlist}",
            ".option sparse"]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_source(name, node, when, level):
    """A logic-level source that rises at `when` with 2 ns edges."""
    return f"V{name} {node} 0 {pwl([(0, 0), (when, 0), (when + EDGE, level)])}"


def window(name, start, stop, signal):
    """Mean of a signal over a window, in full precision (meas keeps 7 digits)."""
    return [f"let w_{name} = (time gt {start:.6g}) * (time lt {stop:.6g})",
            f"let {name} = mean({signal} * w_{name}) / mean(w_{name})"]


def level_points(conditions):
    """V_X levels of the leakage table, from 0.1 V to vref."""
    vref = conditions.vref
    return [0.1 + (vref - 0.1) * k / (NLEAK - 1) for k in range(NLEAK)]


def units_deck(conditions):
    vref, vddd = conditions.vref, conditions.vddd
    hold = 0.45 * vref
    lines = header_lines(conditions, "model block run: elements by charge, top capacitance, leakage")
    lines += ["Vref vrefs 0 {vref}", "Rref vrefs vref 1", "Vdda vdas 0 {vdd}", "Rdda vdas vdda 1",
              "Ven en 0 {vdd}", "Vaz az 0 0"]
    for k, element in enumerate(ELEMENTS):
        lines.append(step_source(element, f"g{element}", T_FIRST + k * T_STEP, vddd))
    top = [(0, hold), (T_TOP, hold), (T_TOP + EDGE, hold + TOP_STEP)]
    lines += [f"Vtop tops 0 {pwl(top)}", "Vmt tops vx 0",
              # charge integrator, 1 V per nC: the capacitor shares the solver's discretisation
              "Fq 0 q Vmt 1", "Cq q 0 1n", "Rq q 0 1t",
              "XF vref 0 vx gb5 gb4 gb3 gb2 gb1 gb0 gped cdac_fine",
              f".include {ROOT / 'spice' / 'cdac_coarse.spice'}",
              "XC vref 0 vx gc3 gc2 gc1 gc0 cdac_coarse", "XT vref 0 vx gtest ccoarse_unit",
              # held gates on 1 kH: held over the 0.3 us windows (2.5 kHz on CCP); with 1 MH
              # one mismatch sample stopped at the coarse MSB's step, timestep too small
              "XAZ vdda 0 az vx i1o azsw", f".include {ROOT / 'benches' / 'chain_held.inc'}",
              "XCH vdda 0 en vx i1o out4 out5 chain_held lh=1e3", "XL vdda 0 0 out4 out5 cmpl latch"]
    stop = T_TOP + T_STEP
    control = [".control", "save v(q) v(vref)", f"tran 2n {stop:.6g}"]
    # leakage slope from two quiet windows before the first step
    control += window("qa", 0.20e-6, 0.25e-6, "v(q)") + window("qb", 0.50e-6, 0.55e-6, "v(q)")
    control += ["let slope = (qb - qa) / 0.3e-6"]
    for k, element in enumerate(ELEMENTS):
        t = T_FIRST + k * T_STEP
        control += window(f"q0_{element}", t - 40e-9, t - 10e-9, "v(q)")
        control += window(f"q1_{element}", t + 240e-9, t + 270e-9, "v(q)")
        control += window(f"s_{element}", t + 240e-9, t + 270e-9, "v(vref)")
        # plate up by the swing: the top gives up C x swing (1 V of q is 1 nC)
        control += [f"let c_{element} = -((q1_{element} - q0_{element}) - slope * 280e-9) * 1e-9 / s_{element}",
                    f"print c_{element}"]
    control += window("qt0", T_TOP - 40e-9, T_TOP - 10e-9, "v(q)")
    control += window("qt1", T_TOP + 240e-9, T_TOP + 270e-9, "v(q)")
    control += [f"let c_top = ((qt1 - qt0) - slope * 280e-9) * 1e-9 / {TOP_STEP}", "print c_top"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def leak_deck(conditions):
    lines = header_lines(conditions, "model block run: current drawn from V_X, switch open")
    lines += ["Vdda vdas 0 {vdd}", "Rdda vdas vdda 1", "Ven en 0 {vdd}", "Vaz az 0 0",
              "Vx vxs 0 0.5", "Vmx vxs vx 0",
              "XAZ vdda 0 az vx i1o azsw", f".include {ROOT / 'benches' / 'chain_held.inc'}",
              "XCH vdda 0 en vx i1o out4 out5 chain_held", "XL vdda 0 0 out4 out5 cmpl latch"]
    points = level_points(conditions)
    # 1 mV steps: the chain's gain is too high for a coarse continuation
    control = [".control", "save i(vmx)", f"dc vx {points[0]:.6g} {points[-1] + 2e-3:.6g} 1m"]
    for k, level in enumerate(points):
        control += [f"meas dc leak_i{k} find i(vmx) at={level:.6g}", f"let leak_v{k} = {level:.6g}",
                    f"print leak_v{k} leak_i{k}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def vx_deck(conditions):
    vddd = conditions.vddd
    lines = header_lines(conditions, "model block run: injection and decision point of the chain")
    lines += ["Vref vrefs 0 {vref}", "Rref vrefs vref 1", "Vdda vdas 0 {vdd}", "Rdda vdas vdda 1",
              "Ven en 0 {vdd}",
              # the switch opens at T_OPEN; az comes through two inverters sized as the top's
              # logic buffer (paucap_lbuf: 0.6/0.3 um, then 1.6/0.8 um for the switch's gate
              # load and its wiring), here on vdda, since azsw buffers az again on vdda
              f"Vazi azi 0 {pwl([(0, vddd), (T_OPEN, vddd), (T_OPEN + EDGE, 0)])}",
              "XP1 azn azi vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1",
              "XN1 azn azi 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1",
              "XP2 az azn vdda vdda sg13_lv_pmos w=1.6u l=0.13u ng=1",
              "XN2 az azn 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1",
              # the reset state: fine bits and coarse units at vss, pedestal and test unit at vref
              "Vlo glo 0 0", "Vhi ghi 0 {vddd}",
              "XF vref 0 vx glo glo glo glo glo glo ghi cdac_fine",
              f".include {ROOT / 'spice' / 'cdac_coarse.spice'}",
              "XC vref 0 vx glo glo glo glo cdac_coarse", "XT vref 0 vx ghi ccoarse_unit",
              # bench sensor: 8 pF through 1 kOhm from a plate held at vref; C_P to ground
              f"Cs vx sp {C_SENSE:g}", "Rs sp vref 1k", f"Cp vx 0 {C_PAR:g}",
              f"Vr r 0 {pwl([(0, 0), (T_RAMP, 0), (T_LOW, -RAMP), (T_HIGH, RAMP), (T_END, -RAMP)])}",
              "Cc r vx 1p",
              # the bias hold opens half a clock before the switch, as after the long reset
              f"Vbh bh 0 {pwl([(0, vddd), (T_OPEN - 0.5e-6, vddd), (T_OPEN - 0.5e-6 + EDGE, 0)])}",
              "XAZ vdda 0 az vx i1o azsw", "XCH vdda 0 en bh vx i1o out4 out5 chain",
              "XL vdda 0 0 out4 out5 cmpl latch"]
    control = [".control", "save v(vx) v(out4) v(out5)", f"tran 2n {T_END:.6g}"]
    control += window("vm1", T_OPEN - 0.1e-6, T_OPEN - 0.05e-6, "v(vx)")
    control += window("vopen", T_RAMP - 0.1e-6, T_RAMP - 0.05e-6, "v(vx)")
    control += ["let vd = v(out4) - v(out5)",
                f"meas tran tup when vd=0 rise=1 from={T_LOW:.6g}",
                f"meas tran tdn when vd=0 fall=1 from={T_HIGH:.6g}",
                "meas tran vup find v(vx) at=tup", "meas tran vdn find v(vx) at=tdn",
                "let vdec = (vup + vdn) / 2", "print vm1 vopen vup vdn vdec", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noise_deck(conditions):
    text = (ROOT / "benches" / "chain_noise.sp").read_text()
    kept = []
    for line in text.splitlines():
        if re.match(r"\.param\s+vdd\s*=", line) or re.match(r"\.include\s+\$ROOT/build/xschem/", line):
            continue
        kept.append(line)
    title, rest = kept[0], kept[1:]
    text = "\n".join([title, f".include {conditions.header}", f".include {conditions.netlist}"] + rest) + "\n"
    text = text.replace(".include $ROOT/benches/cds_noise.inc", (ROOT / "benches" / "cds_noise.inc").read_text())
    return text.replace("$ROOT", str(ROOT))


def params(conditions):
    """Runs the four decks and returns the model's parameters."""
    units = conv.values(conv.simulate(conditions, "units", units_deck(conditions)),
                        [f"c_{e}" for e in ELEMENTS] + ["c_top"])
    leak = conv.values(conv.simulate(conditions, "leak", leak_deck(conditions)),
                       [f"leak_v{k}" for k in range(NLEAK)] + [f"leak_i{k}" for k in range(NLEAK)])
    vx = conv.values(conv.simulate(conditions, "vx", vx_deck(conditions)), ["vm1", "vopen", "vup", "vdn", "vdec"])
    noise = conv.values(conv.simulate(conditions, "noise", noise_deck(conditions)),
                        ["noise_open_uv", "noise_reset_uv"])
    p = {"vref": conditions.vref, "c_ped": units["c_ped"], "c_top": units["c_top"]}
    p |= {f"c_fine{k}": units[f"c_b{k}"] for k in range(6)}
    for bit, cells in COARSE_CELLS.items():
        p |= {f"c_unit{k}": units[f"c_c{bit}"] / len(cells) for k in cells}
    p["c_unit15"] = units["c_test"]
    c_tot = p["c_top"] + C_SENSE + C_PAR
    p["vm1"] = vx["vm1"]
    p["q_inj"] = (vx["vopen"] - vx["vm1"]) * c_tot
    p["v_os"] = vx["vdec"] - vx["vm1"]
    p["sigma_rst52"] = noise["noise_reset_uv"] * 1e-6
    p["sigma_dec"] = noise["noise_open_uv"] * 1e-6
    for k in range(NLEAK):
        p[f"leak_v{k}"] = leak[f"leak_v{k}"]
        p[f"leak_i{k}"] = leak[f"leak_i{k}"]
    check(p)
    return p


def check(p):
    """Stops on parameters that no working core gives."""
    for k in range(6):
        if p[f"c_fine{k}"] <= 0:
            raise conv.BenchError(f"fine bit {k} reads {p[f'c_fine{k}']:g} F")
    for k in range(16):
        if p[f"c_unit{k}"] <= 0:
            raise conv.BenchError(f"coarse unit {k} reads {p[f'c_unit{k}']:g} F")
    if not 0 < p["c_ped"] < p["c_fine0"]:
        raise conv.BenchError(f"pedestal {p['c_ped']:g} F is not below the least fine bit")
    if p["c_top"] <= 0:
        raise conv.BenchError(f"top-plate capacitance {p['c_top']:g} F")
    if not 0 < p["vm1"] < p["vref"] * 1.5:
        raise conv.BenchError(f"trip point {p['vm1']:g} V")


def fine_unit(p):
    """The fine array's full scale over 63 (F)."""
    return sum(p[f"c_fine{k}"] for k in range(6)) / 63


def write_params(p, path, about):
    lines = [f"# {about}", "# written by benches/blocks.py; one 'name value' a line, SI units"]
    lines += [f"{name} {value:.9g}" for name, value in p.items()]
    path.write_text("\n".join(lines) + "\n")
