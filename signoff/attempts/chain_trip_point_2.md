# chain trip_point: attempt 2

Budget: V_M1 >= 0.25 vref + 0.15 V at every corner (chain_ac.sp, vm_v; 0.48 V at fast).

Tried: NMOS input in 4 fingers of 0.5 um with the cascode at 0.5 um, same reference.

Run: `tools/ngrun fast build/chain_work/dbg/ac_dbg.sp build/chain_work/ac3/fast`

Figure: vm_v = 0.418 V at fast (0.515 typ, 0.581 slow, where the header then had 65 mV left).
