# Block bench starts that held at the corners but not in mismatch samples

## What was seen

With a few hand-written nodesets the comparator's and the DDA's block benches converged by Newton's
method at the three corners and the six crossings. In mismatch samples they did not: at ss_cold
the DDA bench found no operating point in sample 70001 (seed 7), even from the whole tt state as
nodesets, and the comparator bench stopped in 2 of 4 samples at ss_cold and in every sample at tt
and ff_hot (`signoff sim ... --samples` on the working tree after commit 8f48a97). The DDA bench
failed only with its three copies together; each copy alone converged.

## Causes

Two separate ones. The DDA bench's nodesets were tt levels with a few supply terms, too far from
the ss state once the sample's offsets were added, so gmin and source stepping folded. The
comparator bench's own check was wrong: it required the DDA output to sit exactly 4 mV under vcm,
which holds only without mismatch, so a sample with a DDA offset was stopped although its
operating point was the circuit's own.

A third case came up while mending the first. With a nodeset on the DDA's tail nodes, which sit on
current sources, Newton's method stopped within its tolerance but 0.72 mV off there at ss_hot; the
AC bandwidth then read 9353 Hz against 9206 Hz, and a transient from that start still moved by
2 uV after 300 us.

## Fix

`tools/make_nodesets.py --bench dda` and `--bench comparator` settle each bench's netlist at every
corner and crossing (and, for the comparator, at codes 0 and 15) and write every node as the
channel's file does, fitted to the supply, the process and the passives, with a step per threshold
code. The tail nodes get no nodeset. The generator checks that Newton's method converges directly
from the file at every corner, crossing and code. Each bench then proves its start: the DDA bench
runs a 300 us transient after its AC analysis and stops unless every output has stayed within
1 uV of its start (`start_shift_uv`), and the comparator bench stops unless both comparators start
low and, at each code, the DDA output and vcm stay within 10 uV of their start until the ramp. The
rest check no longer assumes a DDA without offset. ngspice's transient operating point stays
switched off, so a failed start ends the run before any figure.
