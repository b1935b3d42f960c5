# Paucap

Paucap is a 10-bit capacitance-to-digital converter hard macro for IHP SG13G2. It reads an
off-chip capacitive pressure or humidity sensor of up to 993 fine units (16.4 pF at the
typical unit of 16.5 fF, a 16 fF MIM cell with its drawn wiring, and 14.8 pF at the fast
corner) by successive approximation in the capacitance domain, and its code is meant to
move by no more than 1 LSB while the pad and cable parasitic on the sense pin swings from 0 to
16 pF. It runs from 1.08 to 1.32 V and from -40 to 125 C with a 1 MHz clock, 16 clocks per
conversion. The gain is a ratio to the on-chip MIM unit; weight and offset are trimmed in
production through two pins and held by the sensor hub.

## 1. Block diagram

The sensor's excitation plate is driven by `excdrv`; its other plate is the sense node V_X,
which carries the parasitic C_P, the two capacitor arrays, the test unit and the first stage of
the amplifier chain. During reset the switch `azsw` closes I1 around itself, so V_X settles to
I1's trip point and the chain's offset is stored on the input capacitance. I1 runs from a rail
held by a flipped voltage follower, and the gates that set that rail and I1's PMOS input are
sampled while the logic's bias hold `bh` is high and held through the conversion, from 1.5
clocks (half a clock after the long reset) before the switch opens. Every plate driver
(the excitation, the fine and coarse bits, the pedestal and the test unit) runs from the
reference rail `vref`, which sets the charge of both the sensor and the DAC; the chain, the
switch and the latch run from `vdda`, and the logic and its buffers from `vddd`. A logic signal
is buffered again on the rail of the block it drives.

```
                R_s (bench)
  exc  o------/\/\----||----------+---- sense (V_X) ---------------------+
   ^                 C_S          |                                      |
   |                            C_P (0-16 pF)         +------+   i1o   +-+---------------------+
 [excdrv] (vref)                  |                   | azsw |---------| chain: I1 -> I2 .. I5 |
   ^                              |                   +------+         +-----------+-----------+
   |        +--------------+------+-------+------------+                  out4, out5| (vdda)
   |        |              |              |            |                            v
   |  [cdac_coarse]   [cdac_fine]    [test unit]   [pedestal]                  [latch] StrongARM
   |   15 ccoarse_unit  6-bit, 16 fF   ccoarse_unit  1/2 unit                        | cmp
   |   bits 8/4/2/1     units          (62 units)    in cdac_fine                    v
   |   (drivers on vref)                                                      [paucap_ctrl] (vddd)
   +-------- az bh exc test ped bc[3:0] bf[5:0] lclk  <---------------------  SystemVerilog:
               (each through a transistor buffer)                         reset, 10 SAR trials,
                                                                          modes, trim arithmetic
```

The blocks and their views are listed below. The drawn cells are simulated from their
extraction in every converter bench; the others from their schematics.

