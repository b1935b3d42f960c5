# Chain: the noise bench read 10 LSB with the held gates on 1 MH

chain_noise.sp gives each held gate its DC value from a copy of its replica
through an inductor. With 1 MH the first runs read 10 / 8.8 / 4.0 LSB rms.
Two causes: (1) 1 MH with CCP resonates near 80 Hz, undamped, since the copy is
an ideal source, and lifted the replicas' noise into the band; (2) the noise
weighting takes I1's gain at its lowest frequency as the static gain, and
there MP1's gate followed its replica, so the gain was the NMOS input's
alone (44 against 186 at typ), and every in-band density was weighted by
(186 / 44)^2. The same turnover stays near 3 Hz with any inductor, from MP1's
gate current (about 75 pS at typ), on a time scale of 50 ms that no conversion
sees. Fixes: lh = 1 TH for the noise bench (chain_held.inc's parameter; 1 MH
stays the default, since a transient with 1 TH stops at its first step),
10 TOhm noiseless across each inductor, and the noise band from 100 Hz, where
the weighting (2 pi f T)^2 is under 5e-5 at the last trial: 0.105 / 0.113 /
0.148 LSB (typ / slow / fast) on the schematic of commit 076b052, and 0.0999 / 0.112 / 0.125 LSB
on that of f94361c.
