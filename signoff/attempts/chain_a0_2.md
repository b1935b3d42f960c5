# chain a0: attempt 2

Budget: I1 open-loop gain A0 >= 100 at every corner (chain_ac.sp, figure a0).

Tried: NMOS input in 4 fingers, NMOS cascode lengthened to 0.5 um and the PMOS cascode gate raised (denser diode MDP, 0.5/0.5 um), so both input devices keep their drain voltage at 125 C. Still the resistor reference.

Run: `tools/ngrun fast build/chain_work/dbg/ac_dbg.sp build/chain_work/ac3/fast (chain_ac.sp with more frequency points)`

Figure: a0 = 111.8 at fast: met there, but 263 at typ and 546 at slow, where I1's first pole fell to 240 and 309 ns, and the resistor reference failed the vdda step rule (0.10 to 0.15 of the step in chain_vdda_step.sp, build/chain_work/step6, on a later netlist with the same reference).