| Block | Schematic or netlist | Layout | Kind |
|---|---|---|---|
| `excdrv` sensor excitation driver | `xschem/excdrv.sch` | - | leaf schematic |
| `azsw` auto-zero NMOS T-switch with V_M replica | `xschem/azsw.sch` | - | leaf schematic |
| `chain` I1 on a shunt-held rail with sampled bias, I2 to I5 cascode inverters, bias | `xschem/chain.sch` | `layout/chain.tcl` | drawn leaf |
| `latch` StrongARM comparator with SR output | `xschem/latch.sch` | `layout/latch.tcl` | drawn leaf |
| `cdac_fine` 6-bit array, pedestal, dummies, drivers | `xschem/cdac_fine.sch` | `layout/cdac_fine.tcl` | drawn leaf |
| `ccoarse_unit` 62 units with driver | `xschem/ccoarse_unit.sch` | `layout/ccoarse_unit.tcl` | drawn leaf |
| `cdac_coarse` 15 coarse units, bits 8/4/2/1 | `spice/cdac_coarse.spice` | - | SPICE |
| `paucap` analog top, logic buffers, decoupling | `spice/paucap.spice` | - | SPICE |
| `paucap_ctrl` conversion logic | `rtl/paucap_ctrl.sv` | `flow/` (the kit's stock OpenROAD flow) | SystemVerilog |
| `paucap_model` real-number model of the analog core | `model/paucap_model.sv` | - | SystemVerilog, parameters from block runs |

The views, each in its own folder: schematics of the leaves (`xschem/`, netlisted by xschem into
`build/xschem/`), SPICE of the levels above (`spice/`), the extracted core (Magic Tcl in
`layout/`, built into `build/layout/` and extracted by the sign-off), the real-number model
(`model/`), the logic (`rtl/`) and its route through the stock OpenROAD flow (`flow/`). The
datasheet is the Paucap datasheet (`doc/`).

A conversion runs as follows. The switch opens half a clock before the excitation falls and the
coarse MSB trial is set; ten trials follow, the first settling a whole clock and the others half a
clock before the latch fires. At the clock edge that updates `code`, the excitation, pedestal and
test plates return to vref. The DAC plates then fall in three groups half a clock apart (coarse
bit 3; bits 2 and 1; bit 0 and the fine bits), because the sensor's series resistance delays its
charge and one edge of the whole DAC would take V_X below ground, and the switch closes half a
clock after the last group. Between back-to-back conversions the switch is closed for 2.5 clocks.

## 2. Results

The table below is signoff's `spec/table.md` from `bash .ci/run` in a clean clone of commit
3f7e972 (with an empty HOME and a read-only copy of the locked files beside it), which runs
`signoff run` on every configuration in `signoff/`; the run took 2690 s on eight cores and exited
0. That is over the project's aim of 30 minutes: the rebuilt chain doubled the converter's
simulation time, and the KLU solver won back about a third of it (notes/ci-klu-solver.md, section
5 below). Later commits change only the documentation, schematic comments, attempt records, the
crossing table, the run-time table's conversion count for supply_step, the open items' wording
and the datasheet tool's noise figure, with one project item added (chain_leak). The four cells
of the core (`chain`, `latch`, `cdac_fine`, `ccoarse_unit`) are drawn and every converter bench simulates them from their C-only extraction, so `cp_shift`, `ratio`,
`weight` and every other converter row are judged on the extracted core. `excdrv`, `azsw`, the
buffers and the decoupling lie outside the core and stay schematic, which is why the sign-off
still writes "on the schematic". The model rows (`inl`, `dnl`, `missing_codes` and their mismatch
rows over ten samples) run the real-number model with parameters that the model bench measures on
the same extracted cells at each corner and sample; `model_agreement` compares the model with the
extracted core at typical (at most 1 LSB over the five inputs, at its limit). `logic_bench`,
`logic_reset` and `logic_handshake` are Icarus (and Verilator) runs of the RTL, and the three flow
rows come from the kit's stock OpenROAD flow. The verdict of the converter's configuration is
SIGNOFF OPEN: every failing item is on the pending list. Each drawn cell's own configuration ends
in SIGNOFF PASS (zero KLayout DRC errors, LVS matched, its rows met at the three corners), and all
five planted faults are caught: a coarse cell lost from `cdac_coarse` (conversion_typ), a coarse
cell wired to the wrong bit (dnl, on the model), the code formed from the mode pin instead of the
latched mode (logic_bench), a metal3 pitch in the latch (DRC of `signoff/latch.toml`), and the
chain's shunt loop without its compensation capacitor (shunt_pm of `signoff/chain.toml`).

Two rows are missed and listed with their figures. `codes_corners` fails at fast by its 15 pF
point alone, which lies above that corner's full scale of 14.83 pF (993 units of the 14.94 fF
extracted unit, since the kit's bcs corner lowers only the MIM area term); the lock marks it out
of reach with its three attempt records (Paucap architecture, "Known structural limit"), and the
other four points are within 0.75 LSB there (`codes_in_range`). `chain_resolve_slow_hot` reads
804 ns at ss, 1.08 V, 125 C against 400 ns, in the slower direction at 52 pF; it follows from the
chain budgets listed in `signoff/pending`. `sense_window` is now met (0.214 V at fast), and
`supply_step` reads at most 0.037 LSB. The datasheet (Paucap datasheet, sections 4, 5 and 9) gives
every row with its source, the vref ripple limit that follows from the supply-step bench, and the
open items.

The chain's own budgets are measured by block benches outside the sign-off (`tools/ngrun CORNER
benches/NAME.sp` on the schematic; the figures below come from runs on commits f94361c to
1c46f1c, all with the chain schematic of f94361c, which is that of the CI run above, and the
benches of that run unless a commit is named). I1 runs from a rail held by a flipped voltage follower at a replica's level, its
PMOS input takes V_X through a 4 pF capacitor with its gate sampled while `bh` is high, and its
NMOS input sets the trip point: V_M1 0.502 / 0.539 / 0.502 V (typ / slow / fast), at least 22 mV
above the floor of 0.25 vref + 0.15 V; gm 212 / 179 / 240 uS, A0 207 / 240 / 113 (`chain_ac.sp`);
the reset time constant at 52 pF 231 / 305 / 196 ns (`azsw_reset.sp`); 46.2 uA at typ
(`chain_idd.sp`). The chain's own configuration holds the rail's impedance at 10 kHz (at most
309 Ohm), the follower's phase margin (at least 81.9 deg), the held gates' droop over a
conversion (at most 0.034 LSB at 52 pF), start-up from zero supplies (at most 14.7 us) and the
trip point's move with vdda, all on the extracted chain in the CI run above. Its input noise is a .noise estimate
weighted by the auto-zero's correlated double sample, from the switch opening to the first
decision (2 us) and to the last (11 us), plus the switch's sampled noise (`benches/chain_noise.sp`,
tests in `tests/test_cds_noise.py`): 0.0999 / 0.112 / 0.125 LSB rms at 52 pF against a budget of
0.1 LSB. These figures bound the noise at the trim point (C_S = C_P = 8 pF), whose node is
smaller: referred to the input charge, the noise falls with the node's capacitance.
I1's first pole (119 / 93 / 65 ns against 30-48 ns) and the resolution from the opposite rail
stay listed with their attempt records (`signoff/pending`, `signoff/attempts/chain_*`). The gate
leakage on V_X, taken as charge along the largest excursion of a conversion
(`benches/chain_leak.sp` on commit e1ca9a1), is 0.041 LSB at typ and 0.108 LSB at slow; at fast that bench's
transient stops at the first trial's step, so no figure is given there. The chain's outputs
reach the latch with a common mode of at most 0.462 V (row `chain_out_cm` of
`signoff/chain.toml`, at slow), inside the 0.2-0.6 V range over which the latch's own row holds.

The conversion logic is clock-gated: seven of the kit's integrated clock gates open only on the
edges where their registers may change, and the flow bench of the CI run above reads 1.21 uW at
the kit's typical Liberty (546 cells on 9208.1 um^2 of core), 0.0194 nJ a conversion against the
plan's 0.02 nJ. With the energy row (0.955 nJ, the transistors over one whole conversion at
typical; 0.464 nJ with the old chain, which drew 20 uA against 46 uA now) and the chain's noise
bound at the trim point (0.0999 LSB rms at typical, so at least 9.91 effective bits), the figure
of merit E / 2^ENOB is at most 987 fJ a conversion step (`tools/datasheet_tables.py`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| one conversion of an 8 pF bench sensor at C_P = 8 pF, code against C_S over the fine unit | at most 1 | 0.16416 | LSB | typ_1p20V_27C | 0.16416 | 0.16416 | met on the schematic |
| one conversion of an 8 pF bench sensor at C_P = 8 pF, code against C_S over the fine unit | at most 2 | 0.56282 | LSB | slow_1p08V_m40C | 0.16416 | 0.56282 | met on the schematic |
| first conversion begun after rst_n is released, 1 us after the supplies, ramped from 0 V, settle; 8 pF sensor at C_P = 8 pF; no initial conditions | at most 2 | 0.50353 | LSB | fast_1p32V_125C | 0.17233 | 0.50353 | met on the schematic |
| I1 in its auto-zero loop, worst over the input node's least and largest capacitance | at least 60 | 84.639 | deg | slow_1p08V_m40C | 84.639 | 88.496 | met on the schematic |
| \|code(C_P = 16 pF) - code(C_P = 0)\| at C_S = 8 pF, before trim, extracted core | at most 1 | 0 | LSB | typ_1p20V_27C | 0 | 0 | met on the schematic |
| worst \|code - C_S / fine unit\| over C_S = 1, 4, 8, 12, 15 pF at C_P = 8 pF, after trim | at most 1 | 0.686 | LSB | typ_1p20V_27C | 0.686 | 0.686 | met on the schematic |
| worst \|code - C_S / fine unit\| over C_S = 1, 4, 8, 12, 15 pF at C_P = 8 pF, after trim | at most 2 | 11.058 | LSB | fast_1p32V_125C | 0.686 | 11.058 | missed on the schematic |
| as codes_corners, with fixed-seed mismatch; trim repeated for each seed | at most 2 | 0.848 | LSB | typ_1p20V_27C sample 5 | 0.343 | 0.848 | met on the schematic |
| \|code(125 C) - code(-40 C)\| at C_S = 8 pF, C_P = 8 pF, after trim at 1.2 V and 27 C | at most 1 | 1 | LSB | slow_1p08V_m40C | 0 | 1 | met on the schematic |
| \|code(1.32 V) - code(1.08 V)\| at C_S = 8 pF, C_P = 8 pF, after trim at 1.2 V and 27 C | at most 1 | 1 | LSB | slow_1p08V_m40C | 0 | 1 | met on the schematic |
| extracted coarse unit over the mean fine unit (fine full scale / 63), from the netlists that the converter benches simulate | at least 61.95, at most 62.05 | 61.995 |  | fast_1p32V_125C | 61.995 | 61.995 | met on the schematic |
| measured weight (test-mode code minus zero-input code) minus the ratio rounded | at least 0, at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met on the schematic |
| model after trim, extracted unit values; against the end-point line of the trimmed code, over codes 0 to 993 | at most 1 | 0.0873 | LSB | fast_1p32V_125C | 0.057 | 0.0873 | met on the schematic |
| model after trim, extracted unit values; against the end-point line of the trimmed code, over codes 0 to 993 | at most 0.5 | 0.0502 | LSB | fast_1p32V_125C | 0.0501 | 0.0502 | met on the schematic |
| model after trim, extracted unit values; against the end-point line of the trimmed code, over codes 0 to 993 | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met on the schematic |
| as inl, with the kit's capacitor mismatch | at most 1 | 0.1406 | LSB | typ_1p20V_27C sample 3 | 0.0803 | 0.1406 | met on the schematic |
| as dnl, with the kit's capacitor mismatch | at most 0.5 | 0.2502 | LSB | typ_1p20V_27C sample 3 | 0.05 | 0.2502 | met on the schematic |
| as missing_codes, with the kit's capacitor mismatch | at most 0 | 0 |  | typ_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| all supplies over one whole conversion at C_S = 15 pF, C_P = 16 pF | at most 2.2 | 0.95475 | nJ | typ_1p20V_27C | 0.95475 | 0.95475 | met on the schematic |
| worst \|model code - transistor code\| at C_S = 1, 4, 8, 12, 15 pF, C_P = 8 pF, after trim | at most 1 | 1 | LSB | typ_1p20V_27C | 1 | 1 | met on the schematic |
| logic_bench | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met |
| flow_route | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met |
| flow_setup | at least 0 | 8.3871 | ns | typ_1p20V_27C | 8.3871 | 8.3871 | met |
| flow_hold | at least 0 | 0.0922 | ns | typ_1p20V_27C | 0.0922 | 0.0922 | met |
| \|code(C_P = 32 pF) - code(C_P = 0)\| at C_S = 8 pF, before trim | at most 1 | 0 | LSB | typ_1p20V_27C | 0 | 0 | met on the schematic (stretch) |
| as inl | at most 0.5 | 0.0873 | LSB | fast_1p32V_125C | 0.057 | 0.0873 | met on the schematic (stretch) |
| 0.1 LSB at V_X from the opposite rail at 52 pF, through all five stages, at ss, 1.08 V, 125 C | at most 400 | 803.51 | ns | slow_1p08V_m40C temp=125 | 803.51 | 803.51 | missed on the schematic |
| worst \|code - C_S / fine unit\| over the points of C_S = 1, 4, 8, 12, 15 pF below that corner's full scale, after trim | at most 2 | 0.84 | LSB | slow_1p08V_m40C | 0.686 | 0.84 | met on the schematic |
| lowest V_X over the trials and the return that follows, C_S = 14 pF, C_P = 0; at -0.05 V the switch's junctions took 27 fC in 1 us at fast | at least 0.15 | 0.21373 | V | fast_1p32V_125C | 0.21373 | 0.37066 | met on the schematic |
| sensor reading at the last decision, moved by a 2 mV vdda step just after the switch opens, C_S = 14 pF, C_P = 16 pF | at most 0.5 | 0.036863 | LSB | typ_1p20V_27C | 0.0031847 | 0.036863 | met on the schematic |
| worst \|code(C_P = 16 pF) - code(C_P = 0)\| at C_S = 1 pF and 14 pF, before trim | at most 1 | 1 | LSB | fast_1p32V_125C | 0 | 1 | met on the schematic |
| as codes_in_range, with fixed-seed mismatch; trim repeated for each seed | at most 2 | 0.848 | LSB | typ_1p20V_27C sample 5 | 0.343 | 0.848 | met on the schematic |
| start sampled in idle and during the reset after rst_n, mode latched with it, start ignored during a conversion, only rst_n aborts, code clamps at 0 and 1023 | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met |

## 3. Layout

The four cells of the core are drawn by one Magic Tcl script each (`layout/`), built by `make
layout` into `build/layout/`. Both arrays are built from one 16 fF unit cell on a 4.72 um pitch
with identical local wiring and a ring of dummies, `cdac_fine` in common centroid; the latch's
input pair is interdigitated. In the chain V_X runs on one metal3 track between vss shields from
the top plate of I1's coupling capacitor CCP to its NMOS input, I1 stands next to I2, and the hold
capacitors of the sampled bias stand over their switches; CCP and the two hold capacitors take
most of the chain's area. The latch and the chain share their device-row and channel-routing
procedures, which `layout/common.tcl` holds with the via and rectangle helpers. The picture below shows the drawn cells at one scale (`make pictures`, from
`tools/layout_png.py`; the PNG is generated and committed with its generator).

![Drawn cells of the core](doc/core_layout.png)

The areas below are the sign-off's `CELL.area_um2` figures from the same CI run.

| Cell | Area (um^2) | Configuration |
|---|---|---|
| `chain` | 30944.2 | `signoff/chain.toml` |
| `latch` | 1245.2 | `signoff/latch.toml` |
| `cdac_fine` | 3002.7 | `signoff/cdac_fine.toml` |
| `ccoarse_unit` | 2826.6 | `signoff/ccoarse_unit.toml` |

## 4. Use

Two commands cover the work. The first runs one conversion of the 8 pF bench sensor at C_P =
8 pF at the typical corner and prints its code; the second is the test command that CI runs
(`.ci/run` installs what it needs and then calls it).

```
make convert
make check
```

`make check` builds the netlists, the layouts and the logic from source, runs the project's own
tests, runs `signoff run` whole on every configuration in `signoff/` (the converter and each
drawn cell), and prints the open items of `signoff/pending` and the run's wall time. Three more
targets are not part of CI, and each writes a committed file with its generator: `make
crossings` runs the block benches and one conversion at the corner crossings and writes the
crossing table (Paucap corner crossings); `make trim` runs the production trim on the
transistors at each process corner and mismatch sample of the sign-off and writes the trim table
(Paucap production trim); `make datasheet` writes the datasheet's electrical tables and plots
from the last `signoff run` (it installs matplotlib into `build/venv` from the package
registry). The kit must be under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).

Required tools: ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`), Icarus
Verilog 13, Verilator 5, xschem, Magic 8.3, KLayout, Netgen, Yosys, OpenROAD with the
OpenROAD-flow-scripts at `$FLOW_HOME` (platform ihp-sg13g2), Python 3, GNU make, patch, and the
sign-off command `signoff`. `signoff` is
the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

