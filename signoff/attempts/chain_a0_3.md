# chain a0: attempt 3

Budget: I1 open-loop gain A0 >= 100 at every corner (chain_ac.sp, figure a0).

Tried: Final design: PTAT reference (vdda kept out), NMOS input 0.6/0.2 um in 4 fingers for the vx leakage budget, NMOS cascode 8/1 um, header unit 4/1 um.

Run: `tools/ngrun fast benches/chain_ac.sp build/chain_work/fin/chain_ac_fast`

Figure: a0 = 92.8 at fast (366 at typ, 776 at slow). The short NMOS input has gm/gds of about 4 at 125 C, and the PTAT current is 1.6 times typical there.
