# chain resolution: attempt 7

Budget: as in chain_resolve_5.md.

Tried: RL at about 0.66 MOhm (chain_tau_6.md).

Run: the netlist of commit f94361c with XRL's b = 11, `NGRUN_TEMP=125 tools/ngrun slow
benches/chain_resolve.sp`.

Figure: 398 ns on the schematic (307 / 398 ns at 52 pF, 298 / 287 ns at 17.5 pF); not adopted, since
A0 falls to 82.5 at fast and the noise rises (chain_tau_6.md). It was not run on an extraction; as
drawn, the extraction read 806 ns against 473 ns on the schematic.
