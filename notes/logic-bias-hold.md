# Logic: the chain's bias hold as a register went over the energy budget

The first `bh` was a register of its own in the step counter's gated group
(G_SEQ), set by rst_n, falling at the edge that begins arm and rising with
az_late's fall: two clocks of sampling between back-to-back conversions. The
flow bench read 0.02 nJ, but that was only after rounding: the typical power to six digits was
1.250112 uW, or 0.0200018 nJ a conversion, against 0.02 nJ (main: 1.2104 uW). The
register alone took 30.7 nW, since G_SEQ passes seven edges a conversion, and
its clock net and logic took the rest of the 40 nW. A decode of the step that
falls at arm would cost nothing, but it has a hazard: from step 1 to step 2
both step[0] and step[1] move, and if step[1] rises first the counter passes
3 (arm) for a moment. A Gray order of the three step bits moves one bit an
edge, but then ped's decode (or bh's) races when rst_n clears the step from a
reset or trial step. Fix: bh = ~(msb_on | az_late | busy & step >= 2), which
falls at the edge that begins reset step 2 (1.5 clocks before az falls) or
arm when the long reset leads to it. At the 1-to-2 edge only step[1] reaches
it; from arm on msb_on and then az_late hold it low; every term is a register
that rst_n clears. In the routed netlist it is one a21oi and one nor2b, and each
register reaches bh along a single path. Between back-to-back conversions bh
is high for one clock of the switch's 2.5. The flow then reads 1.210872 uW
(0.01937 nJ). With the slow and fast SDF of the routed netlist (min:max
triples made typ for Icarus), bh showed no pulse under 20 ns, fell at least
499.9 ns before az at each opening, and rose within 1 ps of az. The runs
covered back-to-back conversions in every mode and rst_n at 40 points of a
conversion. If the chain needs more than a clock of sampling, the register
comes back, and about 40 nW must be saved somewhere else in the logic.
