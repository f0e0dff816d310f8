# Device calibration

The hand equations of the quad and of the cell around it take their device
parameters from single-device ngspice runs of `sg13_lv_nmos` and
`sg13_lv_pmos`, one set for every corner of the specification. The command

    python -m trodequad calibrate --vcm 0.5

reads the corners from the locked limits file, runs the sweeps below with one
model load of `cornerMOSlv.lib` per batch (at most three ngspice processes at
once, fewer with `--jobs`, each in its own folder under build/runs), fits the
parameters, checks
every fitted quantity against a direct simulation at a point it was not fitted
on, and writes design/sg13g2_lv_fit_vcm0.5.toml only when every such spot
check passes. The NMOS is taken at |VGS| = vcm, the common mode at which the
quad's gates sit, so there is one fit file for each common mode that a design
or a case is predicted at: 0.5 V (the committed design, the sizing flow's
chosen point), 0.6 V (the start point and the off-optimum cell) and 0.7 V (the
top of the sizing flow's vcm range). `--vcm` defaults to the committed
design's vcm. The file names its command and date in its first line and is read with
`trodequad.fit.read_fit`, which refuses a missing corner, a corner whose
process, temperature or supply differs from the limits file, a missing or
misshapen field, a value that is not finite, a length or width above 10 um or
below the kit minimum (L = 0.13 um, W = 0.15 um), and a saturation point that
is not given in saturation as described below. The base width, the length of
the width sweep and the VDS of the per-width tables (`width_um`,
`width_length_um`, `point_vds_mv`) must equal the values that the reader is
built for, and the nmos |VGS| must lie in the common-mode range of 0.4 to
0.8 V on a 10 mV step and equal the vcm that the reader asks for; a reader
asks for its design's, and a common mode without a committed file is refused
with the command that writes it. Every device must hold exactly one record of each spot check, with
the tolerance of the code, within that tolerance, and with a deviation that
agrees with its predicted and simulated values within 1e-5 of their ratio (of
the larger value for Vth), which covers the rounding to seven digits. A
`DeviceFit` interpolates the tables in 1/L and in VDS and refuses to
extrapolate past them. The calibration itself lives in `trodequad.calibrate`
and only writes the file, and the sizing start point and the prediction read
it through `trodequad.fit`.

A committed fit must hold every corner, so the command refuses a partial
corner list (`--corner tt`) unless `--out` names another file. The three fits
in the repository were written by `python -m trodequad calibrate --vcm 0.5`,
`--vcm 0.6` and `--vcm 0.7` on 2026-12-25, in 9, 9 and 10 s by their first
lines, with three processes. Before the VDS sweep was refined (below), a run of
`calibrate --vcm 0.6 --out /tmp/cal/v06.toml` of the same day wrote the file
of the former single fit again apart from its first line, which showed that
the common mode's move into the sweep left the calibration as it was. The tables and figures below are read from the
committed files, unless they name another run. The time in one process
(`--jobs 1`) was not measured.

## Sweep conditions

The NMOS is biased at |VGS| = vcm, at which the gates of the quad sit. The
first operating point has vcm = 0.6 V, and the sizing flow's chosen point 0.5
V. The plan moved `vcm` from
0.75 V to 0.6 V, together with n from 2 to 3, because its probe of the whole
cell found no point at 0.75 V and n = 2 that meets the binding rows at 20 uS,
and the lower overdrive and the larger n cut the noise gain of the boosters
(TrodeQuadSizer architecture, First operating point and Budgets). The previous
fit took both device types at 0.75 V. The PMOS stays at |VGS| = 0.75 V. The
reason is stated in trodequad/fit.py: at 0.6 V the PMOS is near weak inversion
at ss and 85 C, its flicker noise no longer shows above the white level at 1
kHz, and the noise split fails. The header of each fit states both
(`nmos_vgs_v`, `pmos_vgs_v`), and the reader refuses a PMOS at another value. The NMOS
has its source and bulk at ground. The PMOS has its source and bulk at `vdd`,
its gate 0.75 V below `vdd` and its drain VDS below `vdd`, so that it mirrors
the NMOS conditions.

The VDS sweeps end at 200 mV, the top of the tuning range of the starting
point, where they ended at 250 mV before, and step by 25 mV above 50 mV. At
|VGS| = 0.6 V the NMOS VDSSAT is 0.29 to 0.35 V over the lengths and corners,
so the sweep stays at least 88 mV inside triode. At 0.5 V it is 0.22 to 0.29
V, so the top of the sweep lies as little as 20 mV below VDSSAT at L = 1 um.
The 25 mV step came with the fit at 0.5 V. With the former step of 50 mV
between 50 and 200 mV, the run of `calibrate --vcm 0.5` of 2026-12-25 read
its spot checks at 120 mV with gds 5.3 to 6.0 % and the noise factor 6.9 %
off, past their 5 %, and wrote no fit. The noise point in saturation of
each length and corner is placed 150 mV above the VDSSAT that the triode sweep
gives at VDS = 100 mV, which puts it at 0.37 to 0.44 V (0.5 V fit), 0.44 to
0.50 V (0.6 V) and 0.51 to 0.57 V (0.7 V) for the NMOS and 0.48 to 0.49 V for
the PMOS. It must stay at least 100 mV below `vdd`, and a length
that has no such point is refused. The booster input pair, whose source sits
about 0.6 V below its bulk, is not covered.

| sweep | lengths (um) | widths (um) | VDS (mV) | reads |
|---|---|---|---|---|
| triode | 1, 2, 4, 6, 8, 10 | 2 | 0, 10, 25, 50, 75, 100, 125, 150, 175, 200 | gm, gds, vth, vdss, cgg, cdg, cgd, cgdol |
| width | 4 | 0.3, 0.5, 1, 2, 4.4, 10 | 0, 100 | the same |
| junction | 4 | 2, with AD = 10 um² and PD = 4 um, and AD = 0.5 um² and PD = 22 um | as triode | cjd, cjdbot, cjdsti, cjdgat |
| noise | 1, 2, 4, 6, 8, 10, and 4 | 2, and 0.3, 0.5, 1, 2, 4.4, 10 at L = 4 um | 10 to 200 and VDSSAT + 150 (100 for the widths) | .noise of the drain current at 1, 10, 100 kHz and 1 MHz |
| gate-drain capacitance | 1, 1.5, 2, 3, 4, 6, 8, 10 | 0.3, 0.4, 0.5, 0.7, 1, 1.4, 2, 4.4, 10 | 0, 10, 20, 30, 40, 50, 60, 75, 100, 150, 200 | cdg, cgdol, with `pre_layout` at 1 and at 0 |

The drain current is read through a 1 ohm current-controlled source, so the
output noise of `.noise` is S_id in A²/Hz. The noise at 1 and 10 kHz and at
1 MHz is split into a white level and a flicker term a/f^ef, repeating the
split until the white level settles.

## Fitted quantities

| field | fit |
|---|---|
| `mu_cox_a_per_v2`, `mu_cox_ratio` | mean of gm / ((W/L)·VDS) over VDS = 10 to 200 mV, per drawn length (eqn 2a of the letter), and the table of gm / ((W/L)·VDS) over that mean per length and VDS, which `DeviceFit.mu_cox_at` and `gm_s` take at the VDS (the end columns outside the sweep); `mu_cox_residual` is the largest departure of one point from the mean |
| `vth_v`, `vdssat_v` | model threshold and VDSSAT at VDS = 100 mV, per length (both change by less than 0.1 mV over the VDS range at tt) |
| `vov_v`, `gds_slope`, `gds_ratio` | gds = (W/L)·µCox·(Vov - m·VDS), a straight line through the triode points, per length, times the table of the simulated gds over that line per length and VDS |
| `cox_f_per_m2`, `cox_dl_um` | cgg at VDS = 0 against L, as Cox·W·(L - ΔL), intrinsic only |
| `vdssat_cdg_v` | the VDSSAT that makes eqn 2b fit cdg over the VDS range, per length (see below) |
| `cov_f_per_m` | cgdol / W at L = 4 um and VDS = 100 mV, overlap and fringe together |
| `junction_*` | drain junction per area, per STI perimeter (PD - W) and per gate edge (W), per VDS, from the two drains of the junction sweep |
| `noise_factor`, `noise_factor_gds0` | white S_id over 4kT·gds and over 4kT·gds0 (gds at VDS = 0), per length and VDS |
| `flicker_kf_v2_m2`, `flicker_exponent`, `flicker_corner_hz` | input-referred flicker at 1 Hz times W·L (S_id·W·L/gm²), its exponent, and the frequency where it equals the white level |
| `gamma_saturation`, `saturation_vds_v` | white S_id over 4kT·gm at \|VDS\| = VDSSAT + 150 mV, and that VDS, per length |
| `width_*` | µCox, Vth, VDSSAT, Cov', Cox and the flicker coefficient against W at L = 4 um; µCox, Vth, VDSSAT, Vov, Cox and the flicker coefficient are corrected for W from these |
| `cgd_ratio`, `cgd_ratio_post` | the kit model's cdg + cgdol over the eqn 2b form above (with Cov'·W), per width, length and VDS of the gate-drain capacitance sweep, with `pre_layout` at 1 (schematic devices) and at 0 (extracted devices); kept to six digits |

