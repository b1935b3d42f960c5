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
I1's trip point and the chain's offset is stored on the input capacitance.

```
                R_s (bench)
  exc  o------/\/\----||----------+---- sense (V_X) ---------------------+
   ^                 C_S          |                                      |
   |                            C_P (0-16 pF)         +------+   i1o   +-+---------------------+
 [excdrv]                         |                   | azsw |---------| chain: I1 -> I2 .. I5 |
   ^                              |                   +------+         +-----------+-----------+
   |        +--------------+------+-------+------------+                  out4, out5|
   |        |              |              |            |                            v
   |  [cdac_coarse]   [cdac_fine]    [test unit]   [pedestal]                  [latch] StrongARM
   |   15 ccoarse_unit  6-bit, 16 fF   ccoarse_unit  1/2 unit                        | cmp
   |   bits 8/4/2/1     units          (62 units)    in cdac_fine                    v
   +---------- az exc test ped bc[3:0] bf[5:0] lclk  <---------------------  [paucap_ctrl]
               (each through a transistor buffer)                         SystemVerilog:
                                                                          reset, 10 SAR trials,
                                                                          modes, trim arithmetic
```

| Block | File | Kind |
|---|---|---|
| `excdrv` sensor excitation driver | `xschem/excdrv.sch` | leaf schematic |
| `azsw` auto-zero NMOS T-switch with V_M replica | `xschem/azsw.sch` | leaf schematic |
| `chain` five cascode inverter stages with bias | `xschem/chain.sch` | leaf schematic |
| `latch` StrongARM comparator with SR output | `xschem/latch.sch` | leaf schematic |
| `cdac_fine` 6-bit array, pedestal, dummies, drivers | `xschem/cdac_fine.sch` | leaf schematic |
| `ccoarse_unit` 62 units with driver | `xschem/ccoarse_unit.sch` | leaf schematic |
| `cdac_coarse` 15 coarse units, bits 8/4/2/1 | `spice/cdac_coarse.spice` | SPICE |
| `paucap` analog top, logic buffers, decoupling | `spice/paucap.spice` | SPICE |
| `paucap_ctrl` conversion logic | `rtl/paucap_ctrl.sv` | SystemVerilog |

## 2. Results

RESULTS_TABLE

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

One conversion is one ngspice transient of about 29 us (the 16-clock reset after rst_n, then
the conversion) on one core. The table gives the conversions each bench simulates and its time.

SIM_TIME_TABLE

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