## 5. Simulation time

A conversion bench is one ngspice transient on one core: the supplies ramp from 0 V in 1 us,
rst_n is released at 1.2 us, the 16-clock reset follows, and the first conversion ends at
28.5 us; later conversions in the same transient take 16 us each. Benches that measure the fine
unit by charge run one more conversion with the sense pin held.

One conversion bench (the `convert` deck, two conversions) took 123 s alone on one core at typ
on the extracted core with the KLU solver, 194 s with Sparse 1.3, and 104 s with the old chain's
schematic in place of the chain (notes/ci-klu-solver.md; the deck of `signoff sim
signoff/paucap.toml convert --corner typ_1p20V_27C` on commit 8f6665c, run with ngspice alone). The
times below are wall times of each run in the CI run above (commit 3f7e972), from the first file
of the run to its last write (made by `tools/bench_times.py`); they add up to 16 646 s of one
core. Eight runs shared the eight cores, so they are longer than on a quiet machine. That CI run
took 2690 s in all, over the 30 minutes that the project aims at, of which the sign-off runs took
2664 s and the converter's spec check 2269 s; the converter's three faults took 266 s. The `model`
runs simulate no conversion on transistors: four block runs, then Icarus (the trim, a ramp of
about 20,000 conversions of the model, and 200 trimmed parts). `logic`, `reset` and `flow` run no
ngspice; the flow is the stock OpenROAD flow on one core.

