# Prediction check on the quad

The specification asks that the tool's predicted Gm, 1-degree frequency and
noise agree with ngspice within 30 %, on the sized cell and on a deliberately
off-optimum one. This report holds that check for the bare quad and, in The
integrator below, for the integrator cell on its schematic.

    python -m trodequad predict --extracted build/extracted/tq_quad.spice

prints the tables below on standard output and exits 1 when a comparison
misses. The figures here are from its run of 2026-12-25 on the committed fits,
sizes and netlists, in a clean clone of the repository after `.ci/run` had
built it and drawn the sized quad, and `signoff extract
signoff/tq_integrator.toml tq_quad` had extracted it. The 123 comparisons took
9.3 s, and none missed. It runs every quad at the quad bench's common mode,
the committed design's vcm = 0.5 V, with the fit of that common mode, and
refuses a fit of another. tests/test_prediction.py runs the same
comparisons, with its own extraction of a freshly drawn layout.

## The quads

| quad | sizes file | n | M1 finger / L | M2 finger / L | residual at tt |
|---|---|---|---|---|---|
| sized | design/tq_integrator.sizes.toml | 3.05 | 1.28 / 3.13 um | 0.42 / 9.55 um | -1432 aF |
| off_optimum | tests/cases/tq_quad_off_optimum.sizes.toml | 2 | 1.9 / 4 um | 0.95 / 8 um | -824 aF |
| near_n2_l1 | tests/cases/tq_quad_near_n2_l1.sizes.toml | 2 | 0.6 / 1 um | 0.3 / 1.99 um | -133 aF |
| near_n4_l2 | tests/cases/tq_quad_near_n4_l2.sizes.toml | 4 | 1.2 / 2 um | 0.3 / 7.84 um | -587 aF |
| near_n2_l4 | tests/cases/tq_quad_near_n2_l4.sizes.toml | 2 | 1.96 / 4 um | 0.98 / 7.94 um | -174 aF |
| near_n3_l3 | tests/cases/tq_quad_near_n3_l3.sizes.toml | 3 | 1.26 / 3 um | 0.42 / 8.82 um | -451 aF |
| near06_n2_l1 | tests/cases/tq_quad_near06_n2_l1.sizes.toml | 2 | 0.6 / 1 um | 0.3 / 1.98 um | -100 aF |
| near06_n4_l2 | tests/cases/tq_quad_near06_n4_l2.sizes.toml | 4 | 1.2 / 2 um | 0.3 / 7.78 um | -384 aF |
| near05_n2_l1 | tests/cases/tq_quad_near05_n2_l1.sizes.toml | 2 | 0.6 / 1 um | 0.3 / 1.95 um | -0.6 aF |
| near05_n4_l2 | tests/cases/tq_quad_near05_n4_l2.sizes.toml | 4 | 1.2 / 2 um | 0.3 / 7.67 um | -11.7 aF |

The residual is the simulated one of the same run. Every quad has two units a
side. The sized quad is that of the sizing flow's chosen point
(doc/sizing.rst); the off-optimum quad is written by `trodequad size --start
--n 2 --l1 4`, the quad of the first plan.
The plan moved to n = 3 and vcm = 0.6 V because its probe of the whole cell
found no point at n = 2 and vcm = 0.75 V that meets the binding rows at
20 uS, and a lower overdrive and a larger n cut the noise gain of the
boosters (TrodeQuadSizer architecture, First operating point and Budgets).

The near-balanced quads take the letter's rule with L2 shortened by
`l2_ratio`. The near_ quads were balanced at vcm = 0.75 V and the near06_
quads at 0.6 V, the common modes of earlier plans, and are kept as they were;
at 0.5 V their residuals lie between 22 and 597 aF in size (table below). The two near05_ quads were
balanced at 0.5 V by tests/cases/near_balance.py, which steps `l2_ratio`
along the 10 nm grid of L2 and keeps the step of the least residual at the
worst corner (0.975 and 0.95875), and tests/test_prediction.py holds them
under 0.5 % of the Cgd of one M1 side at every corner. Both are a lead at tt
and ss_hot and a lag at ff_cold.

## Conditions

