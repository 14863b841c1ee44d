# Corner crossings

The sign-off corners of the spike channel are tt, ss_cold and ff_hot, which keep process,
supply, temperature and passives together. The crossings separate them again. Each block's own
bench and the function bench are run at six corners that no CI run covers, to show whether a
block depends on a combination that the sign-off corners never reach.

| Crossing | Transistors | vdd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 70 C | wcs |
| ff_low_hot | ff | 3.0 V | 70 C | bcs |
| ff_high_cold | ff | 3.6 V | 0 C | bcs |
| ss_high_cold | ss | 3.6 V | 0 C | wcs |
| ss_best_passives | ss | 3.0 V | 0 C | bcs |
| ff_worst_passives | ff | 3.6 V | 70 C | wcs |

## Running the crossings

The crossings need the drawn preamplifier, because the configuration gives preamp a layout.
Draw it and then start the run:

```
make layout
JOBS=3 make crossings
```

Every bench runs once at every crossing through `signoff sim benches/crossings.toml BENCH
--corner CROSSING`, three at a time with `JOBS=3`. Each run leaves its log in
`build/crossings/BENCH.CROSSING.log` and its simulation folders under
`build/crossings/BENCH.CROSSING/`, and `build/crossings/summary.txt` gathers the figures and exit
codes. None of these runs is a sign-off.

The figures below come from `JOBS=3 make crossings` on commit 6aa2075, before the threshold
resistor was lengthened from 145 um to 155 um, so the comparator's trips at the crossings are about
7% lower than the current circuit's. The run took 25 min 35 s of wall time and 70 min 41 s of
user CPU time on an 8-core machine that was shared with other work. Two of the 36 runs exited
non-zero.

## Netlists

The function bench simulates the extracted preamplifier together with the schematics of the other
blocks. Its cell netlist gives the preamplifier as "preamp, extracted by Magic", and signoff
printed "Not a sign-off. Schematic of bias, lpf, dda, comparator" for every crossing. The block
benches are schematic throughout. signoff printed "Schematic of bias", "Schematic of bias, lpf" and
"Schematic of dda, comparator" for the bias, lpf, dda and comparator benches. The preamp bench
breaks the loop inside preamp_core, the schematic core of `cells/preamp.spice`, which the deck
includes itself. For that bench signoff printed "Not a sign-off. Configured netlists", and its run
netlist holds no extracted cell.

## Function rows

The function bench alone is judged. Its three rows are set to tt, but `--corner` applies them at
the crossing. The verdicts are given as signoff printed them.

| Row | Limit | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|---|
| function_count | 5 of 5 spikes | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | not measured | 5, met on the schematic | 5, met on the schematic |
| function_false | at most 0 pulses | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | not measured | 0, met on the schematic | 0, met on the schematic |
| function_rest | at most 0.3 mV | 0.01629, met on the schematic | 0.01331, met on the schematic | 0.01517, met on the schematic | not measured | 0.02356, met on the schematic | 0.03034, met on the schematic |

Every row that was measured is met. No row reads the block benches, so their figures below carry
no verdict.

## Figures

The figures are copied as the benches printed them, in the units that their names give. A range
(`644.83..1903.6`) is given where a run printed the same name more than once, and spans the least
and greatest of those values. A run that failed is marked "no figure".

### preamp

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| idd_ua | 11.695 | 11.747 | 12.108 | 12.039 | 12.03 | 11.754 |
| out_dc_v | 1.4 | 1.4 | 1.4 | 1.4 | 1.4 | 1.4 |
| gain_min_db | 39.882 | 39.875 | 39.904 | 39.91 | 39.907 | 39.879 |
| gain_max_db | 39.983 | 39.981 | 39.978 | 39.981 | 39.977 | 39.983 |
| gain_1k_db | 39.983 | 39.981 | 39.978 | 39.981 | 39.977 | 39.983 |
| f_low_hz | 31.557 | 36.297 | 29.636 | 26.393 | 32.095 | 29.831 |
| f_high_hz | 27793 | 27051 | 32519 | 33361 | 32976 | 27390 |
| psrr_db | 96.391 | 94.986 | 94.755 | 96.784 | 93.737 | 96.015 |
| noise_uvrms | 3.1503 | 3.0722 | 2.5819 | 2.6597 | 2.7217 | 2.9966 |
| pseudo_resistor_uvrms | 0.046897 | 0.054796 | 0.043753 | 0.037848 | 0.045524 | 0.045613 |
| f_unity_hz | 30560 | 29717 | 35689 | 36704 | 36124 | 30187 |
| loop_unity_deg | -88.308 | -87.687 | -87.676 | -88.278 | -87.821 | -88.174 |
| pm_deg | 91.692 | 92.313 | 92.324 | 91.722 | 92.179 | 91.826 |
| ota_gain_db | 106.75 | 106.88 | 106.88 | 106.49 | 106.52 | 106.82 |
| f_unity_por_hz | 8.035e+05 | 9.1274e+05 | 1.1368e+06 | 1.0012e+06 | 1.1134e+06 | 8.2136e+05 |
| loop_unity_por_deg | -111.03 | -111.42 | -108.4 | -107.39 | -111.34 | -107.98 |
| pm_por_deg | 68.974 | 68.575 | 71.604 | 72.614 | 68.663 | 72.016 |

