# Chain: input noise over budget

chain_noise.sp estimates the noise from .noise (ngspice devices are silent in
transient). Band 10 kHz-1 GHz: the auto-zero stores I1's offset and
low-frequency noise on C_IN when the switch opens and subtracts it at each
decision 1-11 us later, so content below about 10 kHz is taken as removed.
Two terms added in power: the noise sampled on 52 pF at the end of reset
(closed loop, v(vxc)), and I1's open-loop output noise over its band divided
by A0 (the decision, referred to vx).

| chain_noise.sp | open loop (uV) | reset sample (uV) | total (LSB at 52 pF) |
|---|---|---|---|
| first cut, typ | 45.5 | 49.6 | 0.18 |
| second cut, typ  | 73.3  | 54.8 | 0.25 |
| second cut, slow | 48.6  | 31.4 | 0.17 |
| second cut, fast | 106.7 | 70.3 | 0.31 |

The budget is 0.1 LSB: missed by 2.5x (typ), 1.7x (slow), 3.1x (fast).
kT/C on 52 pF is 9 uV; by hand, I1's own devices give about 10-15 uV in each
term, so the rest is most likely the reference's noise mirrored 12:1 into I1's header
(the header gate line vbp1 is held only by the 1 pF MIM and the 1.2 uA
diode). Not yet broken down by device. The open-loop term also grew because
A0 x C_out fell (it goes as kT/(A0 C_out)).

A long RC on vbp1 was not used: I1's header drain jumps when i1o saturates,
and the charge it kicks into a slow filter node stays for the filter's time
constant: by hand, a memory of 50-500 uV at V_X (not simulated).
Open: a header that never enters triode (clamp i1o), then a filtered vbp1;
or a lower mirror ratio.
