# Wide input-pair fingers broke the latch-up rule

The preamplifier was redrawn with fewer, wider fingers to cut the devices that a channel
transient evaluates. With the input pair in 30 um fingers, DRC reported LU.a. That rule wants all
P+ active within 20 um of an NWell tie, and the top of each 30 um finger lay more than 20 um from
the tie strip under its row.

Fix: a PMOS row whose fingers are taller than the rule allows gets a second tie strip above its
fingers, strapped to the lower strip in Metal1. DRC is clean, and the redrawn cell extracts to 71
transistors instead of 217 (`signoff run signoff/preamp.toml`, SIGNOFF PASS).
