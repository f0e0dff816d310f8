# Prediction check on the quad

The specification asks that the tool's predicted Gm, 1-degree frequency and
noise agree with ngspice within 30 %, on the sized cell and on a deliberately
off-optimum one. This report holds that check for the bare quad and, in The
integrator below, for the integrator cell on its schematic.

    python -m trodequad predict --extracted build/extracted/tq_quad.spice

prints the tables below on standard output and exits 1 when a comparison
misses. The figures here are from its run of 2026-12-25 on the committed fit,
sizes and netlists, in a copy of the repository where `make netlists layouts`
had drawn the started sizes and `signoff extract signoff/tq_integrator.toml
tq_quad` had extracted them. The 105 comparisons took 10.6 s. One missed, the
residual of near_n3_l3 at ff_cold, which is listed in signoff/pending (see
Result), so the run exited 1. tests/test_prediction.py runs the same
comparisons, with its own extraction of a freshly drawn layout.

## The quads

| quad | sizes file | n | M1 finger / L | M2 finger / L | residual at tt |
|---|---|---|---|---|---|
| sized | design/tq_integrator.sizes.toml | 3 | 1.23 / 3 um | 0.41 / 9 um | -941 aF, 2.26 % of Cgd1 |
| off_optimum | tests/cases/tq_quad_off_optimum.sizes.toml | 2 | 1.9 / 4 um | 0.95 / 8 um | -550 aF, 0.64 % |
| near_n2_l1 | tests/cases/tq_quad_near_n2_l1.sizes.toml | 2 | 0.6 / 1 um | 0.3 / 1.99 um | -61 aF, 0.88 % |
| near_n4_l2 | tests/cases/tq_quad_near_n4_l2.sizes.toml | 4 | 1.2 / 2 um | 0.3 / 7.84 um | -281 aF, 1.03 % |
| near_n2_l4 | tests/cases/tq_quad_near_n2_l4.sizes.toml | 2 | 1.96 / 4 um | 0.98 / 7.94 um | +130 aF, 0.15 % |
| near_n3_l3 | tests/cases/tq_quad_near_n3_l3.sizes.toml | 3 | 1.26 / 3 um | 0.42 / 8.82 um | -61 aF, 0.14 % |
| near06_n2_l1 | tests/cases/tq_quad_near06_n2_l1.sizes.toml | 2 | 0.6 / 1 um | 0.3 / 1.98 um | -26 aF, 0.38 % |
| near06_n4_l2 | tests/cases/tq_quad_near06_n4_l2.sizes.toml | 4 | 1.2 / 2 um | 0.3 / 7.78 um | -69 aF, 0.25 % |

Cgd1 is the cdg + cgdol of one M1 side in the operating point of the same run.
Every quad has two units a side. The sized and the off-optimum quads are
written by `trodequad size --start`, the first at its defaults (n = 3,
L1 = 3 um) and the second with `--n 2 --l1 4`, the quad of the first plan.
The plan moved to n = 3 and vcm = 0.6 V because its probe of the whole cell
found no point at n = 2 and vcm = 0.75 V that meets the binding rows at
20 uS, and a lower overdrive and a larger n cut the noise gain of the
boosters (TrodeQuadSizer architecture, First operating point and Budgets).

The near-balanced quads take the letter's rule with L2 shortened by
`l2_ratio`. The four near_ quads (0.995, 0.98, 0.9925 and 0.98) were tuned at
vcm = 0.75 V until the residual was under 0.5 % of the Cgd of one M1 side,
and are kept as they were. At 0.6 V they hold 0.14 to 1.03 %. The two near06_
quads (0.99 and 0.9725) were tuned in the same way at 0.6 V, and
tests/test_prediction.py holds them under 0.5 % at every corner. near_n2_l4
is a lag at every corner, near_n3_l3 a lead at tt and ss_hot and a lag at
ff_cold, and the others are leads.

## Conditions