## Results

Values at L = 4 um and W = 2 um, junction and noise at VDS = 100 mV, the PMOS
at 0.75 V in every file, read from the committed fits with the summary that
`calibrate` prints. The NMOS at |VGS| = 0.5 V, the committed design's fit:

| corner | device | µCox at 4 um (uA/V2) | Vth (V) | VDSSAT (V) | Cox (fF/um2) | Cov' (fF/um) | Cj (fF/um2) | Cjsw (fF/um) | Cj gate (fF/um) | noise factor | KF (1e-22 V2 m2) | gamma sat |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nmos | 404.7 | 0.212 | 0.258 | 11.36 | 0.625 | 0.955 | 0.0249 | 0.0298 | 1.455 | 2.79 | 0.781 |
| tt | pmos | 98.1 | 0.344 | 0.337 | 11.87 | 0.519 | 0.845 | 0.0320 | 0.0264 | 2.323 | 23.13 | 1.540 |
| ss_hot | nmos | 270.3 | 0.207 | 0.274 | 10.76 | 0.605 | 1.077 | 0.0282 | 0.0311 | 1.434 | 3.68 | 0.789 |
| ss_hot | pmos | 82.1 | 0.358 | 0.338 | 11.31 | 0.498 | 0.958 | 0.0338 | 0.0295 | 2.365 | 24.38 | 1.522 |
| ff_cold | nmos | 665.0 | 0.218 | 0.241 | 12.10 | 0.649 | 0.843 | 0.0219 | 0.0287 | 1.488 | 1.90 | 0.769 |
| ff_cold | pmos | 119.2 | 0.325 | 0.338 | 12.50 | 0.542 | 0.741 | 0.0302 | 0.0235 | 2.272 | 22.02 | 1.581 |