The simulation is the quad bench (benches/quad.sp) at each corner of the
limits file: drains held at VDS by sources, gates driven by balanced inputs
around vcm = 0.5 V, and VDS found by the bounded secant search for
Gm = 20 uS. At that VDS, templates/quad_point.sp.j2 reads the signed phase at
10 MHz, from which the residual Cgd1 - Cgd2 = -Gm·tan(phase)/(2π·10 MHz)
follows, and the input-referred noise at 1 MHz. The 1-degree frequency is the
bench's. A quad near balance may not reach 1 degree below 10 GHz, where the
bench's sweep ends and then prints its end, so the near-balanced quads are
compared on their residual instead.

The prediction takes the bench's VDS and uses the fit and the equations only:

- Gm by eqn 2a with the fitted µCox of each length and width, taken at the
  VDS from the fit's table of gm/VDS;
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
by its deviation and corner (for the residual, the error in aF and the
deviation):

| quad | gm | 1-degree frequency | residual | noise |
|---|---|---|---|---|
| sized | -0.2 % (ff_cold) | -1.0 % (ff_cold) | -11.0 aF, +0.8 % (ff_cold) | +0.9 % (ff_cold) |
| off_optimum | +0.0 % (tt) | -3.0 % (ff_cold) | -22.6 aF, +3.1 % (ff_cold) | +0.2 % (ff_cold) |
| near_n2_l1 | +1.8 % (ss_hot) | not compared | -0.6 aF, +0.4 % (ss_hot) | +1.5 % (ff_cold) |
| near_n4_l2 | -0.0 % (tt) | not compared | +5.1 aF, -0.9 % (ff_cold) | +0.6 % (ff_cold) |
| near_n2_l4 | +0.0 % (tt) | not compared | -12.2 aF, +55.3 % (ff_cold) | -0.2 % (ss_hot) |
| near_n3_l3 | +0.2 % (ss_hot) | not compared | -10.2 aF, +3.1 % (ff_cold) | +0.9 % (ff_cold) |
| near06_n2_l1 | +1.8 % (ss_hot) | not compared | -0.7 aF, +0.6 % (ss_hot) | +1.5 % (ff_cold) |
| near06_n4_l2 | -0.0 % (tt) | not compared | +5.0 aF, -1.5 % (ff_cold) | +0.6 % (ff_cold) |
| near05_n2_l1 | +1.8 % (ss_hot) | not compared | -0.9 aF, +3.5 % (ss_hot) | +1.5 % (ff_cold) |
| near05_n4_l2 | -0.0 % (tt) | not compared | +4.8 aF, +6.6 % (ff_cold) | +0.6 % (ff_cold) |

The largest share of an allowed error is 12 % (near_n2_l4's residual at
ff_cold, 12.2 aF off a residual of 22 aF). Every predicted residual has the
simulated sense, the lags of the near05_ quads at ff_cold included. The case
that missed before, near_n3_l3 at ff_cold, sat within 4 aF of balance at vcm
= 0.6 V with the wrong sense; at 0.5 V it is a lead of 330 aF and is met, so
its listed miss was dropped.

The residuals of the near-balanced quads, in aF, a lead negative:

| quad | tt predicted | tt simulated | ss_hot predicted | ss_hot simulated | ff_cold predicted | ff_cold simulated |
|---|---|---|---|---|---|---|
| near_n2_l1 | -132.5 | -132.8 | -145.6 | -145.0 | -117.0 | -117.4 |
| near_n4_l2 | -582.6 | -586.9 | -594.0 | -597.0 | -544.0 | -549.1 |
| near_n2_l4 | -185.2 | -174.4 | -392.9 | -383.6 | -34.4 | -22.1 |
| near_n3_l3 | -461.3 | -450.8 | -590.9 | -581.3 | -340.4 | -330.2 |
| near06_n2_l1 | -99.5 | -99.8 | -115.9 | -115.2 | -80.8 | -81.2 |
| near06_n4_l2 | -379.8 | -383.9 | -406.6 | -409.4 | -324.4 | -329.4 |
| near05_n2_l1 | -0.4 | -0.6 | -26.6 | -25.7 | +27.7 | +27.4 |
| near05_n4_l2 | -7.9 | -11.7 | -63.1 | -65.3 | +78.1 | +73.2 |

With the table of the kit model's Cgd the errors of the residual are 12.2 aF
or less on every quad and corner (near_n2_l4 at ff_cold). The eqn 2b form
alone leaves out the kit-model part of the table further down, which reaches
115 aF (the sized quad at ss_hot).

