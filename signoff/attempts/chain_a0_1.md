# chain a0: attempt 1

Budget: I1 open-loop gain A0 >= 100 at every corner (chain_ac.sp, figure a0).

Tried: First cut of the current-starved stage: NMOS input 2/0.13 um (2 fingers), NMOS cascode 4/0.2 um, PMOS input 16/0.5 um, reference current (vdda - Vsg)/R.

Run: `tools/ngrun fast benches/chain_ac.sp build/chain_work/ac1_fast`

Figure: a0 = 63.7 at fast (136 at typ, 325 at slow).
