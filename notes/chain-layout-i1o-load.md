# Chain layout: wire load on I1's output

## Failure
The first compact chain layout, extracted, gave I1 an output capacitance of 37.4 fF at typ
against 16.8 fF on the schematic (`chain_ac.sp`, from gm and the unity-gain frequency), and a
first pole of 218 ns against 179 ns.

## Cause
The cascodes MPC1 and MNC1 stood at the far end of I1's interdigitated input units from I2, and
i1o's strap sat at the middle of its terminals. Each of i1o's four tracks ran about 25 um, the
one over the PMOS row beside p1's track: Magic found 22.6 fF of wiring on i1o, 6.6 fF of it to
p1. i1o also sat on both outer strips of each two-finger cascode.

## Fix
Both cascodes stand at I2's end of the input units, and i1o's strap rises 1.5 um beyond the end
of vx's shields, so i1o never crosses vx. i1o and p1 take the shared middle strips of the
two-finger cascodes and input units. In I2-I5 the cascode stands last in its well, next to the
following stage's input (o2, o3 and out4 went from 7.6-8.0 fF of wiring to 5.8-6.5 fF).

## Status
The figures below are of the earlier I1 (MSP1/MSN1 replica, no load resistor). The redrawn
chain keeps both fixes: MPC1 and MNC1 stand at I2's end of MP1 and MN1, and i1o's strap rises
1.5 um beyond the end of vx's shields. RL now hangs on i1o too, from the cap row right over
I1 and I2; the chain's AC figures have not been extracted again.

i1o carries 9.0 fF of wiring, about half of it between the cascodes' own strips and gates.
Extracted against schematic (`chain_ac.sp`, `chain_resolve.sp`):

| Corner | C_out (fF) | first pole (ns) | resolve, worst case (ns) |
|---|---|---|---|
| typ  | 16.8 / 27.0 | 179 / 189 | 532 / 715 |
| slow | 19.6 / 29.1 | 278 / 302 | up_52p unresolved in both; 648 / 810 for the others |
| fast | 15.8 / 25.6 | 61 / 60   | 255 / 304 |

The first pole moves by 9 % at most, but leaving the rail takes longer with the larger output
capacitance, so the resolution time grows by up to 34 %. The 400 ns budget was already missed
on the schematic.
