# chain trip_point: attempt 3

Budget: V_M1 >= 0.25 vref + 0.15 V at every corner (chain_ac.sp, vm_v; 0.48 V at fast).

Tried: Final design: PTAT reference, NMOS input 0.6/0.2 um.

Run: `tools/ngrun fast benches/chain_ac.sp build/chain_work/fin/chain_ac_fast`

Figure: vm_v = 0.375 V at fast (0.470 typ, 0.559 slow). The trip point of a current-set stage is the NMOS Vgs, which falls by about 0.18 V from slow to fast; raising fast by 0.1 V raises slow past the supply (notes/chain-trip-point-floor.md).