The NMOS at |VGS| = 0.6 V, the start point's fit:

| corner | device | µCox at 4 um (uA/V2) | Vth (V) | VDSSAT (V) | Cox (fF/um2) | Cov' (fF/um) | Cj (fF/um2) | Cjsw (fF/um) | Cj gate (fF/um) | noise factor | KF (1e-22 V2 m2) | gamma sat |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nmos | 413.9 | 0.212 | 0.325 | 11.77 | 0.629 | 0.955 | 0.0249 | 0.0298 | 1.287 | 3.23 | 0.796 |
| tt | pmos | 98.1 | 0.344 | 0.337 | 11.87 | 0.519 | 0.845 | 0.0320 | 0.0264 | 2.323 | 23.13 | 1.540 |
| ss_hot | nmos | 281.1 | 0.207 | 0.339 | 11.17 | 0.609 | 1.077 | 0.0282 | 0.0311 | 1.285 | 4.15 | 0.801 |
| ss_hot | pmos | 82.1 | 0.358 | 0.338 | 11.31 | 0.498 | 0.958 | 0.0338 | 0.0295 | 2.365 | 24.38 | 1.522 |
| ff_cold | nmos | 666.7 | 0.218 | 0.310 | 12.48 | 0.652 | 0.843 | 0.0219 | 0.0287 | 1.291 | 2.29 | 0.788 |
| ff_cold | pmos | 119.2 | 0.325 | 0.338 | 12.50 | 0.542 | 0.741 | 0.0302 | 0.0235 | 2.272 | 22.02 | 1.581 |

