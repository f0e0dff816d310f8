# NSGA-II search nsga2-1-24x12

The run was made by `python -m trodequad size --nsga2 --population 24 --generations 12 --seed 1`.

| item | value |
|---|---|
| counts | population 24, generations 12 |
| seed | 1 |
| corners | tt, ss_hot, ff_cold |
| workers | 4 |
| candidates a round | 24 |
| trials | 288 |
| evaluated | 288 (0 repeats read from earlier trials) |
| converged, at bound, failed | 246, 11, 31 |
| feasible | 109 |
| run on the loop bench | 109 |
| wall time | 30.8 min |
| candidates a second | 0.156 |

## Chosen point

Trial 283 is the feasible point of least noise: 192.8 nV/sqrt(Hz), f1deg 4.139 MHz and 98.7 uA at 40 uS, each at its worst corner. The start point (trial 0) misses idd by 9.03 uA against its max of 100 uA.

| variable | unit | low | high | start | chosen |
|---|---|---|---|---|---|
| n |  | 2 | 4 | 3 | 3 |
| l1_um | um | 0.5 | 5 | 3 | 2.66 |
| w1_over_l1 |  | 0.3 | 3 | 0.82 | 0.76 |
| l2_ratio |  | 0.8 | 1.25 | 1 | 1 |
| vcm_v | V | 0.5 | 0.7 | 0.6 | 0.56 |
| cascode_finger_um | um | 0.3 | 10 | 1 | 0.91 |
| cascode_l_um | um | 0.13 | 2 | 0.5 | 0.53 |
| load_finger_um | um | 1 | 10 | 5 | 4.27 |
| load_l_um | um | 0.5 | 10 | 4 | 3.96 |
| load_cascode_finger_um | um | 1 | 10 | 10 | 10 |
| load_cascode_l_um | um | 0.13 | 4 | 1 | 0.91 |
| cmfb_pair_finger_um | um | 0.5 | 10 | 8 | 8.98 |
| cmfb_pair_l_um | um | 0.5 | 5 | 2 | 2 |
| cmfb_mirror_finger_um | um | 0.5 | 10 | 2 | 2 |
| cmfb_mirror_l_um | um | 0.5 | 10 | 4 | 3.12 |
| booster_pair_finger_um | um | 1 | 10 | 10 | 10 |
| booster_pair_l_um | um | 0.13 | 1 | 0.3 | 0.3 |
| booster_tail_finger_um | um | 0.3 | 1 | 0.5 | 0.5 |
| booster_sink_finger_um | um | 0.6 | 2.4 | 1.2 | 1.1 |
| booster_compensation_um | um | 5 | 30 | 8 | 8 |

The figures of every row at each corner, of the start point and the chosen one:

| row | figure | limit | tt start | ss_hot start | ff_cold start | tt chosen | ss_hot chosen | ff_cold chosen |
|---|---|---|---|---|---|---|---|---|
| gm_target | gm_20.gm_us | target 20 uS | 20 | 20 | 20 | 20.01 | 20 | 20 |
| gm_tune_low | point_10.gm_us | target 10 uS | 10 | 10 | 10 | 9.993 | 10 | 9.996 |
| gm_tune_high | point_40.gm_us | target 40 uS | 40 | 40 | 40 | 39.98 | 39.98 | 39.97 |
| f1deg | gm_20.f1deg_mhz | min 2 MHz | 4.076 | 4.521 | 3.776 | 4.524 | 5.156 | 4.139 |
| noise | noise_20.vn_1mhz_nv | max 250 nV/rtHz | 190.4 | 157.4 | 234.5 | 157.4 | 131.3 | 192.8 |
| idd | supply_40.idd_ua | max 100 uA | 103.8 | 98.52 | 109 | 93.4 | 87.84 | 98.68 |
| drain_error | gm_20.drain_error_mv | max 2 mV | 0.05013 | 0.1964 | 0.2036 | 0.1322 | 0.05334 | 0.2338 |
| drain_error_low | point_10.drain_error_mv | max 2 mV | 0.2265 | 0.06288 | 0.313 | 0.3048 | 0.2246 | 0.3334 |
| drain_error_high | point_40.drain_error_mv | max 2 mV | 0.1728 | 0.511 | 0.05869 | 0.07841 | 0.3616 | 0.1019 |
| following_low | point_10.follow_percent | max 1 % | 0.6778 | 0.7407 | 0.6474 | 0.6219 | 0.7805 | 0.5485 |
| following_high | point_40.follow_percent | max 1 % | 0.2678 | 0.2523 | 0.2886 | 0.2195 | 0.1917 | 0.2399 |
| dc_gain | integrator_10.dc_gain | min 100 | 743.1 | 748.2 | 665.5 | 1050 | 1049 | 950.9 |
| cmfb_peaking | integrator_10.cmfb_peaking_db | max 2.3 dB | 0 | 0 | 0.08854 | 0 | 0 | 0.04108 |
| booster_peaking | integrator_10.booster_peaking_db | max 2.3 dB | 0.7451 | 0.6581 | 0.8291 | 0.7625 | 0.6761 | 0.8354 |
| cm_error | integrator_10.cm_error_mv | max 20 mV | 7.011 | 9.079 | 5.972 | 5.855 | 6.704 | 5.144 |
| gm_loop | loop_20.gm_us | target 20 uS | - | - | - | 20.01 | 20 | 20 |
| out_of_latch | loop_20.out_of_latch | min 1 | - | - | - | 1 | 1 | 1 |
| quad_f1deg | quad.f1deg_mhz | min 20 MHz | 41.29 | 42.31 | 40.56 | 37.44 | 39.64 | 35.69 |