The simulation is the quad bench (benches/quad.sp) at each corner of the
limits file: drains held at VDS by sources, gates driven by balanced inputs
around vcm = 0.6 V, and VDS found by the bounded secant search for
Gm = 20 uS. At that VDS, templates/quad_point.sp.j2 reads the signed phase at
10 MHz, from which the residual Cgd1 - Cgd2 = -Gm·tan(phase)/(2π·10 MHz)
follows, and the input-referred noise at 1 MHz. The 1-degree frequency is the
bench's. A quad near balance may not reach 1 degree below 10 GHz, where the
bench's sweep ends and then prints its end, so the near-balanced quads are
compared on their residual instead.

The prediction takes the bench's VDS and uses the fit and the equations only:

- Gm by eqn 2a with the fitted µCox of each length and width;
- Cgd of each device by eqn 2b with the fitted Cox, the length lost at the
  gate edges, the VDSSAT fitted to cdg, the narrow-gate rise of Cox and the
  overlap Cov'·W, times the fit's table of the kit model's Cgd over that form
  (doc/calibration.md), for schematic devices or, after extraction, for
  devices with the kit's post-layout flag, plus the extracted wiring from each
  drain to the gates of its side;
- noise: the channel noise and flicker of each device, summed over the two
  devices of each output, times 2 for the difference, over Gm².

A figure passes within 30 %. The residual passes within 30 % or 100 aF,
whichever is larger, and only with the simulated sense (lead or lag). The
1-degree frequency is compared signed, a lead positive, so a residual of the
wrong sense would show as a deviation beyond -100 %.

## Result

The furthest comparison of each quad, as a share of its allowed error, given
by its deviation and corner:

| quad | gm | 1-degree frequency | residual | noise |
|---|---|---|---|---|
| sized | -0.6 % (tt) | -1.0 % (tt) | -2.9 aF, +0.3 % (tt) | +1.4 % (tt) |
| off_optimum | -0.5 % (tt) | -3.7 % (tt) | -20.3 aF, +4.0 % (ff_cold) | +1.0 % (tt) |
| near_n2_l1 | -0.4 % (tt) | not compared | -0.6 aF, +1.1 % (ss_hot) | +1.8 % (tt) |
| near_n4_l2 | -0.8 % (ss_hot) | not compared | +3.7 aF, -1.4 % (ff_cold) | +1.4 % (ss_hot) |
| near_n2_l4 | -0.5 % (tt) | not compared | -11.0 aF, -5.0 % (ff_cold) | +0.9 % (tt) |
| near_n3_l3 | -0.6 % (tt) | not compared | -9.8 aF, wrong sense (ff_cold) | +1.4 % (tt) |
| near06_n2_l1 | -0.4 % (tt) | not compared | -0.7 aF, +2.7 % (ss_hot) | +1.8 % (tt) |
| near06_n4_l2 | -0.8 % (ss_hot) | not compared | +3.7 aF, -9.3 % (ff_cold) | +1.4 % (ss_hot) |

The largest share of an allowed error is 13 % (off_optimum residual at
ff_cold). Every predicted residual has the simulated sense but one. near_n3_l3,
balanced at 0.75 V, sits within 4 aF of balance at ff_cold at 0.6 V: the
simulation gives +3.9 aF (a lag) and the prediction -6.0 aF (a lead). The
error of 9.8 aF lies inside the 100 aF floor, but the sense is wrong, so the
row misses. It is listed as
trodequad:miss:prediction_near_n3_l3_ff_cold_residual in signoff/pending.

The residuals of the near-balanced quads, in aF, a lead negative:

| quad | tt predicted | tt simulated | ss_hot predicted | ss_hot simulated | ff_cold predicted | ff_cold simulated |
|---|---|---|---|---|---|---|
| near_n2_l1 | -61.2 | -61.0 | -59.2 | -58.6 | -58.6 | -58.5 |
| near_n4_l2 | -277.9 | -281.1 | -270.9 | -273.3 | -263.0 | -266.7 |
| near_n2_l4 | +119.8 | +129.9 | +11.0 | +19.8 | +209.5 | +220.5 |
| near_n3_l3 | -71.0 | -61.3 | -129.2 | -119.9 | -6.0 | +3.9 |
| near06_n2_l1 | -26.3 | -26.1 | -26.9 | -26.2 | -21.1 | -20.9 |
| near06_n4_l2 | -66.0 | -69.1 | -72.7 | -74.8 | -36.1 | -39.8 |

