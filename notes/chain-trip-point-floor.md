# Chain: trip point floor and the switch at slow

## Failure
The current-starved stage puts I1's trip point at the Vgs of its NMOS input at the stage
current (chain_ac.sp): 0.470 V at typ, 0.559 V at slow, 0.375 V at fast, against a floor
of 0.25 vref + 0.15 V (0.45, 0.42, 0.48 V). The floor is missed at fast by 0.105 V.

## Cause
From slow to fast the NMOS threshold falls by about 0.18 V at a fixed current. The PTAT
reference raises the current 1.6 times at fast, which moves Vgs by about 30 mV. A denser
input device raises every corner together, and with it the slow corner, which already
uses the supply: at ss, -40 C the header node sits 0.43 V above V_M1 and 0.09 V below vdda.
The NMOS input cannot be made larger to lower the slow corner alone, since its gate area is
the leakage budget on vx.

Holding the typical floor puts V_M1 at 0.56 V at slow, where the auto-zero switch's gate
drive (vdda - V_M1 = 0.52 V) is below its threshold. The switch then could not supply
0.5 nA into az_loop.sp's 1 GOhm shunt, so that bench found no operating point at slow, and
a 52 pF reset needs more than 8 us (chain_resolve.sp now resets for 16 us, as the
converter does after rst_n).

## Fix
Not fixed. The floor holds at typ and slow. az_loop.sp uses a 100 GOhm shunt, with the
reason beside it. The switch's gate drive at slow and the floor at fast are open.
