# Optuna TPE search optuna-1-320

The run was made by `python -m trodequad size --optuna --trials 320 --batch 16 --seed 1`.

| item | value |
|---|---|
| counts | trials 320 |
| seed | 1 |
| corners | tt, ss_hot, ff_cold |
| workers | 4 |
| candidates a round | 16 |
| trials | 320 |
| evaluated | 320 (0 repeats read from earlier trials) |
| converged, at bound, failed | 198, 68, 54 |
| feasible | 91 |
| run on the loop bench | 91 |
| wall time | 30.5 min |
| candidates a second | 0.175 |

## Chosen point

Trial 199 is the feasible point of least noise: 171.3 nV/sqrt(Hz), f1deg 4.494 MHz and 97.1 uA at 40 uS, each at its worst corner. The start point (trial 0) misses idd by 9.03 uA against its max of 100 uA.

| variable | unit | low | high | start | chosen |
|---|---|---|---|---|---|
| n |  | 2 | 4 | 3 | 3.06 |
| l1_um | um | 0.5 | 5 | 3 | 2.8 |
| w1_over_l1 |  | 0.3 | 3 | 0.82 | 0.83 |
| l2_ratio |  | 0.8 | 1.25 | 1 | 0.95 |
| vcm_v | V | 0.5 | 0.7 | 0.6 | 0.5 |
| cascode_finger_um | um | 0.3 | 10 | 1 | 2.02 |
| cascode_l_um | um | 0.13 | 2 | 0.5 | 0.64 |
| load_finger_um | um | 1 | 10 | 5 | 3.66 |
| load_l_um | um | 0.5 | 10 | 4 | 3.92 |
| load_cascode_finger_um | um | 1 | 10 | 10 | 9.97 |
| load_cascode_l_um | um | 0.13 | 4 | 1 | 1.13 |
| cmfb_pair_finger_um | um | 0.5 | 10 | 8 | 7.99 |
| cmfb_pair_l_um | um | 0.5 | 5 | 2 | 1.97 |
| cmfb_mirror_finger_um | um | 0.5 | 10 | 2 | 2.84 |
| cmfb_mirror_l_um | um | 0.5 | 10 | 4 | 3.8 |
| booster_pair_finger_um | um | 1 | 10 | 10 | 9.62 |
| booster_pair_l_um | um | 0.13 | 1 | 0.3 | 0.25 |
| booster_tail_finger_um | um | 0.3 | 1 | 0.5 | 0.55 |
| booster_sink_finger_um | um | 0.6 | 2.4 | 1.2 | 1.27 |
| booster_compensation_um | um | 5 | 30 | 8 | 6.93 |

The figures of every row at each corner, of the start point and the chosen one:

| row | figure | limit | tt start | ss_hot start | ff_cold start | tt chosen | ss_hot chosen | ff_cold chosen |
|---|---|---|---|---|---|---|---|---|
| gm_target | gm_20.gm_us | target 20 uS | 20 | 20 | 20 | 20 | 20 | 20 |
| gm_tune_low | point_10.gm_us | target 10 uS | 10 | 10 | 10 | 10 | 9.999 | 10 |
| gm_tune_high | point_40.gm_us | target 40 uS | 40 | 40 | 40 | 40 | 39.97 | 39.98 |
| f1deg | gm_20.f1deg_mhz | min 2 MHz | 4.076 | 4.521 | 3.776 | 4.886 | 5.468 | 4.494 |
| noise | noise_20.vn_1mhz_nv | max 250 nV/rtHz | 190.4 | 157.4 | 234.5 | 139.7 | 116.9 | 171.3 |
| idd | supply_40.idd_ua | max 100 uA | 103.8 | 98.52 | 109 | 92.92 | 88.28 | 97.08 |
| drain_error | gm_20.drain_error_mv | max 2 mV | 0.05013 | 0.1964 | 0.2036 | 0.2003 | 0.01352 | 0.3199 |
| drain_error_low | point_10.drain_error_mv | max 2 mV | 0.2265 | 0.06288 | 0.313 | 0.3831 | 0.2888 | 0.4245 |
| drain_error_high | point_40.drain_error_mv | max 2 mV | 0.1728 | 0.511 | 0.05869 | 0.04279 | 0.422 | 0.1743 |
| following_low | point_10.follow_percent | max 1 % | 0.6778 | 0.7407 | 0.6474 | 0.7077 | 0.8968 | 0.6273 |
| following_high | point_40.follow_percent | max 1 % | 0.2678 | 0.2523 | 0.2886 | 0.2667 | 0.2282 | 0.2902 |
| dc_gain | integrator_10.dc_gain | min 100 | 743.1 | 748.2 | 665.5 | 1059 | 1014 | 984.1 |
| cmfb_peaking | integrator_10.cmfb_peaking_db | max 2.3 dB | 0 | 0 | 0.08854 | 0 | 0 | 0.1239 |
| booster_peaking | integrator_10.booster_peaking_db | max 2.3 dB | 0.7451 | 0.6581 | 0.8291 | 0.8399 | 0.7654 | 0.895 |
| cm_error | integrator_10.cm_error_mv | max 20 mV | 7.011 | 9.079 | 5.972 | 6.405 | 6.948 | 5.81 |
| gm_loop | loop_20.gm_us | target 20 uS | - | - | - | 20 | 20 | 20 |
| out_of_latch | loop_20.out_of_latch | min 1 | - | - | - | 1 | 1 | 1 |
| quad_f1deg | quad.f1deg_mhz | min 20 MHz | 41.29 | 42.31 | 40.56 | 62.54 | 76.06 | 52.61 |