The eqn 2b form alone, without the kit model's table, is the residual less
its kit-model part in the table further down. It misses the simulated
residual at tt by -8.7 aF (sized), -34.8 aF (off_optimum), -16.0 aF
(near_n2_l1), +29.4 aF (near_n4_l2), -16.0 aF (near_n2_l4), +2.6 aF
(near_n3_l3), -15.7 aF (near06_n2_l1) and +31.7 aF (near06_n4_l2), and by up
to 64 aF over all corners (off_optimum at ss_hot), because the kit model's
Cgd departs from the form by -2.8 to +2.3 % over the table at tt, by a
different share at each width, length and VDS. With the table the errors are
21 aF or less on every quad and corner.

## The extracted quad

The same comparison on signoff's extraction of the started sizes, as signoff
simulates it (devices with `pre_layout=0` and the extracted wiring), then with
its wiring dropped, then also with `pre_layout=1`:

| quad | corner | f1deg predicted | f1deg simulated | residual predicted | residual simulated |
|---|---|---|---|---|---|
| extracted | tt | 43.09 MHz | 43.48 MHz | -1282 aF | -1279 aF |
| extracted | ss_hot | 44.10 MHz | 44.39 MHz | -1255 aF | -1252 aF |
| extracted | ff_cold | 42.44 MHz | 42.58 MHz | -1307 aF | -1305 aF |
| extracted, no wiring | tt | 41.25 MHz | 41.62 MHz | -1339 aF | -1336 aF |
| extracted, no wiring | ss_hot | 42.18 MHz | 42.46 MHz | -1313 aF | -1309 aF |
| extracted, no wiring | ff_cold | 40.67 MHz | 40.80 MHz | -1364 aF | -1362 aF |
| extracted, pre_layout=1, no wiring | tt | 58.51 MHz | 59.07 MHz | -943.9 aF | -941.0 aF |
| extracted, pre_layout=1, no wiring | ss_hot | 58.74 MHz | 59.18 MHz | -942.5 aF | -939.0 aF |
| extracted, pre_layout=1, no wiring | ff_cold | 58.85 MHz | 59.07 MHz | -942.9 aF | -940.6 aF |

The last three rows give the schematic's figures again, so the extracted
devices differ from the schematic's by the flag alone. The simulated f1deg of
the first three rows equal the quad_f1deg figures of `signoff run
signoff/tq_integrator.toml` of 2026-12-25 on the same layout. After that run,
.ci/run holds `trodequad predict --sizes design/tq_integrator.sizes.toml
--post-layout --wiring ... --against build/signoff/tq_integrator/spec/values.csv`
to those figures within 30 %. Run on 2026-12-25 after the same signoff run, it
predicted 43.33, 44.23 and 42.50 MHz, within 0.4 % of signoff's figures. The
cause and its consequence for the extraction are in doc/quad.rst.

## Which terms set the residual

The residual split into its parts, in aF (both sides of a quad counted by
units; a negative residual is a lead):

