# Prediction check on the quad

The specification asks that the tool's predicted Gm, 1-degree frequency and
noise agree with ngspice within 30 %, on the sized cell and on a deliberately
off-optimum one. This report holds that check for the bare quad. The
integrator cell, with its boosters, loads, CMFB and supply current, has no
prediction yet, and the pending rows trodequad:proof:prediction_sized and
trodequad:proof:prediction_off_optimum stay open for it.

    python -m trodequad predict --extracted build/extracted/tq_quad.spice

prints the tables below on standard output and exits 1 when a comparison
misses. The figures here are from its run of 2026-12-25 on the committed fit,
sizes and netlists, with the extracted netlist that `signoff extract
signoff/tq_integrator.toml tq_quad` wrote that day from the layout of the
started sizes. The 87 comparisons took 13.9 s and none missed.
tests/test_prediction.py runs the same comparisons, with its own extraction
of a freshly drawn layout.

## The quads

| quad | sizes file | n | M1 finger / L | M2 finger / L | residual at tt |
|---|---|---|---|---|---|
| sized | design/tq_quad.sizes.toml | 2 | 1.96 / 4 um | 0.98 / 8 um | -372 aF, 0.40 % of Cgd1 |
| off_optimum | tests/cases/tq_quad_off_optimum.sizes.toml | 3 | 0.9 / 2 um | 0.3 / 6 um | -453 aF |
| near_n2_l1 | tests/cases/tq_quad_near_n2_l1.sizes.toml | 2 | 0.6 / 1 um | 0.3 / 1.99 um | -22 aF, 0.30 % |
| near_n4_l2 | tests/cases/tq_quad_near_n4_l2.sizes.toml | 4 | 1.2 / 2 um | 0.3 / 7.84 um | -85 aF, 0.30 % |
| near_n2_l4 | tests/cases/tq_quad_near_n2_l4.sizes.toml | 2 | 1.96 / 4 um | 0.98 / 7.94 um | +324 aF, 0.35 % |
| near_n3_l3 | tests/cases/tq_quad_near_n3_l3.sizes.toml | 3 | 1.26 / 3 um | 0.42 / 8.82 um | +182 aF, 0.41 % |

Every quad has two units a side. The sized and the off-optimum quads are
written by `trodequad size --start` (the second with `--n 3 --l1 2`). The four
near-balanced quads take the letter's rule with L2 shortened by `l2_ratio`
(0.995, 0.98, 0.9925 and 0.98) until the residual is under 0.5 % of the Cgd of
one M1 side, which tests/test_prediction.py holds at every corner. Two of them
are leads and two are lags.

## Conditions

The simulation is the quad bench (benches/quad.sp) at each corner of the
limits file: drains held at VDS by sources, gates driven by balanced inputs
around vcm = 0.75 V, and VDS found by the bounded secant search for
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

The furthest comparison of each quad, as a share of its allowed error:

| quad | gm | 1-degree frequency | residual | noise |
|---|---|---|---|---|
| sized | +2.8 % (ff_cold) | -2.3 % (ss_hot) | -10.2 aF, +2.8 % (ff_cold) | -2.8 % (ff_cold) |
| off_optimum | +2.5 % (ff_cold) | +4.5 % (ff_cold) | +8.0 aF, -1.8 % (tt) | -2.2 % (ff_cold) |
| near_n2_l1 | +2.4 % (ff_cold) | not compared | -0.6 aF, +2.7 % (tt) | -1.6 % (ff_cold) |
| near_n4_l2 | +3.3 % (ff_cold) | not compared | +2.6 aF, -3.0 % (tt) | -3.0 % (ff_cold) |
| near_n2_l4 | +2.8 % (ff_cold) | not compared | -9.6 aF, -3.0 % (tt) | -2.8 % (ff_cold) |
| near_n3_l3 | +2.5 % (ff_cold) | not compared | -9.2 aF, -5.0 % (tt) | -2.3 % (ff_cold) |

Every predicted residual has the simulated sense. The residuals of the
near-balanced quads, in aF, a lead negative:

| quad | tt predicted | tt simulated | ss_hot predicted | ss_hot simulated | ff_cold predicted | ff_cold simulated |
|---|---|---|---|---|---|---|
| near_n2_l1 | -22.4 | -21.8 | -16.3 | -15.6 | -24.2 | -23.6 |
| near_n4_l2 | -82.6 | -85.2 | -71.6 | -73.5 | -76.6 | -79.5 |
| near_n2_l4 | +314.6 | +324.2 | +255.4 | +264.3 | +372.0 | +382.3 |
| near_n3_l3 | +173.1 | +182.3 | +145.6 | +154.3 | +212.9 | +222.3 |

The eqn 2b form alone, without the kit model's table, is the residual less
its kit-model part in the table further down. It misses the simulated residual
at tt by -24.0 aF (sized), -10.8 aF (near_n2_l1), +20.7 aF (near_n4_l2),
-19.8 aF (near_n2_l4) and -17.7 aF (near_n3_l3), because it overstates every
device's Cgd by 0.3 to 1.3 % and by a different share at each length and VDS.
With the table the errors are 10 aF or less on every quad and corner.

## The extracted quad

The same comparison on signoff's extraction of the started sizes, as signoff
simulates it (devices with `pre_layout=0` and the extracted wiring), then with
its wiring dropped, then also with `pre_layout=1`:

| quad | corner | f1deg predicted | f1deg simulated | residual predicted | residual simulated |
|---|---|---|---|---|---|
| extracted | tt | 70.13 MHz | 70.41 MHz | -798.6 aF | -789.2 aF |
| extracted | ss_hot | 70.11 MHz | 71.00 MHz | -791.1 aF | -782.6 aF |
| extracted | ff_cold | 70.09 MHz | 69.08 MHz | -814.7 aF | -804.4 aF |
| extracted, no wiring | tt | 64.45 MHz | 64.65 MHz | -869.0 aF | -859.6 aF |
| extracted, no wiring | ss_hot | 64.38 MHz | 65.15 MHz | -861.5 aF | -853.0 aF |
| extracted, no wiring | ff_cold | 64.51 MHz | 63.52 MHz | -885.1 aF | -874.8 aF |
| extracted, pre_layout=1, no wiring | tt | 146.7 MHz | 149.2 MHz | -381.7 aF | -372.4 aF |
| extracted, pre_layout=1, no wiring | ss_hot | 138.4 MHz | 141.6 MHz | -400.8 aF | -392.3 aF |
| extracted, pre_layout=1, no wiring | ff_cold | 155.0 MHz | 155.1 MHz | -368.4 aF | -358.2 aF |

The last three rows give the schematic's figures again, so the extracted
devices differ from the schematic's by the flag alone. The simulated f1deg of
the first three rows are the quad_f1deg figures of the `signoff run` of CI.
After that run, .ci/run holds `trodequad predict --sizes
design/tq_quad.sizes.toml --post-layout --wiring ... --against
build/signoff/tq_integrator/spec/values.csv` to those figures within 30 %.
The cause and its consequence for the extraction are in doc/quad.rst.

## Which terms set the residual

The residual split into its parts, in aF (both sides of a quad counted by
units; a negative residual is a lead):

| quad | corner | area | alpha | width | overlap | kit model | post-layout | wiring | residual |
|---|---|---|---|---|---|---|---|---|---|
| sized | tt | -1004.2 | -114.9 | -519.7 | +1242.4 | +14.7 | 0 | 0 | -381.7 |
| sized | ss_hot | -999.9 | -199.4 | -436.1 | +1202.5 | +32.1 | 0 | 0 | -400.8 |
| sized | ff_cold | -1010.4 | -61.5 | -593.8 | +1288.0 | +9.2 | 0 | 0 | -368.4 |
| off_optimum | tt | -615.2 | -49.8 | -532.6 | +760.6 | -8.1 | 0 | 0 | -445.0 |
| near_n2_l1 | tt | -272.4 | -13.9 | -126.7 | +380.3 | +10.2 | 0 | 0 | -22.4 |
| near_n4_l2 | tt | -358.0 | -53.8 | -793.6 | +1141.0 | -18.1 | 0 | 0 | -82.6 |
| near_n2_l4 | tt | -309.2 | -113.3 | -515.6 | +1242.4 | +10.2 | 0 | 0 | +314.6 |
| near_n3_l3 | tt | +32.8 | -91.6 | -841.6 | +1064.9 | +8.5 | 0 | 0 | +173.1 |
| extracted | tt | -1004.2 | -114.9 | -519.7 | +1242.4 | +14.7 | -487.2 | +70.4 | -798.6 |

- area: Cox·shape(alpha1)·(A1 - A2), with A = W·(L - dL). Eqn 3 makes the
  drawn areas equal; the fitted 87 nm lost at the gate edges (tt) is a larger
  share of the shorter M1, so M2 keeps more gate.
- alpha: M2 is longer, so its VDSSAT is higher and its alpha closer to 1.
- width: Cox per area rises as the gate narrows, and M2 is the narrower device.
- overlap: Cov'·(W1 - W2), the term that the letter names and does not size
  for; M1 is the wider device.
- kit model: the kit model's Cgd over the eqn 2b form, from the fit's table.
- post-layout: the Cgd that the kit's `pre_layout=0` removes, about 0.25 fF
  per um of gate width, so the wider M1 loses more.
- wiring: half the extracted coupling from each drain to the gate of M1 of its
  side, less that to the gate of M2.

At the started point the overlap and the area terms are the two largest and
nearly cancel (+1.24 against -1.00 fF at tt). The narrow-gate term, about
half their size, sets the sign. The residual is about 0.4 % of the Cgd of each
side, so a prediction within 30 % needs each side's Cgd to about 0.1 %.

## Earlier attempts, kept as a record

Three attempts were run on 2026-12-24 on the sized and the off-optimum quads.
The first two came from a short script that was not kept, so they cannot be
repeated:

1. Eqn 2b with one Cox for every width: the sized quad's residual came out a
   lag of 0.12 fF at tt where the simulation shows a lead of 0.38 fF.
2. The same with Cox corrected for width on a fit of widths 1 to 10 um: the
   off-optimum quad, whose fingers lie below 1 um, predicted a lag.
3. The calibration's width sweep extended down to 0.3 um: both quads within
   10 %, with residual errors of up to 41 aF.

The table of the kit model's Cgd (2026-12-25) brought the residual errors to
10 aF or less and added the quads near balance and the extracted quad.
