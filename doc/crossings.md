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

This record was written by `tools/crossings_doc.py` from `JOBS=4 make crossings` on the working tree of commit 9fcdb2b, 2026-12-25. All 36 runs exited 0.
No run fell back on ngspice's pseudo-transient.

## Rows

Each bench's rows are judged at the crossing: the block benches' own rows and the function
bench's three rows, which are set to tt but which `--corner` applies at the crossing. The
function bench simulates the extracted preamplifier with the schematics of the other blocks,
and the block benches are schematic. The verdicts are given as signoff printed them.

| Row | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| preamp_block_bandwidth | 27502.39, met | 25832.67, met | 32428.44, met | 33291.9, met | 32900.63, met | 26142.57, met |
| preamp_block_gain_max | 39.99046, met | 39.98965, met | 39.98764, met | 39.98822, met | 39.98651, met | 39.99074, met |
| preamp_block_gain_min | 39.88843, met | 39.83126, met | 39.9139, met | 39.91763, met | 39.91554, met | 39.88257, met |
| preamp_block_ota_gain | 106.7411, met | 106.8074, met | 106.8795, met | 106.4871, met | 106.5193, met | 106.7773, met |
| preamp_block_phase_margin | 91.5984, met | 92.1918, met | 92.2045, met | 91.6255, met | 92.0678, met | 91.7295, met |
| lpf_block_cutoff_ratio | 3.11899, met on the schematic | 3.16679, met on the schematic | 3.11399, met on the schematic | 3.05656, met on the schematic | 3.09712, met on the schematic | 3.10326, met on the schematic |
| lpf_block_fast_cutoff | 4094.05, met on the schematic | 4471.97, met on the schematic | 5635.36, met on the schematic | 5129.47, met on the schematic | 5708.55, met on the schematic | 4200.9, met on the schematic |
| lpf_block_slow_cutoff | 1312.62, met on the schematic | 1412.14, met on the schematic | 1809.69, met on the schematic | 1678.18, met on the schematic | 1843.18, met on the schematic | 1353.71, met on the schematic |
| bias_block_comparator_current | 1.00004, met on the schematic | 1.00007, met on the schematic | 1.00029, met on the schematic | 1.00012, met on the schematic | 1.00004, met on the schematic | 1.00043, met on the schematic |
| bias_block_dda_current | 1.00004, met on the schematic | 1.00007, met on the schematic | 1.00029, met on the schematic | 1.00012, met on the schematic | 1.00004, met on the schematic | 1.00043, met on the schematic |
| bias_block_fast_tail | 52.3095, met on the schematic | 52.1486, met on the schematic | 51.9219, met on the schematic | 52.0048, met on the schematic | 51.0603, met on the schematic | 53.3209, met on the schematic |
| bias_block_por_width | 2.13468, met on the schematic | 1.72974, met on the schematic | 2.11681, met on the schematic | 2.58864, met on the schematic | 1.83885, met on the schematic | 2.47393, met on the schematic |
| bias_block_por_width_again | 2.12454, met on the schematic | 1.73552, met on the schematic | 2.12027, met on the schematic | 2.59678, met on the schematic | 1.84878, met on the schematic | 2.45515, met on the schematic |
| bias_block_por_width_dip | 2.18095, met on the schematic | 1.79638, met on the schematic | 2.17788, met on the schematic | 2.6479, met on the schematic | 1.90095, met on the schematic | 2.50915, met on the schematic |
| bias_block_preamp_current | 1.0179, met on the schematic | 1.02124, met on the schematic | 1.0341, met on the schematic | 1.02893, met on the schematic | 1.02027, met on the schematic | 1.0301, met on the schematic |
| bias_block_slow_tail | 16.033, met on the schematic | 15.917, met on the schematic | 15.5505, met on the schematic | 15.6621, met on the schematic | 15.3389, met on the schematic | 16.3497, met on the schematic |
| bias_block_threshold_current | 181.474, met on the schematic | 181.193, met on the schematic | 180.75, met on the schematic | 180.917, met on the schematic | 178.85, met on the schematic | 183.573, met on the schematic |
| bias_block_vcm_out | 1.53308, met on the schematic | 1.24541, met on the schematic | 1.21439, met on the schematic | 1.49791, met on the schematic | 1.22469, met on the schematic | 1.52393, met on the schematic |
| bias_block_vcm_pre | 1.57962, met on the schematic | 1.28827, met on the schematic | 1.26275, met on the schematic | 1.55018, met on the schematic | 1.26742, met on the schematic | 1.57638, met on the schematic |
| dda_block_gain | 3.97654, met on the schematic | 3.98046, met on the schematic | 3.98834, met on the schematic | 3.98598, met on the schematic | 3.98778, met on the schematic | 3.97776, met on the schematic |
| dda_block_phase_margin | 97.3652, met on the schematic | 100.96, met on the schematic | 96.5535, met on the schematic | 93.8284, met on the schematic | 97.6061, met on the schematic | 96.4063, met on the schematic |
| dda_block_supply_rejection | 45.9117, met on the schematic | 47.1777, met on the schematic | 48.1003, met on the schematic | 46.9253, met on the schematic | 47.7507, met on the schematic | 46.263, met on the schematic |
| comparator_block_delay | 6.74251, met on the schematic | 4.87246, met on the schematic | 4.60245, met on the schematic | 6.28249, met on the schematic | 5.37248, met on the schematic | 5.6925, met on the schematic |
| comparator_block_hysteresis | 2.29745, met on the schematic | 1.78725, met on the schematic | 1.81767, met on the schematic | 2.22689, met on the schematic | 1.82869, met on the schematic | 2.18234, met on the schematic |
| comparator_block_ripple | 2, met on the schematic | 2, met on the schematic | 2, met on the schematic | 2, met on the schematic | 2, met on the schematic | 2, met on the schematic |
| comparator_block_trip_code0 | 0.170326, met on the schematic | 0.10822, met on the schematic | 0.110399, met on the schematic | 0.104597, met on the schematic | 0.141862, met on the schematic | 0.105646, met on the schematic |
| comparator_block_trip_code15 | 13.4153, met on the schematic | 10.9529, met on the schematic | 10.8339, met on the schematic | 13.2578, met on the schematic | 10.8545, met on the schematic | 13.3789, met on the schematic |
| comparator_block_trip_code8 | 7.2473, met on the schematic | 5.87787, met on the schematic | 5.83742, met on the schematic | 7.13279, met on the schematic | 5.83276, met on the schematic | 7.17915, met on the schematic |
| function_count | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic | 5, met on the schematic |
| function_false | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic |
| function_rest | 0.02197267, met on the schematic | 0.01097295, met on the schematic | 0.01589357, met on the schematic | 0.006480432, met on the schematic | 0.01634054, met on the schematic | 0.02026999, met on the schematic |