| Bench | Corner or sample | Conversions | Seconds |
|---|---|---|---|
| agree | typ_1p20V_27C | 7 | 716 |
| az_loop | fast_1p32V_125C | 0 | 4 |
| az_loop | slow_1p08V_m40C | 0 | 10 |
| az_loop | typ_1p20V_27C | 0 | 6 |
| chain_resolve | slow_1p08V_m40C_temp_125 | 0 | 172 |
| codes | fast_1p32V_125C | 9 | 759 |
| codes | slow_1p08V_m40C | 9 | 854 |
| codes | typ_1p20V_27C | 9 | 808 |
| codes | typ_1p20V_27C_sample_1 | 9 | 832 |
| codes | typ_1p20V_27C_sample_2 | 9 | 788 |
| codes | typ_1p20V_27C_sample_3 | 9 | 799 |
| codes | typ_1p20V_27C_sample_4 | 9 | 779 |
| codes | typ_1p20V_27C_sample_5 | 9 | 752 |
| convert | fast_1p32V_125C | 2 | 193 |
| convert | slow_1p08V_m40C | 2 | 220 |
| convert | typ_1p20V_27C | 2 | 206 |
| cp_shift | fast_1p32V_125C | 3 | 312 |
| cp_shift | slow_1p08V_m40C | 3 | 359 |
| cp_shift | typ_1p20V_27C | 3 | 288 |
| cp_shift_edges | fast_1p32V_125C | 4 | 371 |
| cp_shift_edges | slow_1p08V_m40C | 4 | 392 |
| cp_shift_edges | typ_1p20V_27C | 4 | 396 |
| energy | typ_1p20V_27C | 1 | 112 |
| flow | typ_1p20V_27C | 0 | 148 |
| handshake | typ_1p20V_27C | 0 | 0 |
| logic | typ_1p20V_27C | 0 | 3 |
| model | fast_1p32V_125C | 0 | 148 |
| model | slow_1p08V_m40C | 0 | 148 |
| model | typ_1p20V_27C | 0 | 142 |
| model | typ_1p20V_27C_sample_1 | 0 | 142 |
| model | typ_1p20V_27C_sample_10 | 0 | 166 |
| model | typ_1p20V_27C_sample_2 | 0 | 134 |
| model | typ_1p20V_27C_sample_3 | 0 | 162 |
| model | typ_1p20V_27C_sample_4 | 0 | 135 |
| model | typ_1p20V_27C_sample_5 | 0 | 161 |
| model | typ_1p20V_27C_sample_6 | 0 | 175 |
| model | typ_1p20V_27C_sample_7 | 0 | 172 |
| model | typ_1p20V_27C_sample_8 | 0 | 147 |
| model | typ_1p20V_27C_sample_9 | 0 | 176 |
| powerup | fast_1p32V_125C | 2 | 217 |
| powerup | slow_1p08V_m40C | 2 | 231 |
| powerup | typ_1p20V_27C | 2 | 226 |
| ratio | fast_1p32V_125C | 2 | 116 |
| ratio | slow_1p08V_m40C | 2 | 137 |
| ratio | typ_1p20V_27C | 2 | 122 |
| reset | typ_1p20V_27C | 0 | 11 |
| sense_window | fast_1p32V_125C | 1 | 123 |
| sense_window | slow_1p08V_m40C | 1 | 138 |
| sense_window | typ_1p20V_27C | 1 | 120 |
| supply_step | fast_1p32V_125C | 4 | 340 |
| supply_step | slow_1p08V_m40C | 4 | 388 |
| supply_step | typ_1p20V_27C | 4 | 405 |
| temp_shift | fast_1p32V_125C | 4 | 286 |
| temp_shift | slow_1p08V_m40C | 4 | 294 |
| temp_shift | typ_1p20V_27C | 4 | 273 |
| vdd_shift | fast_1p32V_125C | 4 | 292 |
| vdd_shift | slow_1p08V_m40C | 4 | 331 |
| vdd_shift | typ_1p20V_27C | 4 | 309 |

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | SPICE levels above the leaves |
| `rtl/` | conversion logic and its d_cosim wrapper |
| `model/` | real-number model of the analog core, and its parameters at the drawn values |
| `flow/` | the logic through the kit's stock OpenROAD flow: configuration, constraints, report |
| `benches/` | ngspice decks, command benches (converter, model, agreement, trim, logic, flow) and their shared fixture |
| `tb/` | SystemVerilog benches: the model's driver, the logic bench, the reset and handshake tests |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `signoff/` | sign-off configurations, the locked limits' copy, open items, attempt records |
| `tests/` | the project's own tests; `tests/cases/` holds inputs written here |
| `doc/` | datasheet and its generated tables and plots, trim table, design review, review status, corner crossings, layout picture |
| `notes/` | design failures met, with cause and fix |
| `tools/` | one deck at one corner, the crossing runs, run times, the layout picture, the trim table, the datasheet's tables and plots |
