# Long records and comparator edges

## What was seen

The recovery benches run 113 and 149 ms. The other channel benches limit the step to 0.5 us, which
would cost about 15 minutes a corner here. With the step free to grow to 10 or 20 us, the first
runs stopped with 'timestep too small, trouble with node vdd' during the power-up (0.24 ms at tt)
and on the first comparator edge after it, as described in the note on transients on the supply
node.

## Fix

Each recovery bench places breakpoints every 2 us where the comparator can switch: through the
first 5 ms of the power-up, through 1.3 ms from each spike and through 2.5 ms after each electrode
step. ngspice takes about four time points between breakpoints there, so the step is near 0.5 us,
and elsewhere it grows to 20 us. The breakpoints come from three piecewise-linear sources that the
control section fills, one of them repeated at the spike period. A run of the large-electrode bench
at tt with a 0.5 us step throughout is compared with the bench in the README.

## The detect record at a looser tolerance

To pay for the recovery benches, the detect record was run at reltol=1e-3 instead of 1e-4. On a
copy of the working tree with an earlier clamp it gave the same figures at all three corners with
25% fewer time points. In `.ci/run` on a clean clone of the clamp's first commit (1822301, a commit that was not kept), with the final clamp, it
stopped at ff_hot at 11.09 ms with 'timestep too small, trouble with node vdd'. The record is back at
1e-4, and the CPU time that it would have saved is not saved (`ci_time` in `signoff/pending`).
