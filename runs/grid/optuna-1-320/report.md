# Optuna TPE search optuna-1-320

The run was made by `python -m trodequad size --optuna --trials 320 --batch 16 --seed 1`.

| item | value |
|---|---|
| counts | trials 320 |
| seed | 1 |
| corners | tt, ss_hot, ff_cold |
| workers | 8 |
| candidates a round | 16 |
| trials | 320 |
| evaluated | 320 (0 repeats read from earlier trials) |
| converged, at bound, failed | 205, 47, 68 |
| feasible | 20 |
| run on the loop bench | 20 |
| wall time | 13.3 min |
| candidates a second | 0.402 |

## Chosen point

Trial 282 is the feasible point of least noise: 172.4 nV/sqrt(Hz), f1deg 4.841 MHz and 92.7 uA at 40 uS, each at its worst corner. The start point (trial 0) misses idd by 9.03 uA against its max of 100 uA.

| variable | unit | low | high | start | chosen |
|---|---|---|---|---|---|
| n |  | 2 | 4 | 3 | 3.05 |
| l1_um | um | 0.5 | 5 | 3 | 3.13 |
| w1_over_l1 |  | 0.3 | 3 | 0.82 | 0.82 |
| l2_ratio |  | 0.8 | 1.25 | 1 | 1 |
| vcm_v | V | 0.5 | 0.7 | 0.6 | 0.5 |
| cascode_finger_um | um | 0.3 | 10 | 1 | 1.22 |
| cascode_l_um | um | 0.13 | 2 | 0.5 | 0.5 |
| load_finger_um | um | 1 | 10 | 5 | 5.2 |
| load_l_um | um | 0.5 | 10 | 4 | 4.09 |
| load_cascode_finger_um | um | 1 | 10 | 10 | 9.39 |
| load_cascode_l_um | um | 0.13 | 4 | 1 | 1.02 |
| cmfb_pair_finger_um | um | 0.5 | 10 | 8 | 7.93 |
| cmfb_pair_l_um | um | 0.5 | 5 | 2 | 1.95 |
| cmfb_mirror_finger_um | um | 0.5 | 10 | 2 | 1.59 |
| cmfb_mirror_l_um | um | 0.5 | 10 | 4 | 3.63 |
| booster_pair_finger_um | um | 1 | 10 | 10 | 9.93 |
| booster_pair_l_um | um | 0.13 | 1 | 0.3 | 0.35 |
| booster_tail_finger_um | um | 0.3 | 1 | 0.5 | 0.5 |
| booster_sink_finger_um | um | 0.6 | 2.4 | 1.2 | 1.13 |
| booster_compensation_um | um | 5 | 30 | 8 | 7.62 |

The figures of every row at each corner, of the start point and the chosen one:

| row | figure | limit | tt start | ss_hot start | ff_cold start | tt chosen | ss_hot chosen | ff_cold chosen |
|---|---|---|---|---|---|---|---|---|
| gm_target | gm_20.gm_us | target 20 uS | 20 | 20 | 20 | 20 | 20 | 20 |
| gm_tune_low | point_10.gm_us | target 10 uS | 10 | 10 | 10 | 10 | 10 | 10 |
| gm_tune_high | point_40.gm_us | target 40 uS | 40 | 40 | 40 | 40 | 39.98 | 39.98 |
| f1deg | gm_20.f1deg_mhz | min 2 MHz | 4.076 | 4.521 | 3.776 | 5.389 | 6.318 | 4.841 |
| noise | noise_20.vn_1mhz_nv | max 250 nV/rtHz | 190.4 | 157.4 | 234.5 | 142.7 | 120.9 | 172.4 |
| idd | supply_40.idd_ua | max 100 uA | 103.8 | 98.52 | 109 | 88.38 | 83.66 | 92.66 |
| drain_error | gm_20.drain_error_mv | max 2 mV | 0.05013 | 0.1964 | 0.2036 | 0.1725 | 0.004483 | 0.2663 |
| drain_error_low | point_10.drain_error_mv | max 2 mV | 0.254 | 0.1016 | 0.321 | 0.3551 | 0.3108 | 0.3593 |
| drain_error_high | point_40.drain_error_mv | max 2 mV | 0.2056 | 0.5523 | 0.0517 | 0.04846 | 0.3632 | 0.1345 |
| following_low | point_10.follow_percent | max 1 % | 0.7355 | 0.823 | 0.6696 | 0.6622 | 0.9061 | 0.5508 |
| following_high | point_40.follow_percent | max 1 % | 0.2529 | 0.2497 | 0.2834 | 0.216 | 0.1872 | 0.2384 |
| grid_gm_low | point_10.grid_gm_us | max 9.8 uS | 8.836 | 8.991 | 9.424 | 8.916 | 8.854 | 9.79 |
| grid_gm_high | point_40.grid_gm_us | min 40.8 uS | 43.68 | 42.92 | 41.19 | 41.66 | 40.88 | 41.51 |
| dc_gain | integrator_10.dc_gain | min 100 | 743.1 | 748.2 | 665.5 | 1201 | 1189 | 1097 |
| cmfb_peaking | integrator_10.cmfb_peaking_db | max 2.3 dB | 0 | 0 | 0.08854 | 0.07316 | 0 | 0.4363 |
| booster_peaking | integrator_10.booster_peaking_db | max 2.3 dB | 0.7451 | 0.6581 | 0.8291 | 0.9064 | 0.8223 | 0.9681 |
| cm_error | integrator_10.cm_error_mv | max 20 mV | 7.011 | 9.079 | 5.972 | 10.99 | 13.04 | 8.93 |
| gm_loop | loop_20.gm_us | target 20 uS | - | - | - | 20 | 20 | 20 |
| out_of_latch | loop_20.out_of_latch | min 1 | - | - | - | 1 | 1 | 1 |
| quad_f1deg | quad.f1deg_mhz | min 20 MHz | 41.52 | 42.47 | 40.52 | 30.15 | 29.8 | 30.24 |

