# Chain: MP1's gate lagged its replica at ss, 125 C

chain_resolve at ss, 1.08 V, 125 C resolved the 0.1 LSB step in one direction
only: both trials ended on the same side. At the end of the reset V_X stood
at 0.415 V (52 pF) and 0.470 V (17.5 pF), not at one trip point, and vgp sat
0.1 V above its replica pr (0.63 V) all through the reset. There pr is high
(low PMOS threshold), so the NMOS sample switch with its gate at vdda had
0.45 V of gate drive and could not carry the current that CCP brought from
V_X as it rose from 0 V after the supply ramp. Fix: a PMOS half (0.3/0.13 um,
gate bhb, n-well on vdda) beside MSW2 and beside MSW1 (fr, 0.4-0.8 V);
vgp then follows pr within 1 mV before bh falls and V_X settles to 0.569 V.
The 0.1 LSB step was then resolved both ways, in 473 ns at 52 pF on the
schematic.
