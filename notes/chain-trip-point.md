# Chain: trip point and gain at the fast corner

## Failure
With I1's current held by a PMOS header, the trip point is the Vgs of the
NMOS input at that current: V_M follows the NMOS threshold, not vdda. The
first cut gave V_M/vdda = 0.42 (slow), 0.32 (typ), 0.23 (fast), and needed a
booster for A0 >= 100 at fast (0.31 V of headroom for input and cascode).

## Second cut
I1's NMOS side is a self-cascode stack of three devices with their gates on
vx (top 48u/0.5u, middle 18u/0.5u, bottom 4.2u/1u). It raises V_M and gives
A0 without a booster. chain_ac.sp:
| | typ | slow | fast |
|---|---|---|---|
| V_M/vdda | 0.358 | 0.438 | 0.290 |
| A0 | 191 | 142 | 97.8 |
| gm (uS) | 173 | 146 | 166 |
| A0 C_out/gm (ns) | 44 | 39 | 24 |
A0 at fast is 97.8 at V_M + 50 uV (chain_ac.sp) and 101.5 at V_M
(chain_noise.sp): on the budget's edge. The window 0.4-0.5 is met at slow only.

## First trial below vss (fast)
chain_vxlow.sp holds vx at -0.05 V for 1 us with the switch open: 27.4 fC
leave vx (1.3 LSB at fast, same figure with i1o at either rail), all through
the switch; the chain's input takes
0.002 fC. The path is on the switch's vx side (most likely the junctions of
M1 and the dummy, forward-biased at 125 C), not in the chain. Raising V_M at fast by
about 0.1 V (V_X would then stay above vss) is the chain-side fix; not done.

## A0 at fast (chain_ac.sp, fast)
| variant | A0 | gm (uS) | C_out (fF) |
|---|---|---|---|
| second cut | 97.8 | 166 | 40 |
| MP L 0.2u to 0.4u (I1, I2, replicas) | 98.7 | 166 | - |
| and MC L 0.5u to 1u (all stages) | 109.9 | 165 | 43 |
| MC W 48u to 24u (typ) | 96.9 (typ) | 170 | 33 |
At fast the NMOS side sets the output resistance. Longer MC gives the margin
at fast but raises A0 at slow more, and the 52 pF resolution at slow goes
from 554 to 732 ns (chain_resolve.sp): not adopted.
