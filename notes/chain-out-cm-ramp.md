# Chain: chain_out_cm's sweep found its points by the transient fallback

The DC sweep of V_X in 2 uV steps across the trip point lost its operating
point where the five stages switch, and ngspice found it again only by its
transient fallback (sign-off note), at typ on the schematic and on the
extraction. Giving the closed copy a fixed I2 output did not help, since the
failing points were the sweep's. Fix: a transient that starts 0.1 V below
the trip point, ramps V_X 6 mV in 30 us with 5 us held at the trip point, and
reads the common mode at -3 to +3 mV in 1 mV steps and at the end of the hold.
A first ramp read the rest point while I5 was still following out4, both
outputs high together: 0.71 V at slow against 0.46 V once held.
