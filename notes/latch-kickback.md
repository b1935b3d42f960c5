# latch: common-mode kickback

## Failure

With the inputs driven through 200 kOhm and 20 fF, the first cut kicked both inputs up by
296 mV at typ and 0.3 V common mode, and they took 36 ns to come back within 1 mV
(`benches/latch_kickback.sp`).

## Cause

In precharge the tail node floats down through the input pair to about the input voltage plus
a threshold. At the start of evaluation it steps back to vdda, and the step reaches the gates
through the pair's gate-source capacitance. The step is largest at low common mode. The p and q
nodes rising add their gate-drain share.

## Fix

One PMOS dummy per input, 4 um, gate on the input, source and drain on clkb. While clkb is high
the dummy is on and holds channel charge; when clkb falls it turns off and pulls the input down.
Its charge grows as the input falls, so it tracks the tail step across the common-mode range. The
kick fell to 120 mV at typ, with recovery 33 ns. A 6 um dummy recovered in 27 ns but overcompensated,
with a larger peak (161 mV), so 4 um was kept.

## Related bench fault

`benches/latch_offset.sp` first stopped with 'timestep too small' at fast with mismatch seed 4, at
the first falling clock edge. The 40 us run let the solver take steps near 1 us. A 2 ns maximum
step in every latch deck fixed it.
