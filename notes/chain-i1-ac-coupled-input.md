# Chain: I1 with both gates on V_X left its rail no headroom at ss, -40 C

I1 on a shunt-held rail first kept the cascode inverter with both inputs on
vx. Its rail a1 must then sit at V_M1 plus the PMOS input's source-gate voltage
plus the cascode's drop: at ss, 1.08 V, -40 C V_M1 + V_SG is 1.04 V, which left
under 40 mV for the header and the shunt to hold a1 against vdda, and the shunt
loop lost its gain there. Fix: the PMOS input MP1 takes V_X through CCP
(52 x 52 um, about 4 pF) and its gate vgp is sampled from the replica diode
MPR while bh is high, so a1 follows the replica's level, about 0.4 V above
V_M1, whatever the PMOS input's threshold. The NMOS input MN1 alone sets V_M1;
over a conversion vgp rides on CCP with V_X, so both devices give gain
(gm 212 / 179 / 240 uS at typ / slow / fast, chain_ac.sp, schematic). The
divider CCP / (CCP + MP1's gate) costs about 10 % of MP1's share.