## Front

The 7 feasible trials that no other feasible trial betters in noise, f1deg and supply current, each at its worst corner:

| trial | noise nV/sqrt(Hz) | f1deg MHz | idd uA | n | l1_um | w1_over_l1 | l2_ratio | vcm_v | cascode_finger_um | cascode_l_um | load_finger_um | load_l_um | load_cascode_finger_um | load_cascode_l_um | cmfb_pair_finger_um | cmfb_pair_l_um | cmfb_mirror_finger_um | cmfb_mirror_l_um | booster_pair_finger_um | booster_pair_l_um | booster_tail_finger_um | booster_sink_finger_um | booster_compensation_um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 282 | 172.4 | 4.841 | 92.7 | 3.05 | 3.13 | 0.82 | 1 | 0.5 | 1.22 | 0.5 | 5.2 | 4.09 | 9.39 | 1.02 | 7.93 | 1.95 | 1.59 | 3.63 | 9.93 | 0.35 | 0.5 | 1.13 | 7.62 |
| 235 | 176.0 | 4.922 | 93.2 | 3.02 | 3.19 | 0.82 | 0.99 | 0.5 | 0.77 | 0.42 | 5.2 | 3.95 | 9.94 | 0.96 | 8.16 | 2.09 | 2.02 | 4.23 | 9.72 | 0.28 | 0.49 | 1.14 | 6.86 |
| 309 | 184.2 | 5.147 | 92.7 | 2.97 | 3.16 | 0.85 | 1 | 0.5 | 1.12 | 0.36 | 5.21 | 3.75 | 9.69 | 0.75 | 8.19 | 2.14 | 1.79 | 4.55 | 9.96 | 0.26 | 0.46 | 1.11 | 7.26 |
| 314 | 194.8 | 7.862 | 95.8 | 3.14 | 3.02 | 0.73 | 0.98 | 0.57 | 1.18 | 0.2 | 5.88 | 5.3 | 9.88 | 1.65 | 8.78 | 2.14 | 1.65 | 1.48 | 8.38 | 0.29 | 0.5 | 1 | 5.48 |
| 169 | 210.9 | 2.949 | 90.7 | 3.14 | 2.69 | 0.88 | 0.96 | 0.52 | 0.52 | 0.26 | 5.23 | 4.75 | 8.55 | 1.24 | 7.41 | 2.47 | 2.03 | 2.2 | 9.5 | 0.24 | 0.36 | 1.02 | 7.94 |
| 209 | 215.9 | 3.020 | 88.6 | 3.13 | 2.68 | 0.94 | 0.92 | 0.51 | 1.3 | 0.13 | 5.5 | 4.09 | 8.65 | 1 | 7 | 2.29 | 2.27 | 2.62 | 9.5 | 0.24 | 0.37 | 0.96 | 7.97 |
| 236 | 246.6 | 3.037 | 91.7 | 3.16 | 2.63 | 1.01 | 0.96 | 0.53 | 0.83 | 0.14 | 5.53 | 4.24 | 9.64 | 1.15 | 7.61 | 2.09 | 1.97 | 2.34 | 9.33 | 0.28 | 0.36 | 0.98 | 7.4 |

Every trial is in trials.csv beside this report.