| quad | corner | area | alpha | width | overlap | kit model | post-layout | wiring | residual |
|---|---|---|---|---|---|---|---|---|---|
| sized | tt | -897.6 | -183.8 | -900.2 | +1031.7 | +5.8 | 0 | 0 | -943.9 |
| sized | ss_hot | -906.7 | -308.5 | -724.7 | +998.6 | -1.2 | 0 | 0 | -942.5 |
| sized | ff_cold | -885.3 | -104.6 | -1044.6 | +1070.1 | +21.6 | 0 | 0 | -942.9 |
| off_optimum | tt | -1040.2 | -217.6 | -521.8 | +1195.3 | +16.8 | 0 | 0 | -567.5 |
| near_n2_l1 | tt | -295.2 | -26.5 | -132.8 | +377.5 | +15.8 | 0 | 0 | -61.2 |
| near_n4_l2 | tt | -451.4 | -102.3 | -830.3 | +1132.4 | -26.2 | 0 | 0 | -277.9 |
| near_n2_l4 | tt | -411.3 | -211.3 | -496.6 | +1233.0 | +5.9 | 0 | 0 | +119.8 |
| near_n3_l3 | tt | -68.2 | -175.8 | -871.5 | +1056.9 | -12.3 | 0 | 0 | -71.0 |
| near06_n2_l1 | tt | -261.4 | -26.3 | -131.5 | +377.5 | +15.4 | 0 | 0 | -26.3 |
| near06_n4_l2 | tt | -245.6 | -101.2 | -823.0 | +1132.4 | -28.6 | 0 | 0 | -66.0 |
| extracted | tt | -897.6 | -183.8 | -900.2 | +1031.7 | +5.8 | -394.7 | +57.1 | -1281.5 |

- area: Cox·shape(alpha1)·(A1 - A2), with A = W·(L - dL). Eqn 3 makes the
  drawn areas equal; the fitted 97 nm lost at the gate edges (tt) is a larger
  share of the shorter M1, so M2 keeps more gate.
- alpha: M2 is longer, so its VDSSAT is higher and its alpha closer to 1.
- width: Cox per area rises as the gate narrows, and M2 is the narrower device.
- overlap: Cov'·(W1 - W2), the term that the letter names and does not size
  for; M1 is the wider device.
- kit model: the kit model's Cgd over the eqn 2b form, from the fit's table.
- post-layout: the Cgd that the kit's `pre_layout=0` removes, about 0.24 fF
  per um of gate width at tt, so the wider M1 loses more.
- wiring: half the extracted coupling from each drain to the gate of M1 of its
  side, less that to the gate of M2.

At the started point the overlap (+1.03 fF at tt) and the area and alpha
terms (-0.90 and -0.18 fF) cancel to within 50 aF. The narrow-gate term of
the 0.41 um M2 (-0.90 fF) is left, and it carries 95 % of the lead. The
residual is 2.3 % of the Cgd of each side, so the started quad is not near
balance. The quad of the first plan (n = 2, 1.96/4 um) sat at 0.4 % at
vcm = 0.75 V when it was the started quad. The near-balanced quads reach
balance with an L2 0.5 to 3 % short of n·L1, and a prediction within 30 % of
such a residual needs each side's Cgd to about 0.1 %.

## The integrator

    python -m trodequad predict --cell --simulate
    python -m trodequad predict --cell --simulate --sizes tests/cases/integrator_off_optimum.sizes.toml

predict the started cell and the off-optimum cell at every corner, write
their netlists with the tool's own writer into build/runs/predict, run the
gm, noise and supply benches on them and print the comparison. Without
`--simulate` the command prints the predictions alone. It exits 1 when a
figure is more than 30 % off. tests/test_cell_prediction.py runs the same
comparisons on the committed netlists. The off-optimum cell is the
integrator's sizes file written by `trodequad size --start --n 2 --l1 4`, the
quad of the first plan with the same boosters, loads and CMFB.

The prediction (trodequad/cell_predict.py) takes the fit and the equations
only. vtune is the quad's VDS for 20 uS. Gm is the quad's at the bench's own
vtune. f1deg adds the quad's own phase, the booster lag (f/fu)(g_side/gm_cas),
with fu = gm_pair/(2π·C_comp), and the lag of the cascode's own gate
capacitance, ω(Cgs + Cgd)/gm_cas, because the booster moves that gate by the
side current over gm_cas. The drain-node loss is divided by the booster gain
and is second order. The noise adds in power the quad, the two boosters
through the noise gain g_side/Gm, the loads, the booster sinks' bias lines and
the bias network. The supply current adds the reference, the booster bias,
tail and legs, three times one quad side in the loads and the two CMFB tails,
with every mirror ratio from the sizes file. The devices outside the quad run
in saturation, the booster pair in weak and the cascodes in moderate
inversion, where the fit has no table, so their gm comes from the EKV
interpolation on the fit's µCox and slope factor.

