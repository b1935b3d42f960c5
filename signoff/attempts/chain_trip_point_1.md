# chain trip_point: attempt 1

Budget: V_M1 >= 0.25 vref + 0.15 V at every corner (chain_ac.sp, vm_v; 0.48 V at fast).

Tried: First cut: NMOS input 2/0.13 um, resistor reference (its current rises 1.7 times at fast).

Run: `tools/ngrun fast benches/chain_ac.sp build/chain_work/ac1_fast`

Figure: vm_v = 0.398 V at fast (0.498 typ, 0.565 slow).
