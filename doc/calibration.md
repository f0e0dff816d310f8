# Device calibration

The hand equations of the quad and of the cell around it take their device
parameters from single-device ngspice runs of `sg13_lv_nmos` and
`sg13_lv_pmos`, one set for every corner of the specification. The command

    python -m trodequad calibrate

reads the corners from the locked limits file, runs the sweeps below with one
model load of `cornerMOSlv.lib` per batch (at most three ngspice processes at
once, each in its own folder under build/runs), fits the parameters, checks
every fitted quantity against a direct simulation at a point it was not fitted
on, and writes design/sg13g2_lv_fit.toml only when every such spot check
passes. The file names its command and date in its first line and is read with
`trodequad.fit.read_fit`, which refuses a missing corner, a corner whose
process, temperature or supply differs from the limits file, a missing or
misshapen field, a value that is not finite, a length or width above 10 um or
below the kit minimum (L = 0.13 um, W = 0.15 um), and a saturation point that
is not given in saturation as described below. The base width, the length of
the width sweep and the VDS of the per-width tables (`width_um`,
`width_length_um`, `point_vds_mv`) must equal the values that the reader is
built for. Every device must hold exactly one record of each spot check, with
the tolerance of the code, within that tolerance, and with a deviation that
agrees with its predicted and simulated values within 1e-5 of their ratio (of
the larger value for Vth), which covers the rounding to seven digits. A
`DeviceFit` interpolates the tables in 1/L and in VDS and refuses to
extrapolate past them. The calibration itself lives in `trodequad.calibrate`
and only writes the file, and the sizing start point and the prediction read
it through `trodequad.fit`.

The committed fit must hold every corner, so the command refuses a partial
corner list (`--corner tt`) unless `--out` names another file. The fit in the
repository was written by `python -m trodequad calibrate` on 2026-12-25; the
three corners took 19.1 s in three processes, most of it in the gate-drain
capacitance table. The time in one process (`--jobs 1`) was not measured for
this sweep.

## Sweep conditions

Both device types are biased at |VGS| = 0.75 V, the common mode `vcm` of the
first operating point. The NMOS has its source and bulk at ground. The PMOS has
its source and bulk at `vdd`, its gate 0.75 V below `vdd` and its drain VDS
below `vdd`, so that it mirrors the NMOS conditions. The noise point in
saturation of each length and corner is placed 150 mV above the VDSSAT that
the triode sweep gives at VDS = 100 mV, which puts it at 0.54 to 0.61 V for
the NMOS and 0.48 to 0.49 V for the PMOS. It must stay at least 100 mV below
`vdd`, and a length that has no such point is refused. The booster input
pair, whose source sits about 0.6 V below its bulk, is not covered.

| sweep | lengths (um) | widths (um) | VDS (mV) | reads |
|---|---|---|---|---|
| triode | 1, 2, 4, 6, 8, 10 | 2 | 0, 10, 25, 50, 100, 150, 200, 250 | gm, gds, vth, vdss, cgg, cdg, cgd, cgdol |
| width | 4 | 0.3, 0.5, 1, 2, 4.4, 10 | 0, 100 | the same |
| junction | 4 | 2, with AD = 10 um² and PD = 4 um, and AD = 0.5 um² and PD = 22 um | as triode | cjd, cjdbot, cjdsti, cjdgat |
| noise | 1, 2, 4, 6, 8, 10, and 4 | 2, and 0.3, 0.5, 1, 2, 4.4, 10 at L = 4 um | 10 to 250 and VDSSAT + 150 (100 for the widths) | .noise of the drain current at 1, 10, 100 kHz and 1 MHz |
| gate-drain capacitance | 1, 1.5, 2, 3, 4, 6, 8, 10 | 0.3, 0.4, 0.5, 0.7, 1, 1.4, 2, 4.4, 10 | 0, 10, 20, 30, 40, 50, 60, 75, 100, 150, 250 | cdg, cgdol, with `pre_layout` at 1 and at 0 |

The drain current is read through a 1 ohm current-controlled source, so the
output noise of `.noise` is S_id in A²/Hz. The noise at 1 and 10 kHz and at
1 MHz is split into a white level and a flicker term a/f^ef, repeating the
split until the white level settles.

## Fitted quantities

| field | fit |
|---|---|
| `mu_cox_a_per_v2` | mean of gm / ((W/L)·VDS) over VDS = 10 to 250 mV, per drawn length (eqn 2a of the letter); `mu_cox_residual` is the largest departure of one point |
| `vth_v`, `vdssat_v` | model threshold and VDSSAT at VDS = 100 mV, per length (both change by less than 0.1 mV over the VDS range at tt) |
| `vov_v`, `gds_slope` | gds = (W/L)·µCox·(Vov - m·VDS), a straight line through the triode points, per length |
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

