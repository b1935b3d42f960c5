* ============================================================================
* cds_noise.inc : the chain's noise through the auto-zero, control lines
* ============================================================================
* For a deck with two copies of the chain on a supply node vdda. Open loop:
* the source vb drives the chain's input node vx; its output is i1o. Closed
* loop (reset): the switch closes I1 on V_X = node vxc, and the source vs sits
* in series between vxc and the chain's input node vxp, so that V_X = -H v_s;
* this chain is the top instance xchc. Both sources carry ac 1. The AC
* responses and the two noise spectra (the closed loop's device by device)
* go to ascii raw files in the run folder, and benches/cds_noise.py weights
* and integrates them from 100 Hz to 1 GHz and prints the figures (files of an
* earlier run are removed first, so a failed analysis cannot leave old data).
shell rm -f cds_ac.raw cds_open.raw cds_closed.raw
op
let vd = v(vdda)
set vd = "$&vd"
ac dec 20 100 1g
let a_open = v(i1o)/v(vx)
let h_loop = -v(vxc)/(v(vxp) - v(vxc))
set filetype=ascii
write cds_ac.raw a_open h_loop
noise v(i1o) vb dec 20 100 1g
setplot previous
write cds_open.raw onoise_spectrum
noise v(vxc) vs dec 20 100 1g 1
setplot previous
write cds_closed.raw
shell python3 $ROOT/benches/cds_noise.py cds_ac.raw cds_open.raw cds_closed.raw $vd
