# Chain: the held gates drooped by their own gate current

chain_vdda_step read 0.12 at fast, and the same with no step: over 16 us
after bh fell V_X moved 1.2 mV. The follower's sink gate vbfh drooped 2.5 mV,
vgp 0.8 mV. An operating point with the held nodes forced showed where the
charge went: 174 pA out of vbfh at ff, 125 C, nearly all of it MIF's gate
current (igs + igd) at 0.36 V, 32 um^2 of thin oxide; 22 pA at vfg (MF's
gate) and 42 pA at vgp (MP1's). Through MF, a1 follows vbfh by gm_IF / gm_MF,
about 0.75, and V_X follows a1 by about 0.84. Fixes, each run: (1) MIF and the
bias sinks at a quarter of their gate area (MIF 4/2 um in eight fingers, the
sinks 0.5/2 um, MDF too so that the mirror keeps one finger): vbfh's droop fell
to 0.8 mV and chain_droop read 0.53 LSB at fast; (2) CH3 4 pF (52 x 52 um) and
CH1 2.4 pF (40 x 40 um) in place of 0.96 pF each: 0.21 LSB at fast on the
schematic, 0.11 extracted; (3) the sample switches of vfg and vgp as
transmission gates (see chain-sample-switch-drive.md), which also removed
the lag that the NMOS-only switch left on vgp: 0.034 LSB worst (typ), 0.017 at
fast, extracted. The bigger hold capacitors cost about 7000 um^2 of the cell.
