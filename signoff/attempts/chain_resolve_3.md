# chain resolve: attempt 3

Budget: 0.1 LSB at vx from the opposite rail at 52 pF resolved within 400 ns (chain_resolve.sp, resolve_ns; also slow at 125 C).

Tried: Final design: no capacitor, no load, I2 an exact quarter of I1 (trip points within 3 mV).

Run: `tools/ngrun typ benches/chain_resolve.sp build/chain_work/fin/chain_resolve_typ; NGRUN_TEMP=125 tools/ngrun slow benches/chain_resolve.sp build/chain_work/fin/chain_resolve_slowhot`

Figure: resolve_ns = 532 at typ (523 up, 532 down), 255 at fast, 816 at slow, 125 C (up, 52 pF). At slow, -40 C the 52 pF cases fail for another reason: after the 16 us reset vx is still 3 mV short of V_M1 and moving 0.13 mV per 0.5 us, because the switch's gate drive is 0.52 V, so the 0.1 LSB step lands on the wrong side of the trip point; the 17.5 pF cases resolve there in 555 and 649 ns. What remains at typ is I1's time constant (179 ns, chain_tau_3.md) leaving the rail.
