# chain resolve: attempt 1

Budget: 0.1 LSB at vx from the opposite rail at 52 pF resolved within 400 ns (chain_resolve.sp, resolve_ns; also slow at 125 C).

Tried: Header node of every stage held by an lv MOS capacitor (I1 20 x 20 um) besides the shunt replica.

Run: `tools/ngrun typ benches/chain_resolve.sp build/chain_work/base/chain_resolve_typ`

Figure: 672 ns at typ (45 ns the other way), 425 ns at fast, not resolved within 900 ns at slow and at slow, 125 C (52 pF, i1o leaving the high rail).
