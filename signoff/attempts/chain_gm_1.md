# chain gm: attempt 1

Budget: I1 transconductance >= 120 uS at every corner (chain_ac.sp, gm_us at 100 Hz and gm_3mhz_us).

Tried: First cut: NMOS input 2/0.13 um, PMOS input 32/0.5 um, I2 at 1/6, reference current (vdda - Vsg)/R, header 8 units.

Run: `tools/ngrun slow build/chain_work/dbg/ac_dbg.sp build/chain_work/ac2/slow`

Figure: gm = 143 / 126 / 153 uS (typ / slow / fast): met, with the resistor reference that later failed the vdda step rule (0.10 to 0.15 of the step) and with 0.26 um^2 of NMOS gate on vx.