Values at L = 4 um and W = 2 um, junction and noise at VDS = 100 mV.

| corner | device | µCox (uA/V²) | Vth (V) | VDSSAT (V) | Cox (fF/um²) | Cov' (fF/um) | Cj (fF/um²) | Cjsw (fF/um) | Cj gate edge (fF/um) | S_id / 4kT·gds | KF (1e-22 V²m²) | gamma in saturation |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nmos | 389.7 | 0.212 | 0.430 | 12.15 | 0.634 | 0.955 | 0.0249 | 0.0298 | 1.177 | 4.24 | 0.820 |
| tt | pmos | 98.0 | 0.344 | 0.337 | 11.87 | 0.519 | 0.845 | 0.0320 | 0.0264 | 2.323 | 23.1 | 1.540 |
| ss_hot | nmos | 274.0 | 0.207 | 0.442 | 11.57 | 0.614 | 1.077 | 0.0282 | 0.0311 | 1.183 | 5.15 | 0.819 |
| ss_hot | pmos | 81.8 | 0.358 | 0.338 | 11.31 | 0.498 | 0.958 | 0.0338 | 0.0295 | 2.365 | 24.4 | 1.522 |
| ff_cold | nmos | 597.9 | 0.218 | 0.416 | 12.83 | 0.657 | 0.843 | 0.0219 | 0.0287 | 1.171 | 3.26 | 0.822 |
| ff_cold | pmos | 119.4 | 0.325 | 0.338 | 12.50 | 0.542 | 0.741 | 0.0302 | 0.0235 | 2.272 | 22.0 | 1.581 |

At the first operating point (W = 4.4 um, L = 4 um, tt) the fit gives
Vth = 0.201 V and VDSSAT = 0.439 V, which reproduces the 0.20 V and 0.44 V
given for that point. NMOS
mobility at ff and -40 C is 1.53 times that at tt, and 0.70 times at ss and
85 C.

NMOS µCox per drawn length:

| corner | 1 um | 2 um | 4 um | 6 um | 8 um | 10 um | largest residual |
|---|---|---|---|---|---|---|---|
| tt | 385.9 | 389.2 | 389.7 | 389.3 | 388.8 | 388.3 | 3.3 % |
| ss_hot | 275.2 | 274.8 | 274.0 | 273.4 | 272.9 | 272.5 | 1.9 % |
| ff_cold | 571.6 | 589.9 | 597.9 | 599.6 | 599.9 | 599.8 | 5.6 % |

The effective NMOS Cox is about 79 % of εox/tox of the model's oxide
(15.4 fF/um² for 2.24 nm), because cgg includes the poly depletion and
inversion-layer capacitance. Cov' changes by less than 0.9 % between W = 1
and 10 um for both device types.

## Spot checks

Each check compares the fit with a direct simulation at L = 3 um, W = 5 um and
VDS = 120 mV, none of which the sweeps use. The gamma check runs at the fitted
VDSSAT of that point plus 150 mV. The direct simulation is an AC run at
100 kHz for gm, gds and the capacitances, an operating point for Vth and
VDSSAT, the drain capacitance of two explicit drains that differ by 1.7 um² of
area or 20 um of perimeter for the junction terms, and a `.noise` run for the
noise terms. The AC readings keep their sign. The current of the drain source
flows against the drain current of either device type, so a healthy device
gives gm = -Re(i(vdrain)) and Cdg = Im(i(vdrain))/ω for a gate drive, and
gds = -Re(i(vdrain)) and Cdd = -Im(i(vdrain))/ω for a drain drive, with
Cgg = -Im(i(vgate))/ω. A reading of the wrong sign is refused by name.

The Cox check is the AC gate capacitance at VDS = 0 against
Cox·W·(L - ΔL) plus two overlaps, the Cov' check is the AC gate-to-drain
transcapacitance less the operating-point cdg, and the total junction check is
the AC drain capacitance less cdd and cgdol against the fit for the kit's
default drain (AD = 0.34 um·W, PD = 2·(W + 0.34 um)). Every tolerance rejects a
fit off by a factor of 2. The tests in tests/test_calibrate.py repeat the tt
checks against the committed fit. The table is read from the committed fit
(its spot records), written by `python -m trodequad calibrate` on 2026-12-25.
The Cgd rows hold the fit's gate-drain capacitance with its table (the eqn 2b
form alone had a 5 % tolerance and was within 1.21 %), the second with the
post-layout flag on both sides. The gamma row differs from the run of
2026-12-24, which took the saturation point at a fixed 450 mV (for example
the tt NMOS gamma check moved from -1.05 % to +0.03 %).