For the M1 unit of the first operating point (W = 1.15 um, L = 3 um, tt) the
fit gives Vth = 0.220 V and VDSSAT = 0.319 V. An ngspice 45 operating point of
that device at VGS = 0.6 V and VDS = 100 mV, run on 2026-12-25, gives 0.222 V
and 0.318 V, and tests/test_calibrate.py holds the fit to it within 5 mV. NMOS
mobility at ff and -40 C is 1.61 times that at tt, and 0.68 times at ss and 85
C.

NMOS µCox per drawn length, the mean over the VDS sweep, with the largest
departure of gm/VDS from it at the length of the largest:

| fit | corner | 1 um | 2 um | 4 um | 6 um | 8 um | 10 um | largest departure |
|---|---|---|---|---|---|---|---|---|
| 0.5 V | tt | 377.9 | 395.7 | 404.7 | 408.1 | 410.0 | 411.3 | 11.9 % (1 um) |
| 0.5 V | ss_hot | 254.6 | 264.7 | 270.3 | 272.6 | 274.0 | 275.0 | 12.2 % (1 um) |
| 0.5 V | ff_cold | 601.1 | 643.6 | 665.0 | 672.4 | 676.3 | 678.7 | 12.2 % (1 um) |
| 0.6 V | tt | 402.1 | 410.3 | 413.9 | 414.9 | 415.3 | 415.5 | 2.8 % (1 um) |
| 0.6 V | ss_hot | 276.3 | 279.6 | 281.1 | 281.6 | 281.9 | 282.0 | 3.9 % (1 um) |
| 0.6 V | ff_cold | 626.2 | 653.8 | 666.7 | 670.6 | 672.4 | 673.2 | 1.8 % (10 um) |

The effective NMOS Cox is about 76 % of εox/tox of the model's oxide
(15.4 fF/um² for 2.24 nm), because cgg includes the poly depletion and
inversion-layer capacitance. Cov' changes by less than 0.9 % between W = 1
and 10 um for both device types.

## Spot checks

Each check compares the fit with a direct simulation at L = 3 um, W = 5 um and
VDS = 120 mV, none of which the sweeps use. The gamma check runs at the fitted
VDSSAT of that point plus 150 mV. The direct simulation is an AC run at 100
kHz for gm, gds and the capacitances, an operating point for Vth and VDSSAT,
the drain capacitance of two explicit drains that differ by 1.7 um² of area or
20 um of perimeter for the junction terms, and a `.noise` run for the noise
terms. The AC readings keep their sign. The current of the drain source flows
against the drain current of either device type, so a healthy device gives gm
= -Re(i(vdrain)) and Cdg = Im(i(vdrain))/ω for a gate drive, and gds =
-Re(i(vdrain)) and Cdd = -Im(i(vdrain))/ω for a drain drive, with Cgg =
-Im(i(vgate))/ω. A reading of the wrong sign is refused by name.

The Cox check is the AC gate capacitance at VDS = 0 against Cox·W·(L - ΔL)
plus two overlaps, the Cov' check is the AC gate-to-drain transcapacitance
less the operating-point cdg, and the total junction check is the AC drain
capacitance less cdd and cgdol against the fit for the kit's default drain (AD
= 0.34 um·W, PD = 2·(W + 0.34 um)). Every tolerance rejects a fit off by a
factor of 2. The tests in tests/test_calibrate.py repeat the tt checks against
the fit at 0.6 V. The tables are read from the committed fits (their spot
records), and the calibration runs of 2026-12-25 printed the same figures. The
Cgd rows hold the fit's gate-drain capacitance with its table, the second with
the post-layout flag on both sides. The closest check is the NMOS noise factor
at ff and -40 C, at 78 % of its tolerance, in the fit at 0.5 V; at 0.6 V it is
the NMOS noise factor at ss and 85 C at 36 %, and at 0.7 V the PMOS Cgd with
`pre_layout=0` at ff and -40 C at 29 %.

At |VGS| = 0.5 V:

| spot check | tolerance | tt nmos | tt pmos | ss_hot nmos | ss_hot pmos | ff_cold nmos | ff_cold pmos |
|---|---|---|---|---|---|---|---|
| µCox (gm) | 5 % | -0.40 % | +0.19 % | -0.39 % | +0.17 % | -0.42 % | +0.21 % |
| gds | 5 % | +1.55 % | +0.25 % | +2.34 % | +0.17 % | +0.74 % | +0.55 % |
| Vth | 10 mV | -0.3 mV | -0.1 mV | -0.6 mV | -0.0 mV | -0.2 mV | -0.1 mV |
| VDSSAT | 3 % | +0.11 % | +0.01 % | +0.17 % | +0.01 % | +0.07 % | +0.02 % |
| Cox (cgg at VDS = 0) | 3 % | +0.11 % | -0.10 % | +0.17 % | -0.11 % | +0.07 % | -0.10 % |
| Cgd (cdg + cgdol) | 0.5 % | -0.12 % | -0.14 % | -0.06 % | -0.13 % | -0.21 % | -0.14 % |
| Cgd with `pre_layout=0` | 0.5 % | -0.12 % | -0.14 % | -0.07 % | -0.13 % | -0.22 % | -0.14 % |
| Cov' | 3 % | -0.13 % | -0.16 % | -0.01 % | -0.14 % | -0.37 % | -0.18 % |
| junction area | 3 % | -0.00 % | +0.01 % | +0.00 % | +0.01 % | -0.00 % | +0.01 % |
| junction perimeter | 5 % | -0.09 % | +0.15 % | -0.09 % | +0.14 % | -0.09 % | +0.15 % |
| junction total | 3 % | -0.16 % | -0.10 % | -0.06 % | -0.10 % | -0.38 % | -0.11 % |
| noise factor | 5 % | +3.77 % | -0.01 % | +3.69 % | +0.07 % | +3.91 % | -0.16 % |
| S_id at 1 kHz | 15 % | -0.44 % | +0.45 % | -0.37 % | +0.41 % | -0.51 % | +0.52 % |
| gamma in saturation | 5 % | -0.02 % | -0.12 % | -0.02 % | -0.12 % | -0.02 % | -0.11 % |

At |VGS| = 0.6 V:

| spot check | tolerance | tt nmos | tt pmos | ss_hot nmos | ss_hot pmos | ff_cold nmos | ff_cold pmos |
|---|---|---|---|---|---|---|---|
| µCox (gm) | 5 % | -0.23 % | +0.19 % | -0.22 % | +0.17 % | -0.26 % | +0.21 % |
| gds | 5 % | +0.08 % | +0.25 % | +0.76 % | +0.17 % | -0.69 % | +0.55 % |
| Vth | 10 mV | -0.3 mV | -0.1 mV | -0.6 mV | -0.0 mV | -0.2 mV | -0.1 mV |
| VDSSAT | 3 % | +0.08 % | +0.01 % | +0.13 % | +0.01 % | +0.05 % | +0.02 % |
| Cox (cgg at VDS = 0) | 3 % | +0.08 % | -0.10 % | +0.12 % | -0.11 % | +0.05 % | -0.10 % |
| Cgd (cdg + cgdol) | 0.5 % | -0.08 % | -0.14 % | -0.06 % | -0.13 % | -0.11 % | -0.14 % |
| Cgd with `pre_layout=0` | 0.5 % | -0.08 % | -0.14 % | -0.06 % | -0.13 % | -0.11 % | -0.14 % |
| Cov' | 3 % | -0.17 % | -0.16 % | -0.05 % | -0.14 % | -0.43 % | -0.18 % |
| junction area | 3 % | -0.00 % | +0.01 % | +0.00 % | +0.01 % | -0.00 % | +0.01 % |
| junction perimeter | 5 % | -0.09 % | +0.15 % | -0.09 % | +0.14 % | -0.09 % | +0.15 % |
| junction total | 3 % | -0.21 % | -0.10 % | -0.09 % | -0.10 % | -0.46 % | -0.11 % |
| noise factor | 5 % | +1.74 % | -0.01 % | +1.79 % | +0.07 % | +1.71 % | -0.16 % |
| S_id at 1 kHz | 15 % | -0.30 % | +0.45 % | -0.21 % | +0.41 % | -0.41 % | +0.52 % |
| gamma in saturation | 5 % | +0.01 % | -0.12 % | +0.04 % | -0.12 % | -0.06 % | -0.11 % |

