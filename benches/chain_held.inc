* ============================================================================
* chain_held.inc : the chain with its bias holds open, for AC and noise
* ============================================================================
* With bh low the held gates have no DC path. Each gets the value that it
* tracks while bh is high through an inductor lh from a copy of its replica
* node: a short at DC, open at the frequencies that an analysis reads. The
* default 1 MH leaves transients and DC sweeps solvable and opens above about
* 100 Hz (80 Hz resonance on CCP). The noise bench passes lh = 1 TH, open
* from 0.08 Hz, so that MP1's gate rides on CCP with V_X over its whole band
* as in a conversion; 10 TOhm across each inductor, noiseless, damps that
* resonance. With 1 MH there the resonance lifted the replicas' noise into
* the band. With 1 TH a transient does not start (timestep too small). The
* model's charge run passes 1 kH: held over its 0.3 us windows (2.5 kHz on
* CCP), and one mismatch sample stopped there with 1 MH.
* Inner nodes are reached by their names inside the chain, which the
* extraction keeps.
.subckt chain_held vdda vss en vx i1o out4 out5 lh=1e6
Xc   vdda vss en vss vx i1o out4 out5 chain
Efg  tfg  vss xc.fr  vss 1
Lfg  tfg  xc.vfg  {lh}
Rfg  tfg  xc.vfg  1e13 noisy=0
Egp  tgp  vss xc.pr  vss 1
Lgp  tgp  xc.vgp  {lh}
Rgp  tgp  xc.vgp  1e13 noisy=0
Ebf  tbf  vss xc.vbf vss 1
Lbf  tbf  xc.vbfh {lh}
Rbf  tbf  xc.vbfh 1e13 noisy=0
.ends chain_held
