# Reproduction of the letter's Table 2

The cross-coupled triode quad of "Gate-drain capacitance compensation technique for triode MOS transconductors" (Klumperink, Electronics Letters, 1990) is simulated in ngspice-45 on the letter's own SPICE level-3 card (Table 1), and the 1-degree frequencies of Table 2 are compared with the letter. This checks the deck, the measurement and the equation module on a case with a published answer before the same flow is used on the IHP SG13G2 devices.

## Circuit

The deck is rendered from templates/letter_quad.sp.j2 by `trodequad.letter`. M1a and M2a share the drain `xa`, M1b and M2b share `xb`, and each M2 is driven from the opposite gate. Both drains are held at VDS by voltage sources, and the sources and the bulk are at ground. The gates sit at VCM = 2.5 V and are driven by +v_in/2 and -v_in/2 (AC magnitude 0.5 at 0 and 180 degrees). The output is the difference of the two drain-source currents, i_out1 - i_out2.

| device | W | L | AD, AS | PD, PS | NRD, NRS | model |
| --- | --- | --- | --- | --- | --- | --- |
| M1a, M1b | 50 µm | 10 µm | 750 µm² | 130 µm | 0.04 | `nch1`, TOX = 25 nm |
| M2a, M2b | W1/n | n·L1 | W2·15 µm | 2·(W2 + 15 µm) | 0.04·n | `nch2`, TOX = `tox2` |

M2 follows eqn 3. Its drain and source diffusions keep the 15 µm length of M1 (AD/W) in a rectangular layout, so the areas and perimeters scale with W2 and the number of squares grows by n. The uncompensated pair is M1a and M1b alone.

M2 has its own model card whose TOX is the parameter `tox2`. It is set 1 % above and 1 % below 25 nm, which is the letter's random TOX mismatch (DTOX in Table 1), and the lower of the two 1-degree frequencies is reported. KP is given on the card, so TOX2 moves the capacitances of M2 and leaves its gm alone. In a probe of 2026-12-24, which read the runs that `trodequad.letter.reproduce` returns, the thicker oxide on M2 was the worse case at every n and VDS. The probe was not kept.

## Model parameters

Every model parameter of Table 1 has a level-3 equivalent in ngspice-45 and is on both cards with the letter's value. WD is not part of the original Berkeley level-3 model, but ngspice accepts it and applies it as Weff = W - 2·WD. The test reads each parameter back from the loaded model, so a parameter that ngspice dropped or renamed would be caught. Reading a value back shows that ngspice stored it, not that the model uses it. ngspice keeps the given DELTA as `input_delta` and reports a scaled value under `delta`.

| Table 1 | in the deck |
| --- | --- |
| LEVEL, VTO, KP, GAMMA, PHI, LD, WD, TOX, NSUB, NFS, XJ, VMAX, DELTA, THETA, ETA, KAPPA | model card, as given |
| RSH, JS, PB, CJ, MJ, CJSW, MJSW, CGSO, CGDO, CGBO | model card, as given |
| W, L, AD, AS, PD, PS, NRD, NRS | instance line of M1 |
| DTOX (1 %) | not a model parameter, applied as TOX2 = 25 nm ± 1 % on the M2 card |

## Measurement

An AC sweep from 100 Hz to 10 GHz at 100 points per decade is run for each parameter set. The phase of i_out1 - i_out2 is unwrapped, and the 1-degree frequency is the first crossing of 1 degree of its departure from the value at 100 Hz. A sweep that never reaches 1 degree fails the run. In the probe of 2026-12-24 named above, all 27 departures (`shift_deg` of every run) were lags.

The parameter sets are run by `trodequad.spice.run_batch` with `alterparam` and `reset`, in two ngspice processes: the uncompensated pair at three VDS, and the quad at 24 sets (n, VDS and TOX2, with W2, L2, AD2, PD2 and NRD2 as parameters). Between TOX2 at +1 % and -1 % the operating-point Cgd of M2 moves by 2 %, which shows that the model-card parameter is re-read on `reset`.

## Results