### lpf

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| itail_slow_code0_na | 8.0222 | 7.9688 | 7.7909 | 7.8427 | 7.6748 | 8.1946 |
| itail_fast_code0_na | 26.171 | 26.106 | 26.015 | 26.042 | 25.547 | 26.726 |
| fc_slow | 644.83..1903.6 | 695.04..2046.1 | 893.21..2612.5 | 826.25..2424.5 | 910.24..2659.1 | 665.33..1962.2 |
| fc_fast | 2122.3..5619.4 | 2300.3..6171.8 | 2971.9..7648.5 | 2727..6937.7 | 3012.7..7748.1 | 2186.6..5751.4 |
| fc_slow_code0_hz | 644.83 | 695.04 | 893.21 | 826.25 | 910.24 | 665.33 |
| fc_fast_code0_hz | 2122.3 | 2300.3 | 2971.9 | 2727 | 3012.7 | 2186.6 |
| itail_slow_code8_na | 16.039 | 15.931 | 15.567 | 15.673 | 15.345 | 16.368 |
| itail_fast_code8_na | 52.319 | 52.186 | 51.971 | 52.034 | 51.075 | 53.371 |
| fc_slow_code8_hz | 1312.6 | 1412.2 | 1809.7 | 1678.2 | 1843.2 | 1353.7 |
| fc_fast_code8_hz | 4094.1 | 4472 | 5635.4 | 5129.5 | 5708.6 | 4200.9 |
| ratio_code8 | 3.119 | 3.1668 | 3.114 | 3.0566 | 3.0971 | 3.1033 |
| itail_slow_code15_na | 23.051 | 22.896 | 22.366 | 22.519 | 22.055 | 23.512 |
| itail_fast_code15_na | 75.189 | 74.997 | 74.66 | 74.756 | 73.404 | 76.656 |
| fc_slow_code15_hz | 1903.6 | 2046.1 | 2612.5 | 2424.5 | 2659.1 | 1962.2 |
| fc_fast_code15_hz | 5619.4 | 6171.8 | 7648.5 | 6937.7 | 7748.1 | 5751.4 |

