# latch: slow decision at high input common mode

## Failure

At slow (ss, 1.08 V, -40 C) the first cut resolved 10 mV in 288 ns at 0.7 V input common mode,
against 50 ns (`benches/latch_resolve.sp`). It resolved in under 6 ns at 0.5 V.

## Cause

The PMOS input pair then has only 0.38 V of gate-source voltage and runs deep in weak inversion,
at about 5 nA per um. The time to charge p, q and the outputs to the NMOS threshold is set by the
pair's current against its own drain junctions, so widening the pair barely helps.

## What was tried

| Change | 10 mV at 0.7 V, slow (ns) | Kickback peak, typ (mV) |
|---|---|---|
| first cut (pair 8/0.13 um, cross devices 4 and 2 um) | 288 | 296 |
| pair L = 0.3 um (more current per um in weak inversion) | 111 | 511 |
| pair 16 um | 182 | - |
| cross devices 2 and 1 um, resets 0.5 um (kept) | 216 | 296 |
| same with L = 0.3 um pair | 87 | 511 |
| kept cut plus kickback dummies | 153 | 120 |

None reaches 50 ns without several times the input capacitance and kickback. An NMOS pair fails
at the other end (0.3 V at slow), and a complementary input would need a folded or self-timed
core, which this cut does not have.

## Status

Open. Without the estimated wire loads the schematic resolves 10 mV at slow in 4.7 ns at 0.6 V,
19.3 ns at 0.65 V and 137 ns at 0.7 V. The drawn latch carries 17.7 fF of wiring on each output
and 15.9 fF on p and q, and its extracted netlist takes 13.0 ns at 0.6 V, 63.7 ns at 0.65 V and
372 ns at 0.7 V, so at slow it meets 50 ns up to 0.6 V. At typ and fast it meets it over the
whole 0.3-0.7 V range (1.63 ns and 0.69 ns at worst). The chain's outputs rest at 0.38-0.47 V
over the corners, where the extracted latch takes 2.8 ns at most.
