# Replica fingers out of reach of a substrate tie

Cause: the pseudo-resistor replica (W/L 800/2 um) was drawn in 16 fingers of 50 um, with a
substrate-tie strip only under its row. LU.b wants every part of N+ active outside an NWell within
20 um of a substrate tie. The kit's deck flags only an active that no sized tie touches at all, so
`signoff run signoff/preamp.toml` passed, while a check of each part found the upper 30 um of the
fingers out of reach.

Fix: the replica is 32 units of 25/2 um, in the schematic and the layout alike, and any row whose
fingers are taller than 18 um, NMOS or PMOS, gets a second tie strip above them. Two strips reach
fingers up to about 37 um tall. A KLayout region check of each part, run once for this fix and not
part of CI, finds no N+ active outside the NWell, nor P+ active inside it, more than 20 um from its
tie. The preamplifier is 270.0 x 332.2 um and extracts to 87 transistors instead of 71
(`signoff run signoff/preamp.toml`, SIGNOFF PASS, on the working tree of commit ca2cb4a with this
change).