### bias

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| ipre_ua | 1.0179 | 1.0212 | 1.0341 | 1.0289 | 1.0203 | 1.0301 |
| idda_ua | 1 | 1.0001 | 1.0003 | 1.0001 | 1 | 1.0004 |
| icmp_ua | 1 | 1.0001 | 1.0003 | 1.0001 | 1 | 1.0004 |
| ilpfs_na | 16.033 | 15.917 | 15.551 | 15.662 | 15.339 | 16.35 |
| ilpff_na | 52.31 | 52.149 | 51.922 | 52.005 | 51.06 | 53.321 |
| ith_na | 181.47 | 181.19 | 180.75 | 180.92 | 178.85 | 183.57 |
| vcm_pre_v | 1.5796 | 1.2883 | 1.2628 | 1.5502 | 1.2674 | 1.5764 |
| vcm_out_v | 1.5331 | 1.2454 | 1.2144 | 1.4979 | 1.2247 | 1.5239 |
| bias_supply_ua | 5.8582 | 5.8227 | 5.7626 | 5.807 | 5.7957 | 5.8369 |
| por_dc_v | 2.8658e-06 | 4.747e-05 | 2.0683e-05 | 2.5395e-08 | 1.1696e-08 | 8.7401e-05 |
| porramp_dc_v | 3 | 3 | 3.6 | 3.6 | 3 | 3.6 |
| vddlow_dc_v | 0.008571 | 0.0047095 | 0.0025827 | 0.0040673 | 0.011963 | 0.002975 |
| rise_first | 2.9986e-05 | 3.0004e-05 | 2.4987e-05 | 2.4974e-05 | 2.9955e-05 | 2.5037e-05 |
| fall_first | 0.0021487 | 0.0017777 | 0.0021327 | 0.0026366 | 0.0018686 | 0.0024871 |
| rise_dip | 0.0030053 | 0.0030075 | 0.0030066 | 0.0030047 | 0.0030029 | 0.0030079 |
| fall_dip | 0.0051864 | 0.0048046 | 0.0051828 | 0.0056569 | 0.0049038 | 0.0055171 |
| rise_again | 0.00673 | 0.00673 | 0.006725 | 0.006725 | 0.00673 | 0.006725 |
| fall_again | 0.0088534 | 0.0084657 | 0.0088474 | 0.0093197 | 0.0085788 | 0.009182 |
| por_end_ms | 2.1487 | 1.7776 | 2.1327 | 2.6366 | 1.8686 | 2.4872 |
| por_width_ms | 2.1187 | 1.7476 | 2.1077 | 2.6117 | 1.8386 | 2.4621 |
| por_end_dip_ms | 5.1864 | 4.8046 | 5.1828 | 5.6569 | 4.9038 | 5.5171 |
| por_width_dip_ms | 2.181 | 1.7972 | 2.1762 | 2.6522 | 1.9009 | 2.5092 |
| por_end_again_ms | 8.8534 | 8.4657 | 8.8474 | 9.3197 | 8.5788 | 9.182 |
| por_width_again_ms | 2.1234 | 1.7357 | 2.1224 | 2.5947 | 1.8487 | 2.457 |
| por_high_v | 3 | 3 | 3.6 | 3.6 | 3 | 3.6 |

### dda

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| out_dc_v | 1.4414 | 1.4413 | 1.4414 | 1.4414 | 1.4414 | 1.4413 |
| idd_ua | 3.1371 | 3.2056 | 3.0706 | 3.0731 | 3.0716 | 3.2354 |
| gain_1k | 3.9765 | 3.9803 | 3.9883 | 3.986 | 3.9878 | 3.9776 |
| gain_ref | 12.039 | 12.038 | 12.039 | 12.04 | 12.04 | 12.039 |
| bw | 9206.2 | 10173 | 13279 | 11985 | 12894 | 9475.3 |
| crossover | 16961 | 20446 | 25297 | 21197 | 24930 | 17230 |
| phase_cross | -82.635 | -79.041 | -83.447 | -86.172 | -82.395 | -83.595 |
| ripple_100k | 0.0050614 | 0.0043749 | 0.0039339 | 0.0045036 | 0.0040956 | 0.0048606 |
| gain | 3.9765 | 3.9803 | 3.9883 | 3.986 | 3.9878 | 3.9776 |
| dda_bw_hz | 9206.2 | 10173 | 13279 | 11985 | 12894 | 9475.3 |
| crossover_hz | 16961 | 20446 | 25297 | 21197 | 24930 | 17230 |
| pm_deg | 97.365 | 100.96 | 96.553 | 93.828 | 97.606 | 96.405 |
| psr_100k_db | 45.915 | 47.181 | 48.103 | 46.929 | 47.754 | 46.266 |

