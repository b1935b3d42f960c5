# layout-dummy-load : dummies on the input node

The first drawn arrays carried each row's TopMetal1 stripe through the right-hand column of
dummies to a TopMetal1 spine, so those eight dummies had their top plates on `top` (and
cdac_fine's schematic had all 36 there). Extracted, each coarse cell then put 1.17 pF on the
input node against 1.01 pF on its schematic, 2.1 pF more over the 16 coarse cells and the fine
array, about 4 % of the input node's largest capacitance and past the plan's 52 pF for it.

Cause: a stripe on the one metal of the top plates cannot leave a ring of dummies without
passing through a dummy, and a TopMetal1 shape in a dummy is part of that dummy's top plate.

Fix: every dummy has both plates on vss, their TopMetal1 forms a ring tied to vss, and each row's
stripe rises through a TopVia2 over the second-last column to a TopMetal2 spine, the `top` port.
The arrays now put 1.06 pF (cdac_fine) and 1.04 pF (each coarse cell) on the input node at typ,
17.65 pF in all against 17.75 pF on the earlier schematics; the ratio reads 61.995.
