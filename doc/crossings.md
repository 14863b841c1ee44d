# Corner crossings

The sign-off corners of the spike channel are tt, ss_cold and ff_hot, which keep process,
supply, temperature and passives together. The crossings separate them again. Each block's own
bench and the function bench run at six corners that no CI run covers, to show whether a block
depends on a combination that the sign-off corners never reach.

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
Draw it and then start the run, and write this record from the run's logs:

```
make layout
JOBS=4 make crossings
python3 tools/crossings_doc.py --run-name "JOBS=4 make crossings on commit ..."
```

Every bench runs once at every crossing through `signoff sim benches/crossings.toml BENCH
--corner CROSSING`. Each run leaves its log in `build/crossings/BENCH.CROSSING.log` and its
simulation folders under `build/crossings/BENCH.CROSSING/`. None of these runs is a sign-off.
Every bench that starts from an operating point finds it by Newton's method: the function bench
from the channel's nodesets, which follow the supply, the process and the passives, and the dda
and comparator block benches from their own nodesets with ngspice's fallback switched off, so a
failed operating point ends the run without figures.

This record was written by `tools/crossings_doc.py` from `JOBS=4 make crossings` on the working tree of commit 330b5d5, with the dda and comparator runs made again by `signoff sim benches/crossings.toml` after their nodesets were generated (working tree of the commit that adds those nodesets). All 36 runs exited 0.
No run fell back on ngspice's pseudo-transient.

## Function rows

The function bench alone is judged. Its three rows are set to tt, but `--corner` applies them at
the crossing. The function bench simulates the extracted preamplifier with the schematics of the
other blocks, and the block benches are schematic. The verdicts are given as signoff printed them.

| Row | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| function_count | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic |
| function_false | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic |
| function_rest | 0.01896784, met on the schematic | 0.002678068, met on the schematic | 0.01081048, met on the schematic | 0.008867101, met on the schematic | 0.01561496, met on the schematic | 0.01305652, met on the schematic |

## Figures

The figures are copied as the benches printed them, in the units that their names give. A range
(`644.83..1903.6`) is given where a run printed the same name more than once, and spans the least
and greatest of those values. A run that failed is marked "no figure". No row reads the block
benches, so their figures carry no verdict.

### preamp

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| idd_ua | 12.059 | 12.104 | 12.468 | 12.4 | 12.391 | 12.112 |
| out_dc_v | 1.3976 | 1.3883 | 1.3998 | 1.3999 | 1.3999 | 1.3882 |
| gain_min_db | 39.888 | 39.831 | 39.914 | 39.918 | 39.916 | 39.883 |
| gain_max_db | 39.99 | 39.99 | 39.988 | 39.988 | 39.987 | 39.991 |
| gain_1k_db | 39.99 | 39.987 | 39.988 | 39.988 | 39.987 | 39.99 |
| f_low_hz | 36.01 | 64.93 | 29.961 | 26.519 | 32.266 | 53.568 |
| f_high_hz | 27502 | 25833 | 32428 | 33292 | 32901 | 26143 |
| psrr_db | 96.389 | 94.982 | 94.748 | 96.777 | 93.736 | 96.005 |
| noise_uvrms | 3.1583 | 3.1354 | 2.5825 | 2.6599 | 2.722 | 3.0416 |
| pseudo_resistor_uvrms | 0.048236 | 0.062756 | 0.043872 | 0.037906 | 0.045584 | 0.052464 |
| f_unity_hz | 30243 | 28307 | 35583 | 36623 | 36038 | 28779 |
| loop_unity_deg | 271.6 | 272.19 | 272.2 | 271.63 | 272.07 | 271.73 |
| pm_deg | 451.6 | 452.19 | 452.2 | 451.62 | 452.07 | 451.73 |
| ota_gain_db | 106.74 | 106.81 | 106.88 | 106.49 | 106.52 | 106.78 |
| f_unity_por_hz | 8.0249e+05 | 9.1159e+05 | 1.1355e+06 | 1e+06 | 1.1122e+06 | 8.2038e+05 |
| loop_unity_por_deg | -110.98 | -111.36 | -108.33 | -107.34 | -111.28 | -107.93 |
| pm_por_deg | 69.018 | 68.64 | 71.669 | 72.661 | 68.722 | 72.067 |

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
| idd_ua | 3.1349 | 3.1348 | 3.0706 | 3.0731 | 3.0716 | 3.1364 |
| gain_1k | 3.9765 | 3.9805 | 3.9883 | 3.986 | 3.9878 | 3.9778 |
| gain_ref | 12.039 | 12.039 | 12.039 | 12.04 | 12.04 | 12.039 |
| bw | 9206.1 | 10173 | 13278 | 11985 | 12894 | 9475.1 |
| crossover | 16961 | 20446 | 25297 | 21197 | 24930 | 17231 |
| phase_cross | -82.635 | -79.04 | -83.447 | -86.172 | -82.394 | -83.594 |
| ripple_100k | 0.0050631 | 0.0043764 | 0.0039354 | 0.0045054 | 0.004097 | 0.0048624 |
| gain | 3.9765 | 3.9805 | 3.9883 | 3.986 | 3.9878 | 3.9778 |
| dda_bw_hz | 9206.1 | 10173 | 13278 | 11985 | 12894 | 9475.1 |
| crossover_hz | 16961 | 20446 | 25297 | 21197 | 24930 | 17231 |
| pm_deg | 97.365 | 100.96 | 96.553 | 93.828 | 97.606 | 96.406 |
| psr_100k_db | 45.912 | 47.178 | 48.1 | 46.925 | 47.751 | 46.263 |
| start_shift_end | 3.7566e-08 | 1.2075e-07 | 4.4612e-07 | 4.1399e-08 | 4.7426e-08 | 5.8628e-08 |
| start_shift_uv | 0.037566 | 0.12075 | 0.44612 | 0.041399 | 0.047426 | 0.058628 |