The results come from `trodequad reproduce --timing`, run on 2026-12-24, and give the 1-degree frequency in MHz.

| row | VDS = 0.01 V |  |  | VDS = 0.1 V |  |  | VDS = 1 V |  |  |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
|  | ngspice | letter | ratio | ngspice | letter | ratio | ngspice | letter | ratio |
| uncompensated | 0.0266 | 0.026 | 1.02 | 0.270 | 0.27 | 1.00 | 4.49 | 3.5* | 1.28 |
| n = 2 | 0.830 | 0.59 | 1.41 | 8.45 | 6.0 | 1.41 | 163 | 35* | 4.67 |
| n = 3 | 0.489 | 0.38 | 1.29 | 4.98 | 3.9 | 1.28 | 89.8 | 22* | 4.08 |
| n = 5 | 0.248 | 0.23 | 1.08 | 2.53 | 2.3 | 1.10 | 43.2 | 12* | 3.60 |
| n = 10 | 0.107 | 0.10 | 1.07 | 1.09 | 1.1 | 0.99 | 18.0 | 6.1* | 2.95 |

\* limited by non-quasi-static effects in the letter.

The uncompensated pair at VDS = 0.1 V lands on the letter's 0.27 MHz, and the test holds it within 20 %. Eqns 2a and 2b with Weff = W - 2·WD, Leff = L - 2·LD, KP, the level-3 VDSSAT of 1.487 V and CGDO·W predict 0.307 MHz for the same pair, so ngspice gives 0.880 of the prediction (the test allows 25 %). Cgd agrees within 0.1 % (318.7 fF in ngspice against 318.9 fF), and the difference is all in gm (31.05 µS against 35.29 µS). The ngspice values are the `cgd1` and `gm1` of that run, read in the same probe. Eqn 2a has no mobility reduction, while THETA in level 3 lowers the triode gm by 1/(1 + THETA·(VGS - VT))², which is 0.884 at the 1.84 V overdrive of this bias.

All rows at VDS = 0.01 V and 0.1 V are within a factor of 1.41 of the letter. The compensated rows at VDS = 1 V are 2.95 to 4.67 times the letter's values. These are the entries marked as limited by non-quasi-static behaviour, and the level-3 model is quasi-static, so ngspice sees only the residual Cgd difference there and reports a higher frequency.

## Residual Cgd difference

At low VDS the compensation is limited by what is left of Cgd1 - Cgd2. Eqn 3 equalises the drawn gate areas, but LD and WD do not scale with n, so (W1 - 2·WD)(L1 - 2·LD) is not equal to (W1/n - 2·WD)(n·L1 - 2·LD). The overlap CGDO·W adds CGDO·(W1 - W2) on the side of M1, and the TOX mismatch adds about 1 % of the intrinsic Cgd. All three make Cgd1 larger. The shares below are of Cgd1 at VDS = 0.1 V, from `trodequad.letter.cgd_shares`.

| n | gate area of M2 after LD, WD | LD, WD share | overlap share | TOX 1 % share |
| --- | --- | --- | --- | --- |
| 2 | 461.4 µm² | 0.54 % | 0.94 % | 0.98 % |
| 3 | 451.3 µm² | 2.69 % | 1.25 % | 0.98 % |
| 5 | 426.5 µm² | 7.93 % | 1.51 % | 0.98 % |
| 10 | 359.2 µm² | 22.17 % | 1.69 % | 0.98 % |

M1 has 464.0 µm² after LD and WD. From n = 3 on, the LD and WD share is larger than the TOX mismatch and sets the result, which is why the improvement over the uncompensated pair falls from about 31 times at n = 2 to about 4 times at n = 10.

## Batch timing

The eight sets at VDS = 0.1 V (four n, TOX2 at +1 % and -1 %) were timed in one ngspice process against eight processes of one set each, best of three. Two runs of the command gave 57.8 ms and 55.9 ms in one process against 145.8 ms and 115.2 ms in eight processes. The 1-degree frequencies of the two ways were identical.

The S/N column of Table 2 follows from eqn 4 and is printed by `trodequad equations`.
