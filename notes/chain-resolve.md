# Chain: resolution from the opposite rail

## Failure
The first cut (PMOS header, PMOS input, NMOS regulated cascode with a
one-transistor booster in I1 and I2) resolved a 0.1 LSB step only when V_X
fell; the rising case never settled (chain_resolve.sp, 50 pF, typ).

## Cause (waveforms, typ)
Not the booster pole. Three couplings from the later stages back into I1,
each larger than the 8 nA that a 37 uV step gives I1 (gm x 37 uV):
- One bias line vbp fed every header. When I2-I5 flip, their header drains
  kick vbp (4 mV seen); 1 mV there moves I1's current by about 0.1 uA,
  0.5 mV referred to V_X. The chain relaxed through this loop (out5 rising
  pushes i1o down) and toggled at about 5 MHz.
- I3-I5 took their NMOS cascode gates from I2's booster node g2, which swings
  rail to rail when I2 saturates.
- I2's booster node sat at vdda after the saturating trial and recovered in
  hundreds of ns; while it did, i1o stalled at V_M2. I1's own booster did the
  same in the falling case (g1 at vdda, 300 ns).
With the lines split (second cut below) one more loop showed at slow: all
PMOS cascode gates on one V_M replica node vm; I2-I5 kick vm by 2 mV, and
through I1's PMOS cascode and its header's output resistance that is 4 nA in
I1, about 25 uV at V_X. Holding that gate from a fixed source in a scratch
run removed the toggling.

## Fix
- No boosters. Every stage is one cell: header, PMOS cascode, and an NMOS
  stack of three (top, middle, bottom). In I1 all three NMOS gates are on vx
  (self-cascode: A0 without a booster, and V_M up); in I2-I5 the top NMOS and
  the PMOS cascode sit at V_M from a replica, so no Miller path leads back.
- I1 has its own reference (copy of MPR/RREF) and its own V_M replica (vm1)
  for its PMOS cascode; I2-I5 use the other pair. MIM capacitors hold vbp,
  vbp1 (to vdda), vm and vm1 (to vss).
- I2 and both replicas are one finger of each I1 device at the same current
  density, so V_M2 = V_M1 (chain_ac.sp: 42, 0.6, 7 uV at typ, slow, fast).
- I3-I5 run at half current: their trip is below V_M, so they sit at a rail
  during reset and the operating point converges.

## Result (chain_resolve.sp, 0.1 LSB from the threshold, the switch's
## injection taken out, previous trial 20 mV on the other side)
| ns | up 52p | down 52p | up 17.5p | down 17.5p |
|---|---|---|---|---|
| typ  | 522 | 401 | 385 | 259 |
| slow | 554 | 548 | 405 | 376 |
| fast | 414 | 378 | 327 | 233 |
Every case now decides with the right sign, but the 400 ns budget is missed
at 52 pF by up to 154 ns (slow). Most of the time is I1 leaving the rail:
i1o moves 0.6 V on about 60 fF (C_out plus the Miller capacitance to vx)
with a net current that shrinks to gm x delta near the end. Open: limit I1's
swing (clamp i1o near V_M) or raise gm/C_out.

## Third cut: swing limits tried (not adopted)
Waveforms (chain_resolve.sp, up at 52 pF, typ): i1o leaves 1.086 V, then
approaches its final value (V_M - 6.7 mV, A0 x 35 uV) with a time constant of
about 80 ns, against 44 ns for A0 C_out/gm from chain_ac.sp. I2 only starts
to move once i1o is within a few mV of V_M2, so the time goes as
tau x ln(V0/(A0 x delta)): a clamp at 0.25 V saves about one tau, not more.
All figures below: chain_resolve.sp, 52 pF cases only, slow.

| variant | up (ns) | down (ns) | A0 fast (chain_ac.sp) |
|---|---|---|---|
| second cut | 554 | 548 | 97.8 |
| diode-connected NMOS + PMOS, i1o to vm1 | 95 | 558 | - |
| PMOS follower on i1o, gate on the replica node bq | 468 | 560 | 96.1 |
| MC L 1u, MP L 0.4u (all stages) | 732 | 702 | 109.9 |
| both of the above | 598 | 718 | 107.4 |

- Diodes to vm1: the clamp current (the header's excess, microamps) flows
  into the replica node, which moves by 24 mV; at the trial the cascode gate
  is off by that much, i1o undershoots to 0.32 V and comes back. The 95 ns is
  that overshoot, which has the sign of the previous trial: rejected.
- PMOS follower (1u/0.5u, drain at vss, gate at REP1's stack node bq, about
  Vtp below V_M): takes 86 ns off the rising case; no counterpart was found
  for the falling case (every gate node at hand leaves an NMOS follower on at
  V_M, or clamps only a threshold below it). Costs 1.7 in A0 at fast.
- Longer MC and MP raise A0 at every corner; at slow A0 grows most, and with
  it the time constant A0 C_out/gm.
Open: a falling-side clamp with a level-shifted gate (a replica whose trip
is about 0.15 V below V_M), and an A0 that spreads less over the corners.