## Front

The 22 feasible trials that no other feasible trial betters in noise, f1deg and supply current, each at its worst corner:

| trial | noise nV/sqrt(Hz) | f1deg MHz | idd uA | n | l1_um | w1_over_l1 | l2_ratio | vcm_v | cascode_finger_um | cascode_l_um | load_finger_um | load_l_um | load_cascode_finger_um | load_cascode_l_um | cmfb_pair_finger_um | cmfb_pair_l_um | cmfb_mirror_finger_um | cmfb_mirror_l_um | booster_pair_finger_um | booster_pair_l_um | booster_tail_finger_um | booster_sink_finger_um | booster_compensation_um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 283 | 192.8 | 4.139 | 98.7 | 3 | 2.66 | 0.76 | 1 | 0.56 | 0.91 | 0.53 | 4.27 | 3.96 | 10 | 0.91 | 8.98 | 2 | 2 | 3.12 | 10 | 0.3 | 0.5 | 1.1 | 8 |
| 230 | 193.1 | 3.956 | 98.7 | 3 | 2.63 | 0.76 | 1 | 0.56 | 0.91 | 0.53 | 4.65 | 4 | 10 | 1 | 8.98 | 2 | 2 | 3.15 | 10 | 0.3 | 0.5 | 1.1 | 8 |
| 244 | 193.1 | 4.013 | 98.5 | 3 | 2.63 | 0.76 | 1 | 0.56 | 1 | 0.53 | 4.67 | 4 | 9.44 | 1 | 8.93 | 2 | 2 | 3.99 | 10 | 0.3 | 0.5 | 1.09 | 8.03 |
| 277 | 193.2 | 4.054 | 98.6 | 3.01 | 2.64 | 0.76 | 1 | 0.56 | 1 | 0.53 | 4.65 | 4 | 10 | 1 | 8.98 | 2.02 | 2 | 3.14 | 9.96 | 0.31 | 0.49 | 1.1 | 8 |
| 273 | 194.0 | 3.295 | 96.0 | 3.1 | 2.63 | 0.82 | 1 | 0.54 | 1.04 | 0.77 | 5 | 3.95 | 10 | 0.99 | 8.95 | 2 | 2 | 4 | 10 | 0.3 | 0.5 | 1.09 | 8.06 |
| 252 | 194.0 | 3.434 | 96.0 | 3.1 | 2.63 | 0.82 | 1 | 0.54 | 1.25 | 0.77 | 5 | 3.95 | 10 | 0.99 | 8.95 | 2 | 2 | 4 | 10 | 0.3 | 0.5 | 1.09 | 8 |
| 233 | 199.4 | 3.652 | 98.3 | 3.17 | 2.66 | 0.8 | 1 | 0.56 | 0.9 | 0.5 | 5.08 | 4 | 10 | 1 | 9.02 | 2.16 | 2 | 2.91 | 10 | 0.47 | 0.5 | 1.1 | 8.15 |
| 260 | 199.4 | 3.652 | 98.3 | 3.17 | 2.66 | 0.8 | 1 | 0.56 | 0.9 | 0.5 | 5.08 | 4 | 10 | 1 | 9.02 | 2 | 2 | 2.91 | 10 | 0.47 | 0.5 | 1.1 | 8.15 |
| 264 | 199.4 | 3.661 | 98.3 | 3.17 | 2.66 | 0.8 | 1 | 0.56 | 0.91 | 0.5 | 5.08 | 4 | 10 | 1 | 9.02 | 2.16 | 2 | 2.91 | 10 | 0.47 | 0.5 | 1.1 | 8.15 |
| 272 | 199.5 | 3.935 | 98.3 | 3.17 | 2.66 | 0.8 | 1 | 0.56 | 1.26 | 0.5 | 5.08 | 4 | 10 | 1 | 9.02 | 2.16 | 2 | 2.88 | 10 | 0.47 | 0.5 | 1.1 | 8.15 |
| 267 | 199.9 | 3.498 | 97.9 | 3.17 | 2.64 | 0.8 | 1 | 0.56 | 0.91 | 0.53 | 4.65 | 4 | 10 | 1.01 | 9.01 | 1.39 | 2 | 3.19 | 10 | 0.46 | 0.5 | 1.09 | 8.25 |
| 243 | 199.9 | 3.688 | 97.9 | 3.17 | 2.64 | 0.8 | 1 | 0.56 | 1.15 | 0.53 | 4.64 | 4 | 10 | 1 | 9.01 | 2 | 2 | 3.19 | 10 | 0.46 | 0.5 | 1.09 | 8.25 |
| 246 | 200.4 | 3.756 | 98.2 | 3.17 | 2.63 | 0.8 | 1 | 0.56 | 0.9 | 0.5 | 5 | 4 | 10 | 1 | 9.01 | 2 | 2 | 4 | 10 | 0.3 | 0.5 | 1.09 | 8.17 |
| 196 | 202.2 | 6.892 | 98.6 | 3.17 | 3 | 0.8 | 1 | 0.56 | 0.9 | 0.5 | 5 | 4 | 10 | 1 | 9.01 | 2 | 2 | 4.01 | 10 | 0.46 | 0.5 | 1.09 | 5.13 |
| 229 | 202.2 | 4.054 | 98.6 | 3.17 | 3 | 0.8 | 1 | 0.56 | 0.99 | 0.5 | 5 | 4 | 10 | 1 | 9.01 | 2 | 2 | 4.01 | 10 | 0.46 | 0.5 | 1.09 | 7.9 |
| 224 | 202.2 | 7.137 | 98.6 | 3.17 | 3 | 0.8 | 1 | 0.56 | 1.15 | 0.5 | 5 | 4 | 10 | 1 | 9.01 | 2 | 2 | 4.01 | 10 | 0.46 | 0.5 | 1.09 | 5.13 |
| 231 | 202.9 | 3.949 | 98.2 | 3.17 | 2.63 | 0.8 | 1 | 0.56 | 0.9 | 0.5 | 5 | 4 | 10 | 1 | 9.01 | 2 | 2 | 4.01 | 8.6 | 0.31 | 0.5 | 1.09 | 7.81 |
| 282 | 204.2 | 6.871 | 98.1 | 3.18 | 3.01 | 0.82 | 1 | 0.56 | 0.91 | 0.5 | 4.3 | 4 | 10 | 1.01 | 9.02 | 1.4 | 2 | 3.98 | 10 | 0.3 | 0.52 | 1.08 | 5.24 |
| 266 | 206.2 | 7.316 | 98.5 | 3.17 | 3.01 | 0.82 | 1 | 0.56 | 0.91 | 0.45 | 4.28 | 3.96 | 10 | 1 | 9.01 | 2 | 2 | 4.01 | 10 | 0.3 | 0.5 | 1.09 | 5.06 |
| 281 | 207.7 | 7.418 | 99.1 | 3.1 | 3.01 | 0.82 | 1 | 0.56 | 1.22 | 0.5 | 5.03 | 4 | 10 | 0.91 | 9.01 | 2 | 2 | 4.01 | 10 | 0.3 | 0.5 | 1.09 | 5.01 |
| 287 | 207.8 | 7.866 | 98.7 | 3.1 | 2.64 | 0.82 | 1.03 | 0.56 | 1.22 | 0.5 | 4.99 | 4 | 10 | 1 | 9.01 | 2 | 1.52 | 4.01 | 8.58 | 0.31 | 0.5 | 1.09 | 5.1 |
| 242 | 208.0 | 6.899 | 98.4 | 3.17 | 3.01 | 0.82 | 1 | 0.56 | 0.89 | 0.5 | 4.28 | 4.01 | 10 | 0.91 | 9.01 | 2 | 2 | 4.01 | 10 | 0.3 | 0.48 | 1.09 | 5.01 |

Every trial is in trials.csv beside this report.
