# Preamplifier LVS refused the schematic's wire loads

The first LVS run of the preamplifier failed with "the schematic holds ideal elements, which
can't be drawn: xcore/XCWvn, xcore/XCWvp, xcore/XCWout".

Cause: `cells/preamp.spice` still carried the estimated wire loads (cparasitic on vn, vp and
out) from before the layout existed. A drawn block gets its wiring capacitance from extraction.

Fix: the three cparasitic lines were removed. Note that the channel's configuration of kind
models still simulates the preamplifier's schematic, now without those loads, until its cell
gets the layout key there.