## Figures

The figures are copied as the benches printed them, in the units that their names give. A range
(`644.83..1903.6`) is given where a run printed the same name more than once, and spans the least
and greatest of those values. A run that failed is marked "no figure". The block benches' own
rows are judged at the crossings as at the locked corners.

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
| noise_uvrms | 3.1583 | 3.1355 | 2.5826 | 2.6599 | 2.722 | 3.0416 |
| pseudo_resistor_uvrms | 0.048245 | 0.062784 | 0.043876 | 0.037905 | 0.045588 | 0.052462 |
| f_unity_hz | 30243 | 28307 | 35583 | 36623 | 36038 | 28779 |
| loop_unity_deg | 271.6 | 272.19 | 272.2 | 271.63 | 272.07 | 271.73 |
| pm_deg | 91.598 | 92.192 | 92.204 | 91.626 | 92.068 | 91.73 |
| ota_gain_db | 106.74 | 106.81 | 106.88 | 106.49 | 106.52 | 106.78 |
| f_unity_por_hz | 8.0249e+05 | 9.1159e+05 | 1.1355e+06 | 1e+06 | 1.1122e+06 | 8.2038e+05 |
| loop_unity_por_deg | -110.98 | -111.36 | -108.33 | -107.34 | -111.28 | -107.93 |
| pm_por_deg | 69.018 | 68.64 | 71.669 | 72.661 | 68.722 | 72.067 |