### comparator

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| start_shift_end | 3.76e-09..4.745e-09 | 4.8466e-09..3.2004e-08 | 1.0724e-07..1.1444e-07 | 9.7297e-10..6.0525e-09 | 6.8606e-10..1.9622e-08 | 1.6341e-09..5.3697e-09 |
| start_shift_uv | 0.00376..0.004745 | 0.0048466..0.032004 | 0.10724..0.11444 | 0.00097297..0.0060525 | 0.00068606..0.019622 | 0.0016341..0.0053697 |
| time_up | 0.0011558..0.0038091 | 0.001143..0.0033141 | 0.0011405..0.0032866 | 0.001152..0.0037735 | 0.0011466..0.0032921 | 0.001147..0.0038017 |
| time_down | 0.0044823..0.0071347 | 0.0048809..0.0070524 | 0.004902..0.0070471 | 0.0045055..0.007126 | 0.0049079..0.0070525 | 0.0044729..0.007126 |
| up | 0.00016388..0.013428 | 8.9596e-05..0.01096 | 0.00010925..0.01081 | 0.00013852..0.013261 | 0.00011299..0.010864 | 0.00010862..0.013384 |
| down | -0.0021151..0.011145 | -0.0017069..0.0091505 | -0.001702..0.0090223 | -0.0020932..0.011009 | -0.0017297..0.0089928 | -0.0020699..0.011194 |
| trip_up_code0_mv | 0.16388 | 0.089596 | 0.10925 | 0.13852 | 0.11299 | 0.10862 |
| trip_down_code0_mv | -2.1151 | -1.7069 | -1.702 | -2.0932 | -1.7297 | -2.0699 |
| supply_low | -1.5422e-06 | -1.5425e-06 | -1.5428e-06 | -1.5426e-06 | -1.542e-06 | -1.5431e-06 |
| supply_high | -2.5447e-06 | -2.5453e-06 | -2.5479e-06 | -2.5474e-06 | -2.5444e-06 | -2.5481e-06 |
| idd_ua | 1.5422 | 1.5425 | 1.5429 | 1.5426 | 1.542 | 1.5431 |
| idd_high_ua | 2.5447 | 2.5453 | 2.5479 | 2.5473 | 2.5444 | 2.548 |
| trip_up_code8_mv | 7.2068 | 5.8686 | 5.8294 | 7.1475 | 5.8542 | 7.1766 |
| trip_down_code8_mv | 4.9583 | 4.0804 | 4.0214 | 4.8959 | 3.9858 | 5.0069 |
| hyst_code8_mv | 2.2485 | 1.7882 | 1.808 | 2.2515 | 1.8683 | 2.1697 |
| trip_up_code15_mv | 13.428 | 10.96 | 10.81 | 13.261 | 10.864 | 13.384 |
| trip_down_code15_mv | 11.145 | 9.1505 | 9.0223 | 11.008 | 8.9928 | 11.194 |
| crossing | 1.6743e-05 | 1.4872e-05 | 1.4602e-05 | 1.6282e-05 | 1.5372e-05 | 1.5692e-05 |
| delay_us | 6.7425 | 4.8723 | 4.6025 | 6.2825 | 5.3725 | 5.6925 |
| settled_runs | 5 | 5 | 5 | 5 | 5 | 5 |
| ripple_edges | 2 | 2 | 2 | 2 | 2 | 2 |

### function

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| electrode_uv | 0.20903 | 0.20903 | 0.20903 | 0.20903 | 0.20903 | 0.20903 |
| dda_peak_mv | 11.441 | 11.143 | 10.742 | 11.174 | 10.856 | 11.297 |
| dda_rest_mv | -0.042233 | -0.014529 | -0.054368 | -0.059196 | -0.040155 | -0.022273 |
| dda_op_mv | -0.023265 | -0.017207 | -0.065179 | -0.068063 | -0.05577 | -0.0092161 |
| dda_rest_shift_mv | 0.018968 | 0.0026781 | 0.01081 | 0.0088671 | 0.015615 | 0.013057 |
| spikes | 5 | 5 | 5 | 5 | 5 | 5 |
| detected | 5 | 5 | 5 | 5 | 5 | 5 |
| false_pulses | 0 | 0 | 0 | 0 | 0 | 0 |
