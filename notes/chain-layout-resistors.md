# Chain layout: the rppd snakes

## Failures
1. The kit's deck refused the bias resistors for their missing EXTBlock (Rppd.d), and found
   the free terminals' metal2 under the area rule (M2.d, 28 places).
2. The first extraction held RREF as four legs of 36 um, 1.5 % shorter than the schematic's
   l = 36 um with three bends.

## Causes
1. Magic's GDS output writes rppd without EXTBlock (111/0), and the generator's terminal metal2
   is 0.36 x 0.37 um (0.133 um^2 against 0.144).
2. In the kit's rppd model l is one leg, and each bend adds 2 w / 1.85 + 0.18 um (0.727 um at
   0.5 um width) to the length: 146.2 um for RREF and 968 um for RISO.

## Fixes
1. The script sets the cell property MASKHINTS_EXTBLOCK (in um) to a box 0.25 um beyond each
   snake's poly, which Magic writes as EXTBlock, and puts 0.36 x 0.5 um of metal2 on every
   terminal.
2. The legs are drawn 36.545 um (RREF) and 80.665 um (RISO) long, so the extracted legs add up
   to the schematic's length. The straight legs' extra contact heads add 0.6 % to RREF (74.80
   against 74.37 kOhm at typ) and 0.3 % to RISO.

## The redrawn chain
The same rule gives the new resistors their legs. rhigh's bend adds 2 weff / 1.85 + 0.18 um with
weff = w - 0.04 um (0.677 um at 0.5 um), rppd's with weff = w + 0.006 um (0.727 um):

| Resistor | Schematic | Legs drawn | Extra heads, typ |
|---|---|---|---|
| RSH (rppd) | l = 20 um, b = 9 | 10 x 20.655 um | 106.29 against 105.03 kOhm, 1.2 % |
| RL (rhigh) | l = 18 um, b = 19 | 20 x 18.645 um | 1.2139 against 1.2077 MOhm, 0.5 % |

RISO and RREF now lie under the NMOS source and drain channel, their legs horizontal; RL stands
in the cap row over I1 and I2, RSH over the replicas. rhigh also needs nSD, which Magic does not
write (`chain-layout-rhigh-nsd.md`).
