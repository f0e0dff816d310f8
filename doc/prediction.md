# Prediction check on the quad

The specification asks that the tool's predicted Gm, 1-degree frequency and
noise agree with ngspice within 30 %, on the sized cell and on a deliberately
off-optimum one. This report holds that check for the bare quad, the first
cell with a starting point; the integrator cell, with its boosters, loads,
CMFB and supply current, has no prediction yet, and the pending rows
trodequad:proof:prediction_sized and trodequad:proof:prediction_off_optimum
stay open for it.

    python -m trodequad predict

prints the tables below on standard output. The ones here are from its run
of 2026-12-24 on the committed fit (design/sg13g2_lv_fit.toml), sizes and
netlists; the 18 comparisons took 3.4 s. tests/test_prediction.py runs the
same comparisons and requires each within 30 %.

## The two quads

| quad | sizes file | n | M1 finger / L | M2 finger / L | units a side |
|---|---|---|---|---|---|
| sized | design/tq_quad.sizes.toml | 2 | 1.96 / 4 um | 0.98 / 8 um | 2 |
| off_optimum | tests/cases/tq_quad_off_optimum.sizes.toml | 3 | 0.9 / 2 um | 0.3 / 6 um | 2 |

Both are written by `trodequad size --start`, the second with `--n 3 --l1 2`
(the plan's n = 2, L1 = 4 um changed to n = 3 and L1 halved). The starting
point takes the narrowest M1 on the 10 nm grid for which 40 uS needs no more
than 200 mV of VDS and stays below VDSSAT at every corner; the weakest corner,
ss at 85 C, binds (198.2 mV at 40 uS for the sized quad). 10 uS then needs
34.8 mV at tt and 22.7 mV at ff and -40 C, above the 10 mV floor of the
tuning range. These VDS are printed by `trodequad size --start`, run on
2026-12-24 on the committed fit. The predicted VDS for 20 uS is within 3 % of
the VDS that the bench's search finds (tests/test_prediction.py holds it to
5 %).

"Off-optimum" means off the plan's starting point. On the bare quad it is not
worse on every figure: it reaches 20 uS at a lower VDS with 11 % less noise at
tt. By the noise equation of the prediction, the channel noise of a side over
Gm² goes as (1 + 1/n²)/(1 - 1/n²) at a given VDS, 1.25 for n = 3 against 1.67
for n = 2. It has a quarter of the gate area of M1 of the sized quad, so its
random mismatch, which the row f1deg_mismatch will judge, and its flicker
share are larger.

## Conditions

The simulation is the quad bench (benches/quad.sp) at each corner of the
limits file: drains held at VDS by sources, gates driven by balanced inputs
around vcm = 0.75 V, and VDS found by the bounded secant search for
Gm = 20 uS. The 1-degree frequency is the bench's (where the phase departs
1 degree from its 10 kHz value). At the VDS so found, templates/quad_point.sp.j2
reads the operating point of one unit of M1 and of M2, the signed phase at
10 MHz and the input-referred noise at 1 MHz (`.noise` of
i_out1 - i_out2 to the differential input).

The prediction takes that VDS and uses the fit and the equations only:

- Gm = units · (W1/L1 · µCox(L1, W1) - W2/L2 · µCox(L2, W2)) · VDS, eqn 2a
  with the fitted µCox of each length and width;
- Cgd of each device by eqn 2b with the fitted Cox, the length lost to the
  gate edges (`cox_dl_um`), the VDSSAT fitted to cdg (`vdssat_cdg_v`), the
  fitted narrow-gate rise of Cox, and the overlap Cov'·W; the 1-degree
  frequency follows from the signed residual Cgd1 - Cgd2 (eqn 1);
- noise: 4kT·gds·(noise factor) and the fitted flicker of each device, summed
  over the two devices of each output, times 2 for the difference, over Gm².

## Result

| quad | corner | VDS mV | figure | predicted | simulated | deviation |
|---|---|---|---|---|---|---|
| sized | tt | 70.20 | gm (uS) | 20.16 | 20 | +0.8 % |
| sized | tt | 70.20 | f1deg (MHz, a lead positive) | 141.3 | 149.2 | -5.3 % |
| sized | tt | 70.20 | noise (nV/rtHz) | 141.6 | 142.6 | -0.7 % |
| sized | ss_hot | 98.90 | gm (uS) | 19.96 | 20 | -0.2 % |
| sized | ss_hot | 98.90 | f1deg (MHz, a lead positive) | 128.1 | 141.6 | -9.5 % |
| sized | ss_hot | 98.90 | noise (nV/rtHz) | 128.1 | 127.8 | +0.2 % |
| sized | ff_cold | 46.67 | gm (uS) | 20.55 | 20 | +2.8 % |
| sized | ff_cold | 46.67 | f1deg (MHz, a lead positive) | 151.2 | 155.1 | -2.5 % |
| sized | ff_cold | 46.67 | noise (nV/rtHz) | 154.8 | 159.2 | -2.8 % |
| off_optimum | tt | 65.05 | gm (uS) | 20.15 | 20 | +0.8 % |
| off_optimum | tt | 65.05 | f1deg (MHz, a lead positive) | 128.1 | 122.7 | +4.5 % |
| off_optimum | tt | 65.05 | noise (nV/rtHz) | 125.7 | 126.3 | -0.5 % |
| off_optimum | ss_hot | 91.12 | gm (uS) | 19.99 | 20.01 | -0.1 % |
| off_optimum | ss_hot | 91.12 | f1deg (MHz, a lead positive) | 133 | 130.9 | +1.6 % |
| off_optimum | ss_hot | 91.12 | noise (nV/rtHz) | 113.4 | 113.1 | +0.3 % |
| off_optimum | ff_cold | 43.94 | gm (uS) | 20.5 | 20 | +2.5 % |
| off_optimum | ff_cold | 43.94 | f1deg (MHz, a lead positive) | 126.9 | 117.8 | +7.7 % |
| off_optimum | ff_cold | 43.94 | noise (nV/rtHz) | 137.2 | 140.2 | -2.2 % |

