# Chain layout: narrow devices

## Failures
1. Every device of 0.15 um and 0.3 um width failed the metal1 area rule (M1.d, 58 places in
   the kit's deck).
2. MXP1 (0.15/1 um) and MSU (0.15/20 um) failed M1.b: the generator's gate pad spans the whole
   gate length and its corners come 0.15 um from the source and drain pads.
3. Once those were mended, Magic still found M1.b at the 3-finger shunt replicas MSN3-MSN5
   (0.15 um fingers): the script's metal1 and stubs stood beside the strips, not on them.
4. The redrawn chain failed M1.b in 15 places of the kit's deck (Magic's own DRC found them too) at the
   narrow devices with l = 0.6 um: MN1 (two 0.2 um fingers), MN2, MSN2 (0.15 um) and MNR
   (0.2 um).

## Causes
1. A 0.15 um or 0.3 um device gets 0.3 x 0.21 um (0.26 x 0.16 um) source and drain pads.
2. At l >= 1 um the gate pad is as wide as the gate, and a narrow device has its pads next
   to it.
3. The strip pitch of a narrow device is l + 0.44 um (its contact pads are 0.3 um wide), not
   the l + 0.38 um of a wider one that the script had assumed.
4. From l = 0.5 um the generator's gate pad is again wider than its contact, and its corners
   come 0.135 um from the source and drain pads; on two fingers the generator's metal1 bar
   joining the gate pads runs 0.135 um from the middle strip's pad.

## Fixes
1. Each source and drain pad of a device under 0.45 um gets metal1 carried 0.4 um from its
   centre away from the gate.
2. A narrow device (under 0.3 um) with l >= 0.5 um is generated without a gate contact
   (`topc 0 botc 0`); `device` in `layout/common.tcl` draws a 0.3 um poly neck from the gate's
   centre, a 0.16 um poly contact 0.17 um from the diffusion, and metal1 over it.
3. The pitch is read from the generator's own D and S labels.
4. Item 2 now starts at l = 0.5 um. A device of several such fingers gets a neck on each
   finger, its contacts 0.1 um further out, joined by a metal1 bar 0.27 um from the pads, and
   no generator bar (`conn_gates`).