### lpf

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| itail_slow_code0_na | 8.0222 | 7.9688 | 7.7909 | 7.8427 | 7.6748 | 8.1946 |
| itail_fast_code0_na | 26.171 | 26.106 | 26.015 | 26.042 | 25.547 | 26.726 |
| fc_slow | 644.83..1903.6 | 695.04..2046.1 | 893.21..2612.5 | 826.25..2424.5 | 910.23..2659.1 | 665.33..1962.2 |
| fc_fast | 2122.3..5619.4 | 2300.3..6171.8 | 2971.9..7648.5 | 2727..6937.7 | 3012.7..7748.1 | 2186.6..5751.4 |
| fc_slow_code0_hz | 644.83 | 695.04 | 893.21 | 826.25 | 910.23 | 665.33 |
| fc_fast_code0_hz | 2122.3 | 2300.3 | 2971.9 | 2727 | 3012.7 | 2186.6 |
| itail_slow_code8_na | 16.039 | 15.931 | 15.567 | 15.673 | 15.345 | 16.368 |
| itail_fast_code8_na | 52.319 | 52.186 | 51.971 | 52.034 | 51.075 | 53.371 |
| fc_slow_code8_hz | 1312.6 | 1412.1 | 1809.7 | 1678.2 | 1843.2 | 1353.7 |
| fc_fast_code8_hz | 4094.1 | 4472 | 5635.4 | 5129.5 | 5708.6 | 4200.9 |
| ratio_code8 | 3.119 | 3.1668 | 3.114 | 3.0566 | 3.0971 | 3.1033 |
| itail_slow_code15_na | 23.051 | 22.896 | 22.366 | 22.519 | 22.055 | 23.511 |
| itail_fast_code15_na | 75.189 | 74.997 | 74.66 | 74.756 | 73.404 | 76.656 |
| fc_slow_code15_hz | 1903.5 | 2046.1 | 2612.5 | 2424.5 | 2659.1 | 1962.2 |
| fc_fast_code15_hz | 5619.4 | 6171.8 | 7648.5 | 6937.6 | 7748.1 | 5751.4 |

### bias

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| ipre_ua | 1.0179 | 1.0212 | 1.0341 | 1.0289 | 1.0203 | 1.0301 |
| idda_ua | 1 | 1.0001 | 1.0003 | 1.0001 | 1 | 1.0004 |
| icmp_ua | 1 | 1.0001 | 1.0003 | 1.0001 | 1 | 1.0004 |
| ilpfs_na | 16.033 | 15.917 | 15.55 | 15.662 | 15.339 | 16.35 |
| ilpff_na | 52.309 | 52.149 | 51.922 | 52.005 | 51.06 | 53.321 |
| ith_na | 181.47 | 181.19 | 180.75 | 180.92 | 178.85 | 183.57 |
| vcm_pre_v | 1.5796 | 1.2883 | 1.2628 | 1.5502 | 1.2674 | 1.5764 |
| vcm_out_v | 1.5331 | 1.2454 | 1.2144 | 1.4979 | 1.2247 | 1.5239 |
| bias_supply_ua | 5.8582 | 5.8227 | 5.7626 | 5.807 | 5.7957 | 5.8369 |
| por_dc_v | 2.8658e-06 | 4.747e-05 | 2.0683e-05 | 2.5395e-08 | 1.1696e-08 | 8.6628e-05 |
| porramp_dc_v | 3 | 3 | 3.6 | 3.6 | 3 | 3.6 |
| vddlow_dc_v | 0.008571 | 0.0047095 | 0.0025827 | 0.0040673 | 0.011963 | 0.002975 |
| rise_first | 2.9986e-05 | 3.0004e-05 | 2.4986e-05 | 2.4974e-05 | 2.9955e-05 | 2.5037e-05 |
| fall_first | 0.0021647 | 0.0017597 | 0.0021418 | 0.0026136 | 0.0018688 | 0.002499 |
| rise_dip | 0.0030053 | 0.0030075 | 0.0030071 | 0.0030058 | 0.0030029 | 0.0030079 |
| fall_dip | 0.0051863 | 0.0048039 | 0.005185 | 0.0056537 | 0.0049038 | 0.0055171 |
| rise_again | 0.00673 | 0.00673 | 0.006725 | 0.006725 | 0.00673 | 0.006725 |
| fall_again | 0.0088545 | 0.0084655 | 0.0088453 | 0.0093218 | 0.0085788 | 0.0091802 |
| por_end_ms | 2.1647 | 1.7597 | 2.1418 | 2.6136 | 1.8688 | 2.499 |
| por_width_ms | 2.1347 | 1.7297 | 2.1168 | 2.5886 | 1.8389 | 2.4739 |
| por_end_dip_ms | 5.1863 | 4.8038 | 5.185 | 5.6537 | 4.9038 | 5.5171 |
| por_width_dip_ms | 2.181 | 1.7964 | 2.1779 | 2.6479 | 1.9009 | 2.5091 |
| por_end_again_ms | 8.8545 | 8.4655 | 8.8453 | 9.3218 | 8.5788 | 9.1802 |
| por_width_again_ms | 2.1245 | 1.7355 | 2.1203 | 2.5968 | 1.8488 | 2.4552 |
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
| start_shift_end | 3.648e-08 | 1.1565e-07 | 4.4982e-07 | 3.9601e-08 | 5.6883e-08 | 5.4532e-08 |
| start_shift_uv | 0.03648 | 0.11565 | 0.44982 | 0.039601 | 0.056883 | 0.054532 |

