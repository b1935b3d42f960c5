cosim second analysis: one Icarus run, two transients
* Run from a folder holding cosim_probe.vvp (iverilog -g2012 -o cosim_probe.vvp
* tests/cases/cosim_probe.v). ya reads 1; yb, from the second transient, should
* read 1 as well and reads 0.
V0 a0 0 PULSE(0 1 10n 1n 1n 100n 1000n)
V1 a1 0 0
V2 a2 0 0
aadc [a0 a1 a2] [d0 d1 d2] adc
.model adc adc_bridge in_low=0.5 in_high=0.5
actl [d0 d1 d2] [o0 o1 o2] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["cosim_probe.vvp"]
adac [o0 o1 o2] [y0 y1 y2] dac
.model dac dac_bridge out_low=0 out_high=1
R0 y0 0 1k
R1 y1 0 1k
R2 y2 0 1k
.control
tran 1n 200n
meas tran ya find v(y0) at=50n
reset
tran 1n 200n
meas tran yb find v(y0) at=50n
.endc
.end