## Front

The 13 feasible trials that no other feasible trial betters in noise, f1deg and supply current, each at its worst corner:

| trial | noise nV/sqrt(Hz) | f1deg MHz | idd uA | n | l1_um | w1_over_l1 | l2_ratio | vcm_v | cascode_finger_um | cascode_l_um | load_finger_um | load_l_um | load_cascode_finger_um | load_cascode_l_um | cmfb_pair_finger_um | cmfb_pair_l_um | cmfb_mirror_finger_um | cmfb_mirror_l_um | booster_pair_finger_um | booster_pair_l_um | booster_tail_finger_um | booster_sink_finger_um | booster_compensation_um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 199 | 171.3 | 4.494 | 97.1 | 3.06 | 2.8 | 0.83 | 0.95 | 0.5 | 2.02 | 0.64 | 3.66 | 3.92 | 9.97 | 1.13 | 7.99 | 1.97 | 2.84 | 3.8 | 9.62 | 0.25 | 0.55 | 1.27 | 6.93 |
| 262 | 171.3 | 4.277 | 95.3 | 3.13 | 2.89 | 0.79 | 0.98 | 0.51 | 1.69 | 0.58 | 5.23 | 3.39 | 9.67 | 1.12 | 8.94 | 1.77 | 2.7 | 4.53 | 9.54 | 0.35 | 0.54 | 1.18 | 8 |
| 282 | 172.5 | 4.841 | 92.7 | 3.05 | 3.13 | 0.82 | 1 | 0.5 | 1.22 | 0.5 | 5.24 | 4.09 | 9.39 | 1.02 | 7.93 | 1.95 | 1.59 | 3.63 | 9.93 | 0.35 | 0.5 | 1.13 | 7.62 |
| 281 | 173.2 | 4.927 | 90.5 | 3.13 | 3.1 | 0.81 | 0.98 | 0.5 | 1.28 | 0.41 | 5.85 | 4.44 | 9.88 | 0.86 | 8.49 | 1.86 | 2.18 | 3.38 | 9.82 | 0.32 | 0.47 | 1.08 | 7.24 |
| 264 | 173.3 | 5.223 | 90.0 | 2.96 | 2.9 | 0.82 | 0.98 | 0.5 | 1.07 | 0.32 | 5.15 | 3.79 | 9.7 | 0.82 | 8.12 | 2.09 | 2.47 | 4.41 | 9.83 | 0.29 | 0.5 | 1.04 | 7.17 |
| 237 | 182.7 | 5.825 | 96.5 | 3.04 | 2.68 | 0.83 | 0.94 | 0.51 | 2.51 | 0.35 | 5.18 | 4.58 | 8.62 | 1.58 | 6.29 | 1.72 | 1.09 | 1.72 | 9.31 | 0.3 | 0.47 | 1.21 | 6.39 |
| 288 | 183.1 | 5.643 | 94.2 | 3.09 | 2.99 | 0.89 | 1 | 0.5 | 1.3 | 0.52 | 5.43 | 4.03 | 9.79 | 0.8 | 7.94 | 2.2 | 2.07 | 3.14 | 9.92 | 0.34 | 0.52 | 1.17 | 6.31 |
| 251 | 183.9 | 2.599 | 86.6 | 3.13 | 3 | 0.81 | 0.96 | 0.5 | 1.43 | 0.73 | 5.96 | 3.94 | 9.64 | 1.29 | 7.32 | 2.1 | 1.98 | 3.21 | 9.2 | 0.33 | 0.36 | 0.97 | 8.88 |
| 247 | 191.9 | 6.326 | 95.0 | 3.01 | 3.19 | 0.9 | 1.01 | 0.5 | 0.56 | 0.48 | 5.35 | 4.05 | 9.68 | 1.04 | 8.6 | 2.19 | 2 | 4.17 | 9.81 | 0.32 | 0.47 | 1.18 | 5.23 |
| 228 | 202.2 | 2.817 | 87.4 | 3.09 | 2.64 | 0.94 | 0.93 | 0.5 | 0.4 | 0.29 | 5.14 | 4.19 | 8.44 | 0.97 | 6.64 | 2.53 | 1.37 | 2.52 | 8.93 | 0.32 | 0.39 | 0.97 | 7.35 |
| 193 | 203.3 | 2.970 | 85.4 | 3.13 | 2.66 | 0.9 | 0.96 | 0.51 | 0.58 | 0.3 | 5.26 | 4.36 | 8.24 | 1.04 | 6.68 | 2.46 | 1.33 | 2.46 | 9.55 | 0.32 | 0.36 | 0.89 | 7.73 |
| 222 | 206.7 | 3.779 | 86.2 | 3.15 | 2.73 | 0.94 | 0.95 | 0.5 | 0.43 | 0.24 | 5.51 | 4.85 | 8.44 | 0.91 | 7.29 | 2.37 | 2.15 | 2.52 | 9.2 | 0.26 | 0.36 | 0.95 | 6.19 |
| 201 | 208.5 | 2.860 | 84.4 | 3.15 | 2.93 | 0.89 | 0.94 | 0.51 | 0.33 | 0.21 | 5.31 | 4.35 | 8.55 | 0.97 | 6.98 | 2.24 | 2.56 | 2.19 | 9.32 | 0.24 | 0.34 | 0.86 | 6.92 |

Every trial is in trials.csv beside this report.
