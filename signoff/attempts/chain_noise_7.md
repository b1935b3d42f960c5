# chain noise: attempt 7

Budget: as in chain_noise_5.md.

Tried: on top of attempt 6, the follower's sink and the bias sinks at a quarter of their gate area
(for the held gate's droop) and the samples of vfg and vgp through transmission gates (commit
f94361c, the design as drawn).

Run: the netlist of commit 958fc56 with the two PMOS halves that f94361c then committed, `tools/ngrun
CORNER benches/chain_noise.sp` at typ, slow and fast (repeated with the same figures on commits
4021d35 at typ and 1c46f1c at slow and fast); the extracted chain's figure is the model bench's in the CI run that the README names.

Figure: 0.0999 / 0.112 / 0.125 LSB (typ / slow / fast, schematic). Typical meets 0.1; slow and fast
do not. What is left is thermal: the follower MF's gate-referred noise on a1, which MP1 passes at
about 0.84 of its gm share, and I1's own pair. A hand estimate, not run: halving MF's share
would take about twice its current (8.7 uA more in MH1 and MIF, within the 60 uA budget) or a
lower gm_IF / gm_MF.
