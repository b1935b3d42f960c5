# Paucap

Paucap is a 10-bit capacitance-to-digital converter hard macro for IHP SG13G2. It reads an
off-chip capacitive pressure or humidity sensor of up to 993 fine units (15.9 pF at the 16 fF
typical unit) by successive approximation in the capacitance domain, and its code is meant to
move by no more than 1 LSB while the pad and cable parasitic on the sense pin swings from 0 to
16 pF. It runs from 1.08 to 1.32 V and from -40 to 125 C with a 1 MHz clock, 16 clocks per
conversion. The gain is a ratio to the on-chip MIM unit; weight and offset are trimmed in
production through two pins and held by the sensor hub.

## 1. Block diagram

The sensor's excitation plate is driven by `excdrv`; its other plate is the sense node V_X,
which carries the parasitic C_P, the two capacitor arrays, the test unit and the first stage of
the amplifier chain. During reset the switch `azsw` closes I1 around itself, so V_X settles to
I1's trip point and the chain's offset is stored on the input capacitance. Every plate driver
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
   +---------- az exc test ped bc[3:0] bf[5:0] lclk  <---------------------  SystemVerilog:
               (each through a transistor buffer)                         reset, 10 SAR trials,
                                                                          modes, trim arithmetic
```

The blocks and their views are listed below. The drawn cells are simulated from their
extraction in every converter bench; the others from their schematics.

| Block | Schematic or netlist | Layout | Kind |
|---|---|---|---|
| `excdrv` sensor excitation driver | `xschem/excdrv.sch` | - | leaf schematic |
| `azsw` auto-zero NMOS T-switch with V_M replica | `xschem/azsw.sch` | - | leaf schematic |
| `chain` five cascode inverter stages with bias | `xschem/chain.sch` | CHAIN_LAYOUT | leaf |
| `latch` StrongARM comparator with SR output | `xschem/latch.sch` | `layout/latch.tcl` | drawn leaf |
| `cdac_fine` 6-bit array, pedestal, dummies, drivers | `xschem/cdac_fine.sch` | `layout/cdac_fine.tcl` | drawn leaf |
| `ccoarse_unit` 62 units with driver | `xschem/ccoarse_unit.sch` | `layout/ccoarse_unit.tcl` | drawn leaf |
| `cdac_coarse` 15 coarse units, bits 8/4/2/1 | `spice/cdac_coarse.spice` | - | SPICE |
| `paucap` analog top, logic buffers, decoupling | `spice/paucap.spice` | - | SPICE |
| `paucap_ctrl` conversion logic | `rtl/paucap_ctrl.sv` | - | SystemVerilog |

A conversion runs as follows. The switch opens half a clock before the excitation falls and the
coarse MSB trial is set; ten trials follow, the first settling a whole clock and the others half a
clock before the latch fires. At the clock edge that updates `code`, the excitation, pedestal and
test plates return to vref. The DAC plates then fall in three groups half a clock apart (coarse
bit 3; bits 2 and 1; bit 0 and the fine bits), because the sensor's series resistance delays its
charge and one edge of the whole DAC would take V_X below ground, and the switch closes half a
clock after the last group. Between back-to-back conversions the switch is closed for 2.5 clocks.

## 2. Results

The table below is signoff's `spec/table.md` from `bash .ci/run` (which runs `signoff run
signoff/paucap.toml` whole) in a clean clone of commit 584c61a. Every figure is from the
schematic netlists: no block is drawn yet, so rows that name an extracted core are judged on
schematics for now. The verdict of that run is SIGNOFF OPEN: every failing item is on the pending
list. The one row missed, `codes_corners`, fails at the fast corner by its 15 pF point alone,
which lies above that corner's full scale of 14.35 pF (the cap bcs corner scales only the MIM
area term); the other four points are within 0.91 LSB there, as `codes_in_range` shows, and the
range is stated as 993 fine units. Rows of the model, the model's agreement and the logic's flow
are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| one conversion of an 8 pF bench sensor at C_P = 8 pF, code against C_S over the fine unit | at most 1 | 0.41514 | LSB | typ_1p20V_27C | 0.41514 | 0.41514 | met on the schematic |
| one conversion of an 8 pF bench sensor at C_P = 8 pF, code against C_S over the fine unit | at most 2 | 0.44881 | LSB | slow_1p08V_m40C | 0.2728 | 0.44881 | met on the schematic |
| first conversion begun after rst_n is released, 1 us after the supplies, ramped from 0 V, settle; 8 pF sensor at C_P = 8 pF; no initial conditions | at most 2 | 0.44881 | LSB | slow_1p08V_m40C | 0.2728 | 0.44881 | met on the schematic |
| I1 in its auto-zero loop, worst over the input node's least and largest capacitance | at least 60 | 90.239 | deg | slow_1p08V_m40C | 90.239 | 90.859 | met on the schematic |
| \|code(C_P = 16 pF) - code(C_P = 0)\| at C_S = 8 pF, before trim, extracted core | at most 1 | 0 | LSB | typ_1p20V_27C | 0 | 0 | met on the schematic |
| worst \|code - C_S / fine unit\| over C_S = 1, 4, 8, 12, 15 pF at C_P = 8 pF, after trim | at most 1 | 0.573 | LSB | typ_1p20V_27C | 0.573 | 0.573 | met on the schematic |
| worst \|code - C_S / fine unit\| over C_S = 1, 4, 8, 12, 15 pF at C_P = 8 pF, after trim | at most 2 | 43.364 | LSB | fast_1p32V_125C | 0.449 | 43.364 | missed on the schematic |
| as codes_corners, with fixed-seed mismatch; trim repeated for each seed | at most 2 | 0.847 | LSB | typ_1p20V_27C sample 5 | 0.562 | 0.847 | met on the schematic |
| \|code(125 C) - code(-40 C)\| at C_S = 8 pF, C_P = 8 pF, after trim at 1.2 V and 27 C | at most 1 | 1 | LSB | typ_1p20V_27C | 0 | 1 | met on the schematic |
| \|code(1.32 V) - code(1.08 V)\| at C_S = 8 pF, C_P = 8 pF, after trim at 1.2 V and 27 C | at most 1 | 1 | LSB | slow_1p08V_m40C | 0 | 1 | met on the schematic |
| extracted coarse unit over the mean fine unit (fine full scale / 63), from the netlists that the converter benches simulate | at least 61.95, at most 62.05 | 62 |  | fast_1p32V_125C | 62 | 62 | met on the schematic |
| measured weight (test-mode code minus zero-input code) minus the ratio rounded | at least 0, at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met on the schematic |
| model after trim, extracted unit values; against the end-point line of the trimmed code, over codes 0 to 993 | at most 1 |  | LSB |  |  |  | not measured |
| model after trim, extracted unit values; against the end-point line of the trimmed code, over codes 0 to 993 | at most 0.5 |  | LSB |  |  |  | not measured |
| model after trim, extracted unit values; against the end-point line of the trimmed code, over codes 0 to 993 | at most 0 |  |  |  |  |  | not measured |
| as inl, with the kit's capacitor mismatch | at most 1 |  | LSB |  |  |  | not measured |
| as dnl, with the kit's capacitor mismatch | at most 0.5 |  | LSB |  |  |  | not measured |
| as missing_codes, with the kit's capacitor mismatch | at most 0 |  |  |  |  |  | not measured |
| all supplies over one whole conversion at C_S = 15 pF, C_P = 16 pF | at most 2.2 | 0.44406 | nJ | typ_1p20V_27C | 0.44406 | 0.44406 | met on the schematic |
| worst \|model code - transistor code\| at C_S = 1, 4, 8, 12, 15 pF, C_P = 8 pF, after trim | at most 1 |  | LSB |  |  |  | not measured |
| logic_bench | at most 0 |  |  |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  |  |  | not measured |
| flow_route | at most 0 |  |  |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| \|code(C_P = 32 pF) - code(C_P = 0)\| at C_S = 8 pF, before trim | at most 1 | 1 | LSB | slow_1p08V_m40C | 0 | 1 | met on the schematic (stretch) |
| as inl | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| worst \|code - C_S / fine unit\| over the points of C_S = 1, 4, 8, 12, 15 pF below that corner's full scale, after trim | at most 2 | 0.909 | LSB | fast_1p32V_125C | 0.449 | 0.909 | met on the schematic |
| as codes_in_range, with fixed-seed mismatch; trim repeated for each seed | at most 2 | 0.847 | LSB | typ_1p20V_27C sample 5 | 0.562 | 0.847 | met on the schematic |
| start sampled in idle and during the reset after rst_n, mode latched with it, start ignored during a conversion, only rst_n aborts, code clamps at 0 and 1023 | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met |

## 3. Use

Two commands cover the work. The first runs one conversion of the 8 pF bench sensor at C_P =
8 pF at the typical corner and prints its code; the second is the test command that CI runs
(`.ci/run` installs what it needs and then calls it).

```
make convert
make check
```

`make check` builds the netlists and the logic from source, runs the project's own tests, runs
`signoff run signoff/paucap.toml` whole, and prints the open items of `signoff/pending` and the
run's wall time. The kit must be under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).

Required tools: ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`), Icarus
Verilog 13, xschem, Yosys, Python 3, GNU make, and the sign-off command `signoff`. `signoff` is
the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

