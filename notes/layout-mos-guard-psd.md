# layout-mos-guard-psd : guard-ringed devices with one gate contact break pSD.i and pSD.j

The plate drivers were first drawn with the kit generator's guard ring (`guard 1`) and the gate
contacted on one side only (`topc 1 botc 0`), so that the source and drain could leave the ring
on the other side. KLayout then found pSD.i (pSD enclosure of a PFET gate under 0.30 um) at the
three PMOS fingers of ccoarse_unit and pSD.j (pSD space to an NFET gate under 0.30 um) at the
NMOS.

Cause: without its second gate contact the generator moves the ring to 0.25 um from the gate end.
Magic's GDS output grows pSD 0.3 um around a PMOS gate but cuts it back where an n-tap is near,
and grows the NMOS ring's own pSD to within 0.22 um of the NMOS gate.

Fix: the devices are drawn without a ring (`guard 0`); the NMOS row stands on a substrate tap
strip under the vss rail and the PMOS row hangs from an n-well tap strip under the vref rail, each
at least 0.4 um beyond the poly end. The generator's own metal2 and via1 (`viasrc`, `viadrn`,
`viagate`) are also turned off: they broke M2.d and V1.b on the narrow devices. Both arrays pass
the kit's deck (`signoff run signoff/ccoarse_unit.toml --only drc`).
