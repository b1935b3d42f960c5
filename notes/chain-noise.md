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

## Breakdown by device (nbreak.sp, typ)
I1's open-loop output noise, 10 kHz-1 GHz, 14.4 mV rms in all (divided by
A0 = 191: 75 uV at vx). Share of the power:
| device | mV rms at i1o | share | flicker / thermal (mV) |
|---|---|---|---|
| MPR1 (I1's reference diode) | 12.6 | 76 % | 9.3 / 7.6 |
| MH1 (I1's header) | 5.3 | 13 % | 3.3 / 3.7 |
| MN1 (bottom of I1's stack) | 3.5 | 6 % | 2.0 / 2.9 |
| RREF1 | 2.7 | 3 % | - |
| MM1 | 1.0 | 0.5 % | |
The reference is the dominant source, as guessed. Without MPR1, RREF1 and
MEN1 the table leaves 6.5 mV, 34 uV at vx (0.09 LSB) in this term alone.
By hand (not simulated): an RC on vbp1 brings its own kT/C to vx through
gm_header/gm_n (about 0.8), 45 uV on 2 pF, unless its corner is well below
10 kHz; that needs tens of megaohms, and a node that slow cannot settle
from power-up within the 8 us before the first reset ends. Not fixed.
Open: a larger reference diode (MPR1 is 1 um x 1 um, most of its share is
flicker), a MOS capacitor on vbp1 (about 5x the MIM's capacitance per area),
and a header with a lower gm/Id where slow's headroom allows (header
V_SD is 85 mV at slow already, opx.sp).