The NMOS noise factor over gds0 follows the triode formula (2/3)(1 + α +
α²)/(1 + α) of the equation module within 3.2 % at L = 4 um over the whole VDS
range at all three corners (0.875 against 0.856 at 100 mV, tt).

## Where the equations and the model part

The figures of this section are those of the fit at 0.6 V, the start point's,
unless they name another.

Eqn 2b with the model's VDSSAT matches the gate-charge capacitance cgd of the
NMOS within 11.6 % at tt for L of 2 um and more (18.9 % at 1 um, and up to
15.6 % and 23.5 % at ss and 85 C). At |VGS| = 0.75 V it was within 4.1 % at
tt, and the larger departure follows the lower VDSSAT, which puts every VDS of
the sweep nearer saturation. It matches the PMOS cgd within 4 to 21 %. The
drain current of the quad, however, sees cdg, which falls more slowly with
VDS. With the model's VDSSAT, eqn 2b is 7.1 % low at 100 mV and 24.5 % low at
200 mV against the NMOS cdg (L = 4 um, tt), and up to 32 % (NMOS) and 25 %
(PMOS) low over all lengths and corners. The fit keeps only the largest
departure of each length (`cdg_model_vdssat_residual`). The figures per VDS
come from the ngspice log of the triode sweep of the calibration run of
2026-12-25, held against eqn 2b with the fit's Cox, ΔL and VDSSAT at every
point, which reproduces the fit's largest departures. The fit therefore
carries `vdssat_cdg_v` (0.51 to 0.63 V for the NMOS at tt in the fit at 0.6 V,
0.34 to 0.42 V at 0.5 V), which brings eqn
2b within 2.7 % of cdg for the NMOS and 3.8 % for the PMOS. Phase predictions
of the quad should use it, while the triode limit stays the model's VDSSAT.

Even with `vdssat_cdg_v`, eqn 2b leaves errors that differ with length and VDS
by a few tenths of a percent, which is tens of aF on the residual Cgd1 - Cgd2
of a compensated quad, a few hundred aF of about 50 fF. The fit therefore
keeps the kit model's cdg + cgdol over the eqn 2b form as a table
(`cgd_ratio`, 0.972 to 1.021 for the NMOS at tt in the fit at 0.6 V, 0.965 to
1.032 at 0.5 V), and `DeviceFit.cgd_f`
multiplies the form by it, trilinear in 1/W, 1/L and VDS. The grid is dense
enough that interpolation between its points stays near 0.1 %. The same table
with the kit's post-layout flag (`cgd_ratio_post`, 0.937 to 1.008 and 0.933
to 1.020) gives the
Cgd of extracted devices, from which the flag removes about 0.24 fF per um of
width at tt (doc/quad.rst). On the quads of the prediction check at 0.5 V the
kit model's part of the residual reaches 115 aF, and with the table the error
of the residual is 12.2 aF or less (doc/prediction.md).

The triode gds falls with a slope m of 1.12 to 1.17 (NMOS) and 1.24 to 1.33
(PMOS) times (W/L)·µCox rather than 1, the body factor of the charge model.
With m = 1, as in `gds_triode_s` and `noise_gain` of the equation module, the
NMOS gds at L = 4 um and tt is 3.2 % high at 66 mV, the tuned VDS of the
started quad, and 21 % high at 200 mV.

gm/VDS moves with VDS, so a single µCox per length leaves departures of up to
2.8 % at tt and 3.9 % at ss and 85 C at 0.6 V, and of 12 % at 0.5 V, where it
falls from 10 to 200 mV at L = 1 um as VDS nears VDSSAT. The fit therefore
carries gm/VDS per length and VDS (`mu_cox_ratio`), and the prediction's VDS
for a Gm (`trodequad.sizing.start.tuned_vds`) takes µCox at that VDS by fixed-
point steps. The start point keeps its own rule, the mean µCox, so that its
sizes did not move with the table. The NMOS threshold falls
with width (0.215 V at 1 um to 0.181 V at 10 um, L = 4 um, tt), and the PMOS
µCox falls with width (104 to 92 uA/V² over the same range); both are
corrected for W from the width tables. The spot checks test that correction at
their one point (W = 5 um) only.