Run on 2026-12-25, the started cell (predicted / simulated, deviation):

| corner | vtune | Gm at the bench's vtune | f1deg | noise at 1 MHz | supply |
|---|---|---|---|---|---|
| tt | 66.77 / 66.43 mV, +0.5 % | 19.90 / 20.00 uS, -0.5 % | 4.583 / 4.076 MHz, +12.4 % | 200.3 / 190.4 nV, +5.2 % | 85.02 / 86.85 uA, -2.1 % |
| ss_hot | 97.97 / 97.98 mV, -0.0 % | 20.00 / 20.00 uS, +0.0 % | 5.195 / 4.521 MHz, +14.9 % | 160.5 / 157.4 nV, +1.9 % | 83.75 / 84.57 uA, -1.0 % |
| ff_cold | 41.82 / 41.65 mV, +0.4 % | 19.92 / 20.00 uS, -0.4 % | 4.108 / 3.776 MHz, +8.8 % | 260.2 / 234.5 nV, +10.9 % | 85.93 / 89.56 uA, -4.1 % |

and the off-optimum cell:

| corner | vtune | Gm at the bench's vtune | f1deg | noise at 1 MHz | supply |
|---|---|---|---|---|---|
| tt | 67.81 / 67.60 mV, +0.3 % | 19.94 / 20.00 uS, -0.3 % | 4.143 / 3.688 MHz, +12.3 % | 252.1 / 238.3 nV, +5.8 % | 93.61 / 94.96 uA, -1.4 % |
| ss_hot | 99.74 / 99.84 mV, -0.1 % | 20.02 / 20.00 uS, +0.1 % | 4.727 / 4.122 MHz, +14.7 % | 198.0 / 193.2 nV, +2.5 % | 92.25 / 92.49 uA, -0.3 % |
| ff_cold | 42.16 / 42.14 mV, +0.1 % | 19.99 / 19.99 uS, -0.0 % | 3.676 / 3.374 MHz, +8.9 % | 334.3 / 299.3 nV, +11.7 % | 94.54 / 97.88 uA, -3.4 % |

Noise is in nV/sqrt(Hz). Every figure is within 30 %. The off-optimum cell
misses the noise row at ff_cold on its own bench (299.3 against 250), as the
plan's probe found for n = 2 at its own common mode. f1deg reads 9 to 15 % high because the model
leaves out the current that the booster's folding nodes lose to the sinks and
the pair (about 9 % of the pair's gm in an operating point read at tt on
2026-12-25 while the model was built) and the booster's
output resistance, so its booster is too fast. The noise reads high at
ff_cold because the pair's gm reads 3 to 11 % low there. The supply reads 1
to 4 % low because the mirrors follow W/L alone.

## Earlier attempts, kept as a record

Three attempts were run on 2026-12-24 on the sized and the off-optimum quads
of that day (the sized quad then at n = 2 and vcm = 0.75 V). The first two
came from a short script that was not kept, so they cannot be repeated:

1. Eqn 2b with one Cox for every width: the sized quad's residual came out a
   lag of 0.12 fF at tt where the simulation shows a lead of 0.38 fF.
2. The same with Cox corrected for width on a fit of widths 1 to 10 um: the
   off-optimum quad, whose fingers lie below 1 um, predicted a lag.
3. The calibration's width sweep extended down to 0.3 um: both quads within
   10 %, with residual errors of up to 41 aF.

The table of the kit model's Cgd (2026-12-25, still at vcm = 0.75 V) brought
the residual errors to 10 aF or less and added the quads near balance and
the extracted quad.
