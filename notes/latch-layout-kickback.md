# latch layout: clock kick on one input

## Failure

The first drawn latch (`layout/latch.tcl`), extracted, decided every input of the resolve bench
the same way at typ: `cmp` stayed low for +10 mV and -10 mV alike (`benches/latch_resolve.sp` on
the extracted netlist). The schematic decided all of them.

## Cause

The PMOS gate channel held one track for each net, in no particular order, and clkb ran on the
track next to inp while inn had only the PMOS row beside it. Magic found 1.70 fF from clkb to inp
and 0.39 fF to inn. Each input is driven through 200 kOhm with 20 fF, so clkb's 1.2 V fall at the
start of evaluation pulled inp about 40 mV further down than inn, four times the input.

## Fix

inp and inn run on tracks of their own, each between two vdda tracks, and both tracks span the
same length. clkb's gate track is the row next to the PMOS row, which no input stub crosses, and
it reaches as far right of the tail's centre line as left. Extracted, clkb couples 0.451 fF to inp
and 0.447 fF to inn (most of it through the kickback dummies, which is intended), and every 10 mV
decision is right at typ, slow and fast. The systematic offset that remained is in
`latch-layout-offset.md`.
