# Chain: chain_vdda_step at slow read the reference's start-up

With the hold capacitors at 2.4 and 4 pF, chain_vdda_step at ss, -40 C read
0.31 where it had read under 0.1. The deck ramped the supply from 0 V at 0 s
and opened the hold at 9.5 us; at ss, -40 C the chain takes 12-15 us from its
supply to settle (chain_startup.sp), so the held gates kept values that were
still moving. Fix: the deck starts from the operating point with the bias
sampled; the start-up has its own row. The ratio is then 0.008 / 0.010 / 0.013
(typ / slow / fast, extracted).