## 4. Simulation time

A conversion bench is one ngspice transient on one core: the supplies ramp from 0 V in 1 us,
rst_n is released at 1.2 us, the 16-clock reset follows, and the first conversion ends at
28.5 us; later conversions in the same transient take 16 us each.

One conversion of `convert` took 49 s on one core at typ with nothing else running
(`signoff sim signoff/paucap.toml convert --corner typ_1p20V_27C`, commit 584c61a), against a
budget of 60 s. The times below are wall times of each run in the sign-off run above, with eight
runs sharing the eight cores, from the first file of the run to its last write (made by
`tools/bench_times.py`). The whole sign-off run took 700 s.

| Bench | Corner or sample | Conversions | Seconds |
|---|---|---|---|
| az_loop | fast_1p32V_125C | 0 | 3 |
| az_loop | slow_1p08V_m40C | 0 | 4 |
| az_loop | typ_1p20V_27C | 0 | 4 |
| codes | fast_1p32V_125C | 7 | 352 |
| codes | slow_1p08V_m40C | 7 | 352 |
| codes | typ_1p20V_27C | 7 | 343 |
| codes | typ_1p20V_27C_sample_1 | 7 | 387 |
| codes | typ_1p20V_27C_sample_2 | 7 | 351 |
| codes | typ_1p20V_27C_sample_3 | 7 | 362 |
| codes | typ_1p20V_27C_sample_4 | 7 | 352 |
| codes | typ_1p20V_27C_sample_5 | 7 | 366 |
| convert | fast_1p32V_125C | 1 | 57 |
| convert | slow_1p08V_m40C | 1 | 68 |
| convert | typ_1p20V_27C | 1 | 55 |
| cp_shift | fast_1p32V_125C | 3 | 151 |
| cp_shift | slow_1p08V_m40C | 3 | 166 |
| cp_shift | typ_1p20V_27C | 3 | 150 |
| energy | typ_1p20V_27C | 1 | 59 |
| handshake | typ_1p20V_27C | 0 | 0 |
| powerup | fast_1p32V_125C | 1 | 68 |
| powerup | slow_1p08V_m40C | 1 | 77 |
| powerup | typ_1p20V_27C | 1 | 67 |
| ratio | fast_1p32V_125C | 2 | 88 |
| ratio | slow_1p08V_m40C | 2 | 93 |
| ratio | typ_1p20V_27C | 2 | 95 |
| temp_shift | fast_1p32V_125C | 4 | 202 |
| temp_shift | slow_1p08V_m40C | 4 | 206 |
| temp_shift | typ_1p20V_27C | 4 | 206 |
| vdd_shift | fast_1p32V_125C | 4 | 183 |
| vdd_shift | slow_1p08V_m40C | 4 | 209 |
| vdd_shift | typ_1p20V_27C | 4 | 199 |

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | SPICE levels above the leaves |
| `rtl/` | conversion logic and its d_cosim wrapper |
| `benches/` | ngspice decks, command benches and their shared fixture |
| `tb/` | SystemVerilog benches |
| `signoff/` | sign-off configuration, the locked limits' copy, open items |
| `tests/` | the project's own tests; `tests/cases/` holds inputs written here |
| `doc/`, `docs/` | design review, review status |
| `notes/` | design failures met, with cause and fix |
| `tools/` | running one deck at one corner while designing |