Gate capacitance per area rises as the gate narrows: the NMOS Cox read from
Cgg at VDS = 0 and L = 4 um is 12.17 fF/um² at W = 0.3 um, 11.82 at 1 um and
11.75 at 2 um (tt, the fit at 0.6 V), the fringe along the gate's edges.
Above 2 um it is flat within 0.2 % (11.74 at 4.4 um and 11.76 at 10 um). In
the fit at 0.5 V it is 11.80, 11.42 and 11.36 fF/um² at 0.3, 1 and 2 um. The
quad's M2 is the narrower device, so this term carries most of the lead of the
sized quad (doc/prediction.md). `DeviceFit.cox` corrects Cox for W from the
width table, and both `cgd_f` and `cgg_zero_f` use it.
tests/test_prediction.py compares `cgd_f` at W = 0.42 um, L = 9.55 um with the
cdg + cgdol that ngspice reports for that finger in the sized quad (a width,
length and VDS the tables do not hold) within 1 %. In the operating point of
the quad bench at tt (`trodequad.predict.simulate_quad` on
cells/tq_quad.spice, run on 2026-12-25, VDS = 66.9 mV), the fit at 0.5 V is
0.04 % high and without the width term 2.6 % low, and the test requires it to
be more than 2 % off. For the start point's 0.41/9 um finger at 0.6 V the same
figures were 0.02 % and 2.5 %, in the run of `trodequad predict --extracted
build/extracted/tq_quad.spice` of 2026-12-25 when the start point was
committed.

The kit's PMOS card sets its thermal-noise coefficient to 1.85 (1.0 for the
NMOS), so the PMOS white noise near VDS = 0 is 1.86 times 4kT·gds0 instead of
1, and gamma in saturation is 1.52 to 1.59 against 0.78 to 0.81 for the NMOS.
Both are well above the 2/3 that the load-noise term of the equation module
assumes by default. The saturation point follows VDSSAT because the first fit
of 2026-12-24, at |VGS| = 0.75 V, took gamma at a fixed 450 mV, which left the
NMOS at ss and 85 C in triode at L = 8 and 10 um. The PMOS load of the cell
sits at 450 mV, so its gamma is taken about 35 mV further into saturation than
it operates.

The white channel noise of the equation module (`channel_noise_a2_per_hz`) is
4kT·g times a factor, and the factor must belong to the conductance it
multiplies. Against the operating gds the NMOS white noise is 1.29 times
4kT·gds at 100 mV and 2.02 times at 200 mV (`noise_factor`, tt, L = 4 um),
where the triode formula, normalised to gds0, gives 0.86 and 0.74. The triode
formula with the operating gds would therefore be low by 34 % and 63 % in
power, while with gds0 it holds within 3.2 %. The prediction takes
`noise_factor` with the operating gds of each device, and
`quad_noise_v_per_rthz` refers the white and flicker noise currents of the two
sides to the input.

Flicker noise is at its largest at short length and large VDS. For the NMOS at
L = 1 um and 200 mV the flicker corner is 1.06 MHz at tt and 1.51 MHz at ff
and -40 C, so the 1 MHz noise row is not white there. At L = 4 um and 100 mV
it is 16.1 kHz (tt). The flicker coefficient per W·L falls over the VDS range,
and the table carries it per length and VDS. For the NMOS it falls by 8 to 21
% between 10 and 200 mV. For the PMOS it falls to 0.52 to 0.59 of its value at
10 mV for L up to 6 um, to 0.40 to 0.48 at 8 um, and at 10 um to between 0.073
(ss and 85 C) and 0.36 (ff and -40 C), with 0.22 at tt. Between W = 1 and 10
um (L = 4 um, 100 mV) it rises by 7.3 to 9.1 % for the NMOS, most at ff and
-40 C, and falls by 3.3 to 6.8 % for the PMOS.

Not covered: the PMOS at the bias of the booster input pair, saturation at any
VDS other than VDSSAT + 150 mV, and the non-quasi-static behaviour of the long
channels.
