# latch: StrongARM comparator with SR output

## 1. Design

The comparator is a StrongARM latch with a PMOS input pair, precharged low, followed by two
output inverters and a NAND SR latch. A PMOS pair was chosen because the pair's gate-source
voltage is vdda minus the input common mode: at ss, 1.08 V, -40 C an NMOS pair at 0.3 V common
mode carries about 1 nA per um and cannot decide, while the PMOS pair still decides up to 0.65 V.
One inverter inside the cell makes clkb for the tail (12 um) and the four 0.5 um resets, so the
`clk` pin sees one small gate. clk high evaluates, clk low precharges p, q, outa and outb to vss.
The winning side of the StrongARM rises, its inverter falls, and the SR latch holds `cmp` through
the next precharge. In the evaluation phase the latch draws no static current once decided.

Two PMOS dummies (4 um, gate on the input, source and drain on clkb) cancel most of the
common-mode kickback. When clkb falls at the start of evaluation, their channel charge leaves
the input nodes just as the tail step pushes them up (see `latch-kickback.md`).

| Port | Direction | Notes |
|---|---|---|
| vdda, vss | supply | 0.10-0.39 pJ per decision, no static current |
| clk | input | 4.5 fF; high = evaluate |
| inp | input | out4; 12.8 fF precharging, 15.9 fF evaluating (AC, typ) |
| inn | input | out5; same as inp |
| cmp | output | 1 when inp > inn at the rising edge of clk; minimum NAND output, one 5 fF gate |

## 2. Decision time

Time from the 50% crossing of `clk` at the latch to the 50% crossing of `cmp`, with the input
sign alternated each clock so that `cmp` toggles. The inputs are driven through 200 kOhm with
20 fF on each pin, the clock through two small logic inverters, and `cmp` loads one logic
inverter. Deck `benches/latch_resolve.sp`. Every decision in every run was right.

| Corner | Common mode (V) | 10 mV (ns) | 1 mV (ns) | Energy per decision (pJ) |
|---|---|---|---|---|
| typ | 0.3 / 0.5 / 0.7 | 0.46 / 0.47 / 0.70 | 0.56 / 0.57 / 0.85 | 0.15 / 0.14 / 0.13 |
| slow | 0.3 / 0.5 / 0.6 | 0.87 / 1.25 / 4.2 | 1.27 / 1.64 / 6.6 | 0.11 / 0.10 / 0.10 |
| slow | 0.65 / 0.7 | 19.7 / 152.6 | 30.8 / 205.2 | 0.10 / 0.14 |
| fast | 0.3 / 0.5 / 0.7 | 0.31 / 0.31 / 0.33 | 0.36 / 0.36 / 0.38 | 0.39 / 0.37 / 0.35 |

The 50 ns budget holds at typ and fast from 0.3 to 0.7 V, and at slow from 0.3 to 0.65 V. At
slow with a 0.7 V common mode it is missed by about 100 ns (see `latch-cm-range.md`). At fast,
most of the energy is leakage at 125 C over the 1 us clock. The same deck at ff, 1.08 V, 125 C
(run once) gave 0.62 ns at 10 mV.

## 3. Kickback

Deck `benches/latch_kickback.sp`, +10 mV held on the inputs through 200 kOhm and 20 fF.
Recovery is the time from a clock edge until both inputs are back within 1 mV of their sources.
The differential kick comes after the decision, when p and q part.

| Corner | Peak, common mode (mV) | Peak, differential (mV) | Recovery (ns) |
|---|---|---|---|
| typ | 120 | 32 | 33 |
| slow | 118 | 23 | 29 (327 at 0.7 V, where the decision itself is late) |
| fast | 104 | 19 | 33 |

## 4. Offset

Deck `benches/latch_offset.sp` ramps the input difference from -40 to +40 mV over 40 clocks at
0.5 V common mode and reports where `cmp` first reads 1, to +-1 mV. Without mismatch it reads
0 mV at every corner. With the kit's mismatch models, seeds 1-6, it read:

| Corner | Seeds 1-6 (mV) | rms (mV) |
|---|---|---|
| typ | -2, -2, 10, -4, -2, 2 | 4.7 |
| slow | 0, -6, 0, 0, 2, 8 | 4.2 |
| fast | -10, 0, 22, -6, -6, -4 | 10.6 |

Referred to the sense node through the chain's gain it is negligible, so the latch was not sized
for offset.