| spot check | tolerance | tt nmos | tt pmos | ss_hot nmos | ss_hot pmos | ff_cold nmos | ff_cold pmos |
|---|---|---|---|---|---|---|---|
| µCox (gm) | 5 % | -0.76 % | -0.56 % | -0.61 % | -0.59 % | -1.03 % | -0.52 % |
| Vov and slope (gds) | 5 % | -0.99 % | +0.29 % | -0.13 % | +0.99 % | -2.24 % | -0.25 % |
| Vth | 10 mV | -0.3 mV | -0.1 mV | -0.6 mV | -0.0 mV | -0.2 mV | -0.1 mV |
| VDSSAT | 3 % | +0.06 % | +0.01 % | +0.09 % | +0.01 % | +0.03 % | +0.02 % |
| Cox (cgg at VDS = 0) | 3 % | +0.05 % | -0.10 % | +0.08 % | -0.11 % | +0.04 % | -0.10 % |
| Cgd (cdg + cgdol) | 0.5 % | -0.03 % | -0.12 % | -0.02 % | -0.11 % | -0.04 % | -0.12 % |
| Cgd with `pre_layout=0` | 0.5 % | -0.03 % | -0.12 % | -0.02 % | -0.11 % | -0.04 % | -0.12 % |
| Cov' | 3 % | -0.19 % | -0.16 % | -0.07 % | -0.14 % | -0.40 % | -0.18 % |
| junction area | 3 % | +0.02 % | +0.03 % | +0.02 % | +0.04 % | +0.01 % | +0.03 % |
| junction perimeter | 5 % | -0.08 % | +0.15 % | -0.07 % | +0.15 % | -0.08 % | +0.15 % |
| junction total | 3 % | -0.20 % | -0.08 % | -0.09 % | -0.07 % | -0.44 % | -0.09 % |
| noise factor | 5 % | +1.14 % | +0.94 % | +1.16 % | +1.10 % | +1.18 % | +0.68 % |
| S_id at 1 kHz | 15 % | -1.36 % | -0.72 % | -1.00 % | -0.74 % | -1.93 % | -0.65 % |
| gamma in saturation | 5 % | +0.03 % | -0.12 % | +0.10 % | -0.12 % | -0.12 % | -0.11 % |

The NMOS noise factor over gds0 follows the triode formula
(2/3)(1 + α + α²)/(1 + α) of the equation module within 4.6 % at L = 4 um over
the whole VDS range at all three corners (0.920 against 0.889 at 100 mV, tt).

## Where the equations and the model part

Eqn 2b with the model's VDSSAT matches the gate-charge capacitance cgd of the
NMOS within 4.1 % at tt for L of 2 um and more (8.0 % at 1 um, and up to 6.7 %
and 10.8 % at ss and 85 C). It matches the PMOS cgd only within 7 to 33 %. The
drain current of the quad, however, sees cdg, which falls more slowly with VDS.
With the model's VDSSAT, eqn 2b is 5 % low at 100 mV and 24 % low at 250 mV
against the NMOS cdg (L = 4 um, tt), and up to 29 % (NMOS) and 40 % (PMOS) low
over all lengths and corners. The fit keeps only the largest departure of each
length (`cdg_model_vdssat_residual`). The figures per VDS come from a probe of
2026-12-24, which repeated the triode sweep with the calibration's own deck and
held eqn 2b, with the fit's Cox, ΔL and VDSSAT, against every point. It
reproduced the fit's largest departures and was not kept. The fit therefore
carries `vdssat_cdg_v` (0.81 to 0.97 V for the NMOS at tt), which brings
eqn 2b within 2.2 % of cdg for the NMOS and 3.8 % for the PMOS. Phase
predictions of the quad should use it, while the triode limit stays the
model's VDSSAT.

Even with `vdssat_cdg_v`, eqn 2b leaves errors that differ with length and
VDS by a few tenths of a percent, which is tens of aF on the residual
Cgd1 - Cgd2 of a compensated quad, a few hundred aF of about 50 fF. The fit
therefore keeps the kit model's cdg + cgdol over the eqn 2b form as a table
(`cgd_ratio`, 0.977 to 1.013 for the NMOS at tt), and `DeviceFit.cgd_f`
multiplies the form by it, trilinear in 1/W, 1/L and VDS. The grid is dense
enough that interpolation between its points stays near 0.1 %. The same
table with the kit's post-layout flag (`cgd_ratio_post`, 0.941 to 1.003)
gives the Cgd of extracted devices, from which the flag removes about
0.25 fF per um of width (doc/quad.rst). On the quads of the prediction check
the table brings the error of the residual from up to 24 aF to 10 aF or less
(doc/prediction.md).

