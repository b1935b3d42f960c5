# CI: the rebuilt chain doubled the converter's simulation time

A sign-off run of the converter with the shunt-held chain took 2562 s in its spec check alone,
against 1208 s before; the codes runs took 890-1040 s each against about 420 s. One conversion
at typ (the convert deck of commit 8f6665c, one run on a quiet machine) took 104 s with the old chain's schematic
in place of the new chain, 142 s with the new chain's schematic and 194 s with its extraction.
The extraction holds 170 MOS fingers and 46 resistor legs as separate instances (79 and 4 in
the schematic); ideal resistors in place of the legs gave 180 s. With KLU as the linear solver
the extracted run took 123 s, with the same code (485) and the fine unit's error 0.164 LSB
against 0.154. Fix: `klu` in the converter's solver options; ngspice's .noise does not run on
KLU, so the noise deck asks for `sparse` itself, which gives the same figure (0.0999 LSB at typ).
