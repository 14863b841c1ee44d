# A power-up stopped on a NaN after the devices were merged and the preamplifier redrawn

## What was seen

The first whole `signoff run` after the parallel units were merged and the preamplifier was
redrawn (clone of commit df87d0b) met every row except the six of the recovery bench, whose run at
tt stopped 41.56 us into the power-up with 'timestep too small, trouble with node vdd'. The
supply stood at 1.37 V there, and the comparator's first output inverter was switching (its
output `high` falling from 1.365 V to 1.338 V over the last two points, `gain` rising 40 mV a
point).

## Diagnosis

Run by hand with ngspice's debug output, the stop is not a step that Newton's method cannot
follow. The solution turns to NaN ('non-convergence, node vdd is nan'), every device's
operating point reads NaN after it, and no smaller step recovers. The kit's PSP and r3_cmc
models have no voltage limiting, so a device evaluated at one wild Newton iterate can return a
NaN, and ngspice then retries from that state. This fits the earlier stops (see the note on
transient stops on the supply node): they came at fast edges, any small change of the netlist
moved them, and a transient restarted from the last accepted state ran through.

The power-up from 0 V to 0.3 ms, run 120 times with the supply's decoupling from 60 to 179 pF
(the recovery deck of that run, by hand), stopped 5 times, each at 41.56 us. With 5 fF of wiring
on each of the comparator's two inner inverter nodes, which had held only the next gate, the same
120 runs stopped 0 times. Variations of the solver's tolerances (reltol, abstol, vntol, gmin),
the integration method, or a 0.1 us step limit each let the one stopped run through too, so
single runs cannot tell a cause from chance; only the population can.

## Fix

`high` and `low` in the comparator carry 20 fF of the kit's wire-load capacitor each, which slows
their edges. 5 fF, as estimated wiring, first took the power-up population above to 0 stops; the
next whole run (clone of commit cbaeaa2, with the replica redrawn) then stopped one threshold
search at tt (sample 4, 146 uV, 0.383 ms, as the comparator released). Its transient, run 120
times with the spike from 141 to 150 uV and the supply's decoupling from 60 to 170 pF, stopped 2
times with 5 fF and 0 times with 20 fF. The cause inside the models is not traced, so
`transient_steps` stays in `signoff/pending`.
