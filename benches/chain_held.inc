* ============================================================================
* chain_held.inc : the chain with its bias holds open, for AC and noise
* ============================================================================
* With bh low the held gates have no DC path. Each gets the value that it
* tracks while bh is high through 1 MH from a copy of its replica node: a short
* at DC, open above about 100 Hz on the hold capacitors, so the AC and noise
* analyses see the gates held. Inner nodes are reached by their names inside
* the chain, which the extraction keeps.
.subckt chain_held vdda vss en vx i1o out4 out5
Xc   vdda vss en vss vx i1o out4 out5 chain
Efg  tfg  vss xc.fr  vss 1
Lfg  tfg  xc.vfg  1e6
Egp  tgp  vss xc.pr  vss 1
Lgp  tgp  xc.vgp  1e6
Ebf  tbf  vss xc.vbf vss 1
Lbf  tbf  xc.vbfh 1e6
.ends chain_held