Every figure agrees within 10 %; the furthest is the 1-degree frequency of the
sized quad at ss and 85 C, 9.5 % low. Every residual is a lead, as simulated.
The 1-degree frequency is compared signed (a lead positive), so that a
residual of the wrong sense would show as a deviation beyond -100 %.

## Which terms set the 1-degree frequency

The residual Cgd1 - Cgd2, split into its parts (both sides of a quad counted
by units; a negative residual is a lead), with the flicker share of the noise
power at 1 MHz:

| quad | corner | area fF | alpha fF | width fF | overlap fF | residual fF | sense | flicker share of noise power |
|---|---|---|---|---|---|---|---|---|
| sized | tt | -1.004 | -0.115 | -0.520 | +1.242 | -0.396 | lead | 1 % |
| sized | ss_hot | -1.000 | -0.199 | -0.436 | +1.202 | -0.433 | lead | 1 % |
| sized | ff_cold | -1.010 | -0.061 | -0.594 | +1.288 | -0.378 | lead | 0 % |
| off_optimum | tt | -0.615 | -0.050 | -0.533 | +0.761 | -0.437 | lead | 2 % |
| off_optimum | ss_hot | -0.613 | -0.076 | -0.465 | +0.736 | -0.418 | lead | 3 % |
| off_optimum | ff_cold | -0.619 | -0.031 | -0.588 | +0.789 | -0.449 | lead | 1 % |

- area: Cox·shape(alpha1)·(A1 - A2), with A = W·(L - dL). Eqn 3 makes the
  drawn areas equal; the fitted 87 nm lost at the gate edges (tt) is a larger
  share of the shorter M1, so M2 keeps more gate (-1.0 fF for the sized quad).
- alpha: M2 is longer, so its VDSSAT is higher and its alpha closer to 1
  (-0.06 to -0.20 fF for the sized quad and -0.03 to -0.08 fF for the
  off-optimum one, largest at ss and 85 C where VDS is largest).
- width: the narrow-gate term. Cox per area rises as the gate narrows, and M2
  is the narrower device (-0.44 to -0.59 fF).
- overlap: Cov'·(W1 - W2), the term that the letter names and does not size
  for; M1 is the wider device (+1.20 to +1.29 fF for the sized quad and
  +0.74 to +0.79 fF for the off-optimum one).

At the started point the overlap and the area terms are the two largest and
nearly cancel (+1.24 against -1.00 fF at tt). The narrow-gate term, about
half their size, sets the sign: without it the residual at tt would be a lag
of 0.12 fF. The alpha mismatch adds 0.06 to 0.20 fF of lead. The residual is
about 0.4 fF, under 1 % of the Cgd of each side (93.2 fF for M1 and 93.6 fF
for M2 at tt and 70.20 mV, from `DeviceFit.cgd_f` as `predict_quad` calls it,
read in a probe of 2026-12-24 that was not kept), so a prediction within 30 %
needs each side's Cgd to about 0.1 %.

## Earlier attempts, kept as a record

Three attempts were run on 2026-12-24. The first two came before `trodequad
predict` existed, from a short script that called the same `simulate_quad`
and `predict_quad` at every corner. That script was not kept, so attempts 1
and 2 cannot be repeated. The third is the command's run above:

1. Eqn 2b with one Cox for every width, the fitted dL, the cdg VDSSAT and the
   overlap, on the fit of widths 1 to 10 um: Gm and noise agreed within 3 %,
   but the sized quad's residual came out +0.12 fF at tt, a lag, where the
   simulation shows -0.38 fF, a lead; the predicted 1-degree frequency was
   453 MHz against 149 MHz, and 18.9 GHz at ss and 85 C.
2. The same with Cox corrected for width from the fit's width table (1 to
   10 um): the sized quad came within 12 % at every corner, but the
   off-optimum quad, whose fingers of 0.9 and 0.3 um lie below the fitted
   widths, was held at 1 um and predicted a lag of 580 MHz against a
   simulated lead at 123 MHz.
3. The calibration's width sweep extended down to 0.3 um, the narrowest
   finger that the sizes reader admits: the result above.

## Not covered here

The prediction is of the bare quad under the bench's ideal sources. The drain
node pole, the booster lag and noise gain, the loads, the CMFB and the supply
current of the integrator cell are not in it, and the extraction is not in it:
the extracted quad reaches 1 degree at 68.8 to 70.7 MHz (doc/quad.rst), about
half of the schematic figure, because extracted devices are modelled with
`pre_layout=0`.
