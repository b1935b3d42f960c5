# latch layout: systematic offset from uneven wiring

## Failure

With the input tracks shielded, the extracted latch still read an offset of 20 mV at typ and
0.5 V common mode (`benches/latch_offset.sp` on the extracted netlist), against 0 mV on the
schematic.

## Cause

The wiring loaded and coupled the two sides of the latch unequally:

| Step | Asymmetry found by extraction | Offset, typ, 0.5 V (mV) |
|---|---|---|
| first cut after the input fix | outa 16.6 fF, outb 18.2 fF; clkb to outa 2.0 fF, to outb 3.4 fF; one track for each net, in any order | 20 |
| core mirrored; vdda or vss tracks around outa/outb and p/q | tail to q 6.0 fF, to p 5.3 fF: in A B T B A the B units' q strips faced the tail device | -2 |
| pair units with tail on their outer strips | clkb to inn 0.41 fF, to inp 0.30 fF: the B units' gates faced the tail device's clkb gates | -4 |
| tail in three units, T A B T B A T | none above 0.03 fF on inp/inn | 0 |
| output inverters moved into the core, tracks no longer stretched to equal length | in a common centroid a side's units are not each other's mirror images, so the inp and inn tracks differed in length and in the stubs crossing them | -2 to -4 |
| equal spans for inp/inn and p/q; clkb tracks symmetric about the centre line; input stubs carried on to the farther input track; outputs above the inputs | outa's drain stubs crossed the p and q tracks and outb's did not | 0 (+2 at fast, and at typ with 0.3 V) |
| twins ordered so that the farther one's stubs cross only its twin's track | none above 0.06 fF on the decision's nets | 0 |

## Fix

The core is drawn mirrored about the middle tail unit, the right half with mirrored devices.
The tail is three 2-finger units between the pair's four, so every pair unit has one tail unit
and one unit of the other side beside it. Each channel orders its tracks so that swapping the
sides maps the order onto itself, with vdda or vss tracks around outa/outb, p/q and inp/inn, and
of two twins the farther one's stubs cross only its twin.
Multi-finger gates are reached at the device's centre line.

## Status

Extracted offset, in the bench's 2 mV steps: 0 mV at typ, slow and fast at 0.5 V common mode,
0 mV at typ and -2 mV at fast at 0.3 V. The kit's mismatch gives 4 to 11 mV rms
(`latch-design.md`), so the drawn part is small beside it. At fast and 0.3 V it still turns the
-1 mV decision of `latch_resolve.sp`; every 10 mV decision is right.
