# chain gm: attempt 2

Budget: I1 transconductance >= 120 uS at every corner (chain_ac.sp, gm_us at 100 Hz and gm_3mhz_us).

Tried: PTAT reference, NMOS input 0.8/0.25 um, header 14 units instead of 11.

Run: `tools/ngrun slow build/chain_work/dbg/ac_dbg.sp build/chain_work/ac14E/slow (on that netlist)`

Figure: gm = 118 / 100 / 123 uS; not kept: I2 was not rescaled with I1 and tripped 24 mV below it at fast, and the chain current was not measured.