## The extracted quad

The same comparison on signoff's extraction of the sized quad, as signoff
simulates it (devices with `pre_layout=0` and the extracted wiring), then with
its wiring dropped, then also with `pre_layout=1`:

| quad | corner | f1deg predicted | f1deg simulated | residual predicted | residual simulated |
|---|---|---|---|---|---|
| extracted | tt | 31.21 MHz | 31.39 MHz | -1779 aF | -1770 aF |
| extracted | ss_hot | 30.78 MHz | 30.83 MHz | -1807 aF | -1802 aF |
| extracted | ff_cold | 31.43 MHz | 31.69 MHz | -1765 aF | -1754 aF |
| extracted, no wiring | tt | 30.18 MHz | 30.35 MHz | -1840 aF | -1831 aF |
| extracted, no wiring | ss_hot | 29.78 MHz | 29.82 MHz | -1868 aF | -1863 aF |
| extracted, no wiring | ff_cold | 30.38 MHz | 30.63 MHz | -1825 aF | -1815 aF |
| extracted, pre_layout=1, no wiring | tt | 38.53 MHz | 38.80 MHz | -1441 aF | -1432 aF |
| extracted, pre_layout=1, no wiring | ss_hot | 37.12 MHz | 37.19 MHz | -1498 aF | -1494 aF |
| extracted, pre_layout=1, no wiring | ff_cold | 39.74 MHz | 40.13 MHz | -1396 aF | -1385 aF |

The last three rows give the schematic's figures again (38.80, 37.19 and
40.13 MHz by `signoff sim signoff/tq_integrator.toml quad --schematic`), so
the extracted devices differ from the schematic's by the flag alone. The
simulated f1deg of the first three rows equal the quad_f1deg figures of the
`signoff run signoff/tq_integrator.toml` of the same clean clone's `.ci/run`
(31.39, 30.83 and 31.69 MHz). After that run, .ci/run holds `trodequad predict
--sizes design/tq_integrator.sizes.toml --post-layout --wiring ... --against
build/signoff/tq_integrator/spec/values.csv` to those figures within 30 %. The
cause and its consequence for the extraction are in doc/quad.rst.

## Which terms set the residual

The residual split into its parts, in aF (both sides of a quad counted by
units; a negative residual is a lead):

| quad | corner | area | alpha | width | overlap | kit model | post-layout | wiring | residual |
|---|---|---|---|---|---|---|---|---|---|
| sized | tt | -1079.4 | -363.7 | -988.8 | +1075.6 | -84.9 | +0.0 | +0.0 | -1441.0 |
| sized | ss_hot | -1092.8 | -620.5 | -711.1 | +1041.3 | -115.4 | +0.0 | +0.0 | -1498.5 |
| sized | ff_cold | -1048.2 | -214.2 | -1220.6 | +1115.6 | -28.2 | +0.0 | +0.0 | -1395.6 |
| off_optimum | tt | -1139.3 | -386.4 | -488.2 | +1188.2 | -17.2 | +0.0 | +0.0 | -842.9 |
| near_n2_l1 | tt | -328.1 | -42.2 | -140.2 | +375.2 | +2.8 | +0.0 | +0.0 | -132.5 |
| near_n4_l2 | tt | -584.3 | -181.8 | -877.9 | +1125.6 | -64.2 | +0.0 | +0.0 | -582.6 |
| near_n2_l4 | tt | -553.4 | -373.0 | -457.4 | +1225.7 | -27.1 | +0.0 | +0.0 | -185.2 |
| near_n3_l3 | tt | -206.2 | -321.1 | -906.0 | +1050.6 | -78.6 | +0.0 | +0.0 | -461.3 |
| near06_n2_l1 | tt | -296.2 | -41.9 | -138.9 | +375.2 | +2.4 | +0.0 | +0.0 | -99.5 |
| near06_n4_l2 | tt | -388.9 | -179.9 | -870.2 | +1125.6 | -66.4 | +0.0 | +0.0 | -379.8 |
| near05_n2_l1 | tt | -200.7 | -41.1 | -135.1 | +375.2 | +1.3 | +0.0 | +0.0 | -0.4 |
| near05_n4_l2 | tt | -30.8 | -176.3 | -856.2 | +1125.6 | -70.3 | +0.0 | +0.0 | -7.9 |
| extracted | tt | -1079.4 | -363.7 | -988.8 | +1075.6 | -84.9 | -399.0 | +60.8 | -1779.2 |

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