The triode gds falls with a slope m of 1.16 to 1.27 (NMOS) and 1.23 to 1.34
(PMOS) times (W/L)·µCox rather than 1, the body factor of the charge model.
With m = 1, as in `gds_triode_s` and `noise_gain` of the equation module, the
NMOS gds at L = 4 um and tt is 2.6 % high at 62 mV and 20 % high at 250 mV.

µCox rises with VDS, so a single value per length leaves residuals of up to
3.3 % at tt and 5.6 % at ff and -40 C, largest at 10 and 250 mV. The NMOS
threshold falls with width (0.215 V at 1 um to 0.181 V at 10 um, L = 4 um, tt),
and the PMOS µCox falls with width (104 to 92 uA/V² over the same range); both
are corrected for W from the width tables. The spot checks test that
correction at their one point (W = 5 um) only.

Gate capacitance per area rises as the gate narrows: the NMOS Cox read from
Cgg at VDS = 0 and L = 4 um is 12.54 fF/um² at W = 0.3 um, 12.21 at 1 um and
12.14 at 2 um (tt, the committed fit of 2026-12-25), the fringe along the
gate's edges. The quad's M2 is the
narrower device, so this term sets the sign of its residual (doc/prediction.md).
`DeviceFit.cox` corrects Cox for W from the width table, and both `cgd_f` and
`cgg_zero_f` use it. tests/test_prediction.py compares `cgd_f` at W = 0.3 um,
L = 6 um with the cdg + cgdol that ngspice reports for that finger in the
off-optimum quad (a length and VDS the width table does not hold) within 1 %.
Without the width term it is 2.5 % low at tt in the run of `trodequad predict`
of 2026-12-24, and the test requires it to be more than 2 % off.

The kit's PMOS card sets its thermal-noise coefficient to 1.85 (1.0 for the
NMOS), so the PMOS white noise near VDS = 0 is 1.86 times 4kT·gds0 instead of
1, and gamma in saturation is 1.52 to 1.59 against 0.82 to 0.84 for the NMOS.
Both are well above the 2/3 that the load-noise term of the equation module
assumes by default. The fit of 2026-12-24 took gamma at a fixed 450 mV, which
left the NMOS at ss and 85 C in triode at L = 8 and 10 um (VDSSAT 0.4545 and
0.4583 V). With the point at VDSSAT + 150 mV the NMOS gamma is 2.7 to 7.2 %
lower than at 450 mV, and the PMOS gamma 0.5 to 0.9 % lower. The PMOS load of
the cell sits at 450 mV, so its gamma is taken about 35 mV further into
saturation than it operates.

The white channel noise of the equation module (`channel_noise_a2_per_hz`)
is 4kT·g times a factor, and the factor must belong to the conductance it
multiplies. Against the operating gds the NMOS white noise is 1.18 times
4kT·gds at 100 mV and 1.76 times at 250 mV (`noise_factor`, tt, L = 4 um),
where the triode formula, normalised to gds0, gives 0.89 and 0.75. The triode
formula with the operating gds would therefore be low by 25 % and 57 % in
power, while with gds0 it holds within 4.6 %. The prediction takes
`noise_factor` with the operating gds of each device, and
`quad_noise_v_per_rthz` refers the white and flicker noise currents of the two
sides to the input.

Flicker noise is at its largest at short length and large VDS. For the NMOS
at L = 1 um and 250 mV the flicker corner is 1.3 MHz at tt and 1.9 MHz at ff
and -40 C, so the 1 MHz noise row is not white there. At L = 4 um and 100 mV
it is 12.6 kHz (tt). The flicker coefficient per W·L falls over the VDS
range, and the table carries it per length and VDS. For the NMOS it falls by
15 to 27 %. For the PMOS it falls to 0.44 to 0.52 of its value at 10 mV for L
up to 6 um, to 0.35 to 0.40 at 8 um, and at 10 um to between 0.065 (ss and
85 C) and 0.30 (ff and -40 C), with 0.19 at tt. Between W = 1 and 10 um
(L = 4 um, 100 mV) it rises by 7.5 to 10.6 % for the NMOS, most at ff and
-40 C, and falls by 3.3 to 6.8 % for the PMOS.

Not covered: the PMOS at the bias of the booster input pair, saturation at any
VDS other than VDSSAT + 150 mV, and the non-quasi-static behaviour of the long
channels.
