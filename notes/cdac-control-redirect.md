# cdac-control-redirect : comparison signs in .control

The first `dac_settle` wrote `let railf = (time < 600n) * v(vdda)` and a `>` in a maximum. In
ngspice's control language `<` and `>` are redirections, so the lets failed, stray files appeared
in the run folder, and no settling time was printed.

Fix: the bench uses the operators `lt`, `gt` and `le`.