At the sized point the overlap (+1.08 fF at tt) and the area term (-1.08 fF)
cancel to within 4 aF. The width term (-0.99 fF), set by the narrow 0.42 um
gate of M2 less the smaller rise of the wider M1, and the alpha term (-0.36
fF) are left, and the width term carries 69 % of the lead at tt (47 % at
ss_hot, where alpha carries 41 %). At 0.5 V the alpha term is about twice that of the start point at 0.6 V
(-0.18 fF), because VDS lies nearer VDSSAT. The start point's quad (n = 3,
1.23/3 um) held -0.94 fF at 0.6 V, and the quad of the first plan (n = 2,
1.96/4 um) 0.4 % of its side's Cgd at 0.75 V, both in the runs of this check
of 2026-12-25 and 2026-12-24 when each was committed. The near-balanced quads reach
balance with an L2 0.5 to 3 % short of n·L1, and a prediction within 30 % of
such a residual needs each side's Cgd to about 0.1 %.

## The integrator

    python -m trodequad predict --cell --simulate
    python -m trodequad predict --cell --simulate --sizes tests/cases/integrator_off_optimum.sizes.toml

predict the sized cell and the off-optimum cell at every corner, write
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

Run on 2026-12-25 in the clean clone of the prediction check above, the sized
cell at vcm = 0.5 V with the fit of 0.5 V (predicted / simulated, deviation):

| corner | vtune | Gm at the bench's vtune | f1deg | noise at 1 MHz | supply |
|---|---|---|---|---|---|
| tt | 66.97 / 66.85 mV, +0.2 % | 19.96 / 20 uS, -0.2 % | 6.13 / 5.389 MHz, +13.8 % | 147.5 / 142.8 nV, +3.3 % | 74.99 / 77.71 uA, -3.5 % |
| ss_hot | 101.8 / 102.1 mV, -0.2 % | 20.04 / 20 uS, +0.2 % | 7.352 / 6.318 MHz, +16.4 % | 120.6 / 121 nV, -0.3 % | 74.31 / 75.73 uA, -1.9 % |
| ff_cold | 40.76 / 40.48 mV, +0.7 % | 19.86 / 20 uS, -0.7 % | 5.365 / 4.841 MHz, +10.8 % | 189.1 / 172.5 nV, +9.6 % | 75.33 / 79.93 uA, -5.8 % |

and the off-optimum cell, at its vcm of 0.6 V with the fit of 0.6 V:

| corner | vtune | Gm at the bench's vtune | f1deg | noise at 1 MHz | supply |
|---|---|---|---|---|---|
| tt | 67.46 / 67.6 mV, -0.2 % | 20.04 / 20 uS, +0.2 % | 4.142 / 3.688 MHz, +12.3 % | 252.1 / 238.3 nV, +5.8 % | 93.45 / 94.96 uA, -1.6 % |
| ss_hot | 99.37 / 99.84 mV, -0.5 % | 20.09 / 20 uS, +0.5 % | 4.728 / 4.122 MHz, +14.7 % | 197.6 / 193.2 nV, +2.3 % | 92.13 / 92.49 uA, -0.4 % |
| ff_cold | 42.23 / 42.14 mV, +0.2 % | 19.96 / 19.99 uS, -0.2 % | 3.696 / 3.374 MHz, +9.5 % | 335.1 / 299.3 nV, +11.9 % | 94.58 / 97.88 uA, -3.4 % |

Noise is in nV/sqrt(Hz). Every figure is within 30 %. The off-optimum cell
misses the noise row at ff_cold on its own bench (299.3 against 250), as the
plan's probe found for n = 2 at its own common mode. f1deg reads 10 to 16 % high because the model
leaves out the current that the booster's folding nodes lose to the sinks and
the pair (about 9 % of the pair's gm in an operating point read at tt on
2026-12-25 while the model was built) and the booster's
output resistance, so its booster is too fast. The noise reads high at
ff_cold because the pair's gm reads 3 to 11 % low there (a figure of the
start point's operating point, not read again at the sized one). The supply
reads 0.4 to 5.8 % low because the mirrors follow W/L alone; at the sized point
the loads also carry 7.8 % more than the replica law gives (the listed miss
trodequad:miss:supply_load_branches).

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