### comparator

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| time_up | 0.0011558..0.0036391 | 0.001143..0.0031841 | no figure | 0.0011516..0.003612 | 0.0011541..0.0031621 | 0.001156..0.0036304 |
| time_down | 0.004629..0.0071104 | 0.0049923..0.007033 | no figure | 0.0046423..0.0071022 | 0.0050185..0.0070241 | 0.0046191..0.007093 |
| up | 0.00016621..0.012583 | 0.00010597..0.010271 | no figure | 0.00016441..0.012423 | 0.00013939..0.010179 | 0.0001262..0.012537 |
| down | -0.0019957..0.010409 | -0.0016142..0.0085451 | no figure | -0.0019788..0.010281 | -0.0016304..0.0083985 | -0.0019541..0.010464 |
| trip_up_code0_mv | 0.16621 | 0.10597 | no figure | 0.16441 | 0.13939 | 0.1262 |
| trip_down_code0_mv | -1.9957 | -1.6142 | no figure | -1.9788 | -1.6304 | -1.9541 |
| supply_low | -1.5422e-06 | -1.5425e-06 | no figure | -1.5426e-06 | -1.5423e-06 | -1.5434e-06 |
| supply_high | -2.5447e-06 | -2.5453e-06 | no figure | -2.5474e-06 | -2.5448e-06 | -2.5485e-06 |
| idd_ua | 1.5422 | 1.5425 | no figure | 1.5426 | 1.5423 | 1.5434 |
| idd_high_ua | 2.5447 | 2.5453 | no figure | 2.5473 | 2.5448 | 2.5485 |
| trip_up_code8_mv | 6.7863 | 5.5271 | no figure | 6.7005 | 5.4959 | 6.742 |
| trip_down_code8_mv | 4.6223 | 3.8085 | no figure | 4.5636 | 3.7176 | 4.6692 |
| hyst_code8_mv | 2.1639 | 1.7185 | no figure | 2.1369 | 1.7783 | 2.0728 |
| trip_up_code15_mv | 12.582 | 10.271 | no figure | 12.423 | 10.179 | 12.537 |
| trip_down_code15_mv | 10.409 | 8.5451 | no figure | 10.281 | 8.3985 | 10.464 |
| crossing | 1.6313e-05 | 1.4542e-05 | no figure | 1.5882e-05 | 1.5072e-05 | 1.5242e-05 |
| delay_us | 6.3125 | 4.5425 | no figure | 5.8825 | 5.0725 | 5.2425 |
| ripple_edges | 2 | 2 | no figure | 2 | 2 | 2 |

### function

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| electrode_uv | 0.20903 | 0.20903 | 0.20903 | no figure | 0.20903 | 0.20903 |
| dda_peak_mv | 11.4 | 11.204 | 10.67 | no figure | 10.785 | 11.346 |
| dda_rest_mv | -0.039619 | -0.0039535 | -0.04984 | no figure | -0.032169 | -0.03837 |
| dda_op_mv | -0.023329 | -0.017266 | -0.065006 | no figure | -0.055725 | -0.0080276 |
| dda_rest_shift_mv | 0.01629 | 0.013312 | 0.015166 | no figure | 0.023556 | 0.030343 |
| spikes | 5 | 5 | 5 | no figure | 5 | 5 |
| detected | 5 | 5 | 5 | no figure | 5 | 5 |
| false_pulses | 0 | 0 | 0 | no figure | 0 | 0 |

## Failures

Both failures are operating points, not figures out of their limits. They are listed in
`signoff/pending` under `crossings`.

- comparator at ff_high_cold exited 1 with no figures. The operating point failed in four of the
  bench's five transients (the trips at codes 0, 8 and 15 and the delay step). In each, gmin and
  source stepping failed and the pseudo-transient operating point stopped with "Transient op
  failed, timestep too small", with trouble on node xdda.xcore.tail2 or ibias. The nodes of the
  DDA and comparator under test (ibias, vcm, in, ith among them) went to NaN, and the measures
  that followed failed. The slow crossing with ripple did converge (ripple_edges = 2 in its log),
  but signoff printed none of the run's figures. The log is
  `build/crossings/comparator.ff_high_cold/spec/comparator/ff_high_cold/run.log`.
- function at ss_high_cold exited 1 with no figures, and its three rows were not measured.
  Newton's method from the nodesets failed, and so did gmin stepping (with a singular-matrix
  warning at node xdut.xbias.rout4) and source stepping. The pseudo-transient operating point
  finished, but with the electrode 1543 uV off its DC level against the deck's 1 uV, so the deck
  stopped with "function: error: the electrode is off its DC level, so the operating point is not
  settled" before the transient. No waveform was written, and `measure/count_spikes.py` exited 2
  because it could not read `spike_wave.txt`. The logs are
  `build/crossings/function.ss_high_cold/spec/function/ss_high_cold/run.log` and `post.log` in the
  same folder.

The channel's nodesets are fitted against the supply alone, because the three sign-off corners
differ in it (ss at 3.0 V, tt at 3.3 V, ff at 3.6 V). At ss_high_cold they therefore start Newton's
method from the ff state, which is why the function bench's operating point fails there and not at
the other crossings. The comparator's block bench has no nodesets and relies on ngspice's
pseudo-transient fallback, which fails at ff_high_cold here and at code 15 at ss_cold in its own
runs.

Note that every function run, passing or not, warns of 219 nodesets on nodes of xdut.xpre.xcore,
which the extracted preamplifier does not have, so ngspice ignores them.
