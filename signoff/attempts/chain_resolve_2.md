# chain resolve: attempt 2

Budget: 0.1 LSB at vx from the opposite rail at 52 pF resolved within 400 ns (chain_resolve.sp, resolve_ns; also slow at 125 C).

Tried: No capacitor on the header nodes, and a 1 MOhm rhigh load from i1o to s1.

Run: `tools/ngrun typ build/chain_work/chain_resolve_L.sp build/chain_work/lr/chain_resolve_L_typ`

Figure: 653 ns at typ, 286 ns at fast, not resolved at slow, 125 C: I2 trips 2 to 4 mV below I1 in this netlist, 16 to 35 uV at vx with A0 lowered by the load.
