# excdrv: sensor excitation driver

## 1. Design

The driver is a non-inverting CMOS buffer of four stages: two small inverters (fan-out four), a
split predriver, and one output inverter of 48 um PMOS and 24 um NMOS (L = 0.13 um). The
predriver drives the two output gates separately. Each half has one strong device, which turns its
output transistor off within a few hundred picoseconds, and one weak, long device (0.3/1 um),
which turns it on late and slowly. The output stage therefore breaks before it makes, and its
edge is spread over about 2 ns, which holds the supply peak to 4-7 mA into the 10 pF pad.

| Port | Direction | Notes |
|---|---|---|
| vdda | supply | 22-30 pC drawn per rising edge (pad and sensor charge) |
| vss | supply | |
| in | input | 2.3 fF (AC at the operating point, typ); exc follows in |
| exc | output | 28-52 Ohm on resistance after settling |

## 2. Settling

The sensor plate (the node between R_s and C_S) cannot settle faster than R_s C_eff ln(1e4),
with C_eff the series value of C_S and the sense node. That floor is 77 ns at 17.5 pF and 111 ns
at 50 pF. The driver adds about 5 to 10 ns to it. Settling is timed from the 50% crossing of
`in` to the last time the plate is further than 1e-4 x vdda from its final value, which is read
850 ns after the edge. Deck `benches/excdrv_settle.sp`, C_S = 16 pF, pad 10 pF, R_s = 1 kOhm,
supplies through 1 Ohm.

| Corner | Sense node | Rise (ns) | Fall (ns) |
|---|---|---|---|
| typ | 17.5 pF | 83.2 | 84.0 |
| typ | 50 pF | 119.3 | 119.6 |
| slow | 17.5 pF | 85.0 | 86.0 |
| slow | 50 pF | 121.5 | 121.8 |
| fast | 17.5 pF | 82.2 | 83.4 |
| fast | 50 pF | 118.0 | 119.1 |

The budget is 200 ns at every corner. The same deck at ff, 1.08 V, 125 C (a crossing outside
the three corners, run once) gave 121.4 ns.

## 3. Charge, on resistance and supply

The table below is from the same deck. The charge per rising edge is almost all load charge,
(10 pF + C_eff) x vdda. The charge per falling edge is the predriver's own charge, the shoot-through
and, at fast, about 0.9 uA of leakage through the off output device over the 910 ns window. The
extra charge is what a full cycle draws beyond the load charge.

| Corner | Rise, 17.5 / 50 pF (pC) | Fall (pC) | Extra per cycle (pC) | Supply peak (mA) | R_on P / N (Ohm) |
|---|---|---|---|---|---|
| typ | 22.3 / 26.8 | 0.16 | 0.39 | 5.3 | 41 / 28 |
| slow | 20.0 / 24.1 | 0.14 | 0.34 | 3.7 | 52 / 33 |
| fast | 24.8 / 29.8 | 0.88 | 1.45 | 6.5 | 32 / 30 |

R_on is read from a 100 uA probe current applied after the plate has settled. With at most 52 Ohm
into at most 26 pF the driver's own pole is above 115 MHz, so the plate follows vdda through R_s
C_eff (8-12 ns) and not through the driver; ripple on vdda reaches the plate exactly as it reaches
the DAC bottom plates. The leakage of the off device leaves the settled plate 20 uV from vss and
7 uV from vdda at fast, 125 C, below the 1e-4 x vdda band and about 0.02 LSB of charge.
