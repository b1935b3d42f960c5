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
inverter. Deck `benches/latch_resolve.sp`, worst of the rising and falling decision. The
schematic carries no estimated wire load; the extracted netlist is Magic's, with coupling
capacitance (162 fF of wiring in all).

| Corner | Common mode (V) | 10 mV, schematic (ns) | 10 mV, extracted (ns) | 1 mV, extracted (ns) | Energy, extracted (pJ) |
|---|---|---|---|---|---|
| typ | 0.3 / 0.5 / 0.7 | 0.43 / 0.44 / 0.69 | 0.95 / 0.99 / 1.63 | 1.15 / 1.18 / 1.93 | 0.29 / 0.27 / 0.26 |
| slow | 0.3 / 0.5 / 0.6 | 0.82 / 1.23 / 4.7 | 1.75 / 2.84 / 13.0 | 2.5 / 3.7 / 19.6 | 0.22 / 0.21 / 0.20 |
| slow | 0.65 / 0.7 | 19.3 / 137.2 | 63.7 / 372.0 | 92.1 / 495.3 | 0.20 / 0.24 |
| fast | 0.3 / 0.5 / 0.7 | 0.30 / 0.30 / 0.31 | 0.64 / 0.64 / 0.69 | one wrong / 0.78 / 0.82 | 0.56 / 0.53 / 0.51 |

Every 10 mV decision was right. The chain's outputs rest at 0.38-0.47 V over the corners, where
the extracted latch decides 10 mV within 2.9 ns; `resolve10_chain_ns`, the worst from 0.3 to
0.6 V, is the figure that `signoff/latch.toml` holds to 50 ns. The budget is missed only at slow
above 0.6 V: on the schematic at 0.7 V, and on the extracted netlist from 0.65 V (see
`latch-cm-range.md`). Of the 1 mV decisions on the extracted netlist, the one at fast and 0.3 V
went the wrong way (the drawn offset, section 4), and at slow and 0.7 V one came at 495 ns, after
the bench reads `cmp` (490 ns), and counts as wrong. The schematic made no wrong decision.
At fast, most of the energy is leakage at 125 C over the 1 us clock.

## 3. Kickback

Deck `benches/latch_kickback.sp`, +10 mV held on the inputs through 200 kOhm and 20 fF.
Recovery is the time from a clock edge until both inputs are back within 1 mV of their sources.
The differential kick comes after the decision, when p and q part.

| Corner | Peak, common mode, schematic / extracted (mV) | Peak, differential (mV) | Recovery (ns) |
|---|---|---|---|
| typ | 115 / 68 | 34 / 23 | 33 / 37 |
| slow | 111 / 75 | 25 / 22 | 29 / 32 (346 / 342 at 0.7 V, where the decision itself is late) |
| fast | 118 / 82 | 20 / 13 | 34 / 36 |

Extracted, the kick is smaller: the input wiring adds about 10 fF to each input.

## 4. Offset

Deck `benches/latch_offset.sp` ramps the input difference from -40 to +40 mV over 40 clocks at
0.5 V common mode and reports where `cmp` first reads 1, in 2 mV steps. Without mismatch it reads
0 mV at every corner on the schematic and on the extracted netlist (the schematic at fast stopped
with 'timestep too small' at 19 us and ran with a 10 pA current tolerance). At 0.3 V common mode
the extracted netlist reads 0 mV at typ and -2 mV at fast (`latch-layout-offset.md`). With the kit's
mismatch models on the schematic, seeds 1-6, it read:

| Corner | Seeds 1-6 (mV) | rms (mV) |
|---|---|---|
| typ | -2, -2, 10, -4, -2, 2 | 4.7 |
| slow | 0, -6, 0, 0, 2, 8 | 4.2 |
| fast | -10, 0, 22, -6, -6, -4 | 10.6 |

Referred to the sense node through the chain's gain it is negligible, so the latch was not sized
for offset.

## 5. Layout

`layout/latch.tcl` draws the latch in Magic from the kit's device generator, 48.8 x 25.5 um
(1245 um^2). The PMOS row sits in one n-well over an n-well tap strip, the NMOS row over a
substrate tap strip. Every terminal runs on a vertical metal2 stub to a horizontal metal3 track in
one of four channels (PMOS gates, PMOS sources and drains, NMOS sources and drains, NMOS gates),
and metal4 straps join a net's channels. The core is mirrored about the middle tail unit: the
tail's three 2-finger units and the pair's four (each 2 x 2 um) stand as T A B T B A T, a common
centroid in which every pair unit has one tail unit and one unit of the other side beside it.
outa/outb, p/q and inp/inn run on twin tracks between vdda or vss tracks, in an order that maps
onto itself when the sides are swapped. The clock inverter is at the left, the SR latch at the
right. DRC (the kit's KLayout deck) is clean and LVS matches 27 devices and 6 ports
(`signoff run signoff/latch.toml`). Ports are labelled on metal3 at the left end of their tracks.

| Net | Wiring, extracted (fF) |
|---|---|
| outa, outb | 17.7, 17.7 |
| p, q | 15.9, 15.9 |
| inp, inn | 9.7, 9.7 |
| tail | 23.8 |
| clkb | 29.5 |
