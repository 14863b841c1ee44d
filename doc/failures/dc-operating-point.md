# Operating point of the whole channel does not converge

## What was seen

Every block converges on its own bench, and so does the preamplifier with the bias-controlled
pseudo-resistors: `signoff sim signoff/spike_channel.toml preamp --corner ss_cold` converges by
dynamic gmin stepping, output 1.400 V, gain 39.91 to 39.98 dB. Inside the channel, Newton's
method with ngspice's gmin and source stepping failed at every corner. ngspice then fell back on
a 10 us transient and reported success, in a false state (vcm_pre near 0.25 V, the power-on
pulse high, the DDA output near 2.05 V).

## Causes

Three circuit causes interact: the comparator's hysteresis loop through its inverters, the diode
pseudo-resistors (3.5e-15 S at ss_cold), and the power-on ramp that nothing discharges. Each has
its own fix in the circuit (see the notes on those blocks). With the comparator's steering tied
off and the ramp tied to vdd in a copy of the netlist, Newton converged at tt by dynamic gmin
stepping but still failed at ss_cold. Gmin stepping puts a shunt on every node, and the
nanoampere chains (the slow section's 0.98 nA units, the DDA's tails) starve under shunts above
about 1e-10 S, so the stepping path folds before it reaches the solution.

## Attempts

| Attempt | Result |
|---|---|
| Nodesets on about 30 nodes, gmin, itl1, abstol, vntol and pivtol changes, KLU, ideal resistors for every rppd, a 4 Mohm DDA divider, merged bias units | No convergence at ss_cold or ff_hot. Taken out again. |
| `.options rshunt=1e12` | Converges, but moves the pseudo-resistors' DC point (low corner 0.1 Hz to 88 Hz). Not used: it changes the circuit. |
| Pseudo-transient with no supply ramp (`optran 0 0 0 1u 10m 0`) | Timestep too small at ss_cold, at ff_hot in several benches and in 15 of 40 mismatch samples. Where it finished, the electrode was still settling, so the DDA output rested 2.3 mV high. |
| Pseudo-transient with a 1 ms supply ramp (`optran 0 0 0 10u 30m 1m`) | Converges at tt, but after 30 ms the electrode is 14 mV off its DC level (inp at -35.8 mV, inn at +13.7 mV). The kick comes from Cin charging to vcm_pre at power-up and decays with 17 ms, so a settled state needs over 100 ms. With a 100 us or 1 ms step the run stopped with NaN on vdd at tt and ss_cold, and with 10 us it stopped at ss_cold. |
| Source stepping alone, `optran 1 0 1` | Fails at all three corners. |
| More gmin and source steps (`gminsteps=100 srcsteps=100`) | Ends in NaN. |
| Nodesets for every node from the converged tt state (stand-ins in place) | ss_cold converges by Newton's method alone, with no stepping, in 0.8 s. With the reference current fed from vdd the same fixed nodesets needed stepping again at ss_cold. |
| Nodesets that follow the supply | Converge at tt, ss_cold and ff_hot with no stepping, about 2 s a run. Adopted. |
| Bit steps measured at tt and scaled with the supply | At ss_cold and threshold code 15 Newton's method failed (singular matrix in the DDA's rppd, then the transient fallback with the threshold current off, 0.003 mV). The code switches' source nodes (thd0 to thd2) started 0.3 V below ith, because the step from vdd to ith does not scale with vdd. |
| Bit steps measured at each of the three corners, each a parabola in the supply | Code 15 at ss_cold converges by Newton's method alone, trip 13.18 mV (`signoff sim signoff/spike_channel.toml trim --corner ss_cold`). Adopted. |

## Fix

`tools/make_nodesets.py` (`make nodesets`) finds the channel's settled operating point at tt by
Newton's method, or by Newton's method from a ramped pseudo-transient's state where that fails,
and follows every node to the slow and fast corners. It writes `benches/nodesets.spice` (included by
`benches/dut.spice`) and `benches/nodesets_stability.spice`, each node a parabola in the
supply plus, for each bit of the two code buses, a step that is itself a parabola in the supply. A nodeset only sets where Newton's method starts: ngspice releases it after the first
iterations and converges to the circuit's own DC solution, so no figure depends on it. Inside the
hysteresis window of the comparator the DC point has two solutions, and the nodesets select the
resting one (output low), which is the state that a power-up reaches. The trim bench judges
threshold code 0, where the rest lies close to the trip, by a power-up transient instead.

Every channel bench checks its start. The recording electrode's two pins must sit within 1 uV of
their DC levels (the bench prints `electrode_uv`), which a state from ngspice's transient fallback
or from an unsettled pseudo-transient cannot meet; otherwise the bench stops and prints no
figure. Function and detect also print how far the DDA output rests from its operating point
(`dda_rest_shift_mv`).

Regenerate the nodesets after any change of the circuit (`make nodesets`). A stale file still
starts Newton's method near the solution, and a node that no longer exists makes ngspice stop on
a syntax error, so a stale file cannot pass unseen.

## Crossings

`JOBS=3 make crossings` on commit 6aa2075 (`doc/crossings.md`) found two operating points that fail
outside the sign-off corners. The nodesets follow the supply alone, because the three sign-off
corners differ in it, so at ss, 3.6 V, 0 C they start Newton's method from the ff state. There the
function bench's Newton's method and stepping failed, and ngspice's pseudo-transient left the
electrode 1543 uV off its DC level, so the bench stopped without figures, as its settled-start
check requires. The comparator's block bench has no nodesets at all and reaches some of its
operating points through ngspice's fallback, which failed at ff, 3.6 V, 0 C. Neither is mended
yet. A fix would fit the nodesets against the process corner as well as the supply, from operating
points at each process and supply. Both are listed in `signoff/pending`.