### comparator

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| start_shift_end | 5.0258e-09..7.6044e-09 | 1.631e-08..2.0834e-08 | 1.1421e-07..1.2145e-07 | 1.5948e-09..4.6283e-09 | 8.5362e-09..1.3928e-08 | 4.7205e-09..9.5682e-09 |
| start_shift_uv | 0.0050258..0.0076044 | 0.01631..0.020834 | 0.11421..0.12145 | 0.0015948..0.0046283 | 0.0085362..0.013928 | 0.0047205..0.0095682 |
| time_up | 0.0011563..0.0038068 | 0.0011429..0.0033129 | 0.0011397..0.0032858 | 0.0011508..0.0037736 | 0.0011459..0.003292 | 0.0011445..0.0037995 |
| time_down | 0.0044831..0.0071333 | 0.0048822..0.0070522 | 0.004898..0.0070473 | 0.004505..0.0071238 | 0.004905..0.0070537 | 0.0044719..0.0071269 |
| up | 0.00017033..0.013415 | 0.00010822..0.010953 | 0.0001104..0.010834 | 0.0001046..0.013258 | 0.00014186..0.010855 | 0.00010565..0.013379 |
| down | -0.0021115..0.011137 | -0.0017083..0.0091401 | -0.0017057..0.0090404 | -0.0020878..0.011005 | -0.0017404..0.0090042 | -0.0020769..0.011197 |
| trip_up_code0_mv | 0.17033 | 0.10822 | 0.1104 | 0.1046 | 0.14186 | 0.10565 |
| trip_down_code0_mv | -2.1115 | -1.7083 | -1.7057 | -2.0878 | -1.7404 | -2.0769 |
| supply_low | -1.5422e-06 | -1.5425e-06 | -1.5428e-06 | -1.5426e-06 | -1.542e-06 | -1.5431e-06 |
| supply_high | -2.5447e-06 | -2.5453e-06 | -2.5479e-06 | -2.5474e-06 | -2.5444e-06 | -2.5481e-06 |
| idd_ua | 1.5422 | 1.5425 | 1.5429 | 1.5426 | 1.542 | 1.5431 |
| idd_high_ua | 2.5447 | 2.5453 | 2.5479 | 2.5473 | 2.5444 | 2.548 |
| trip_up_code8_mv | 7.2473 | 5.8779 | 5.8374 | 7.1328 | 5.8328 | 7.1791 |
| trip_down_code8_mv | 4.9498 | 4.0906 | 4.0198 | 4.9059 | 4.0041 | 4.9968 |
| hyst_code8_mv | 2.2974 | 1.7873 | 1.8177 | 2.2269 | 1.8287 | 2.1823 |
| trip_up_code15_mv | 13.415 | 10.953 | 10.834 | 13.258 | 10.854 | 13.379 |
| trip_down_code15_mv | 11.137 | 9.1401 | 9.0404 | 11.005 | 9.0042 | 11.197 |
| crossing | 1.6743e-05 | 1.4872e-05 | 1.4602e-05 | 1.6282e-05 | 1.5372e-05 | 1.5692e-05 |
| delay_us | 6.7425 | 4.8725 | 4.6025 | 6.2825 | 5.3725 | 5.6925 |
| settled_runs | 5 | 5 | 5 | 5 | 5 | 5 |
| ripple_edges | 2 | 2 | 2 | 2 | 2 | 2 |

### function

| Figure | ss_hot | ff_low_hot | ff_high_cold | ss_high_cold | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|---|
| electrode_uv | 0.20903 | 0.20903 | 0.20903 | 0.20903 | 0.20903 | 0.20903 |
| dda_peak_mv | 11.422 | 11.124 | 10.73 | 11.158 | 10.842 | 11.277 |
| dda_rest_mv | -0.045417 | -0.0061492 | -0.049145 | -0.061583 | -0.039429 | -0.029287 |
| dda_op_mv | -0.023444 | -0.017122 | -0.065039 | -0.068064 | -0.055769 | -0.0090174 |
| dda_rest_shift_mv | 0.021973 | 0.010973 | 0.015894 | 0.0064804 | 0.016341 | 0.02027 |
| spikes | 5 | 5 | 5 | 5 | 5 | 5 |
| detected | 5 | 5 | 5 | 5 | 5 | 5 |
| false_pulses | 0 | 0 | 0 | 0 | 0 | 0 |
