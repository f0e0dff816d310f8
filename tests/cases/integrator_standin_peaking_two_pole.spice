* test stand-in with ideal elements, for the peaking figures of the integrator bench
* each booster loop holds its drain at vtune through two poles, loop gain gain_a / ((1 + s / (2 pi f1_a)) (1 + s / (2 pi f2_a)))
* on side a and the same with _b on side b. the cmfb loop holds the output mean at vcm through gain_cm with poles
* f1_cm and f2_cm, the second of them at the outputs. gm is gm_per_volt times vtune.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ gain_a=1000 f1_a=10k f2_a=10meg gain_b=1000 f1_b=10k f2_b=10meg
+ gain_cm=1000 f1_cm=10k f2_cm=10meg gm_per_volt=200u g_unit=1m

* booster loops
gerror_a vss pole_a vtune xa {gain_a * g_unit}
rpole_a pole_a vss {1 / g_unit}
cpole_a pole_a vss {g_unit / (6.283185307179586 * f1_a)}
gdrain_a vss xa pole_a vss {g_unit}
rdrain_a xa vss {1 / g_unit}
cdrain_a xa vss {g_unit / (6.283185307179586 * f2_a)}

gerror_b vss pole_b vtune xb {gain_b * g_unit}
rpole_b pole_b vss {1 / g_unit}
cpole_b pole_b vss {g_unit / (6.283185307179586 * f1_b)}
gdrain_b vss xb pole_b vss {g_unit}
rdrain_b xb vss {1 / g_unit}
cdrain_b xb vss {g_unit / (6.283185307179586 * f2_b)}

* output stage
bgm_p vss outp i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
bgm_n outn vss i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
rout_p outp vss {1 / g_unit}
rout_n outn vss {1 / g_unit}
cout_p outp vss {g_unit / (6.283185307179586 * f2_cm)}
cout_n outn vss {g_unit / (6.283185307179586 * f2_cm)}

* cmfb loop
bcmfb_error vss pole_cm i = {gain_cm * g_unit} * (v(vcm) - (v(outp) + v(outn)) / 2)
rpole_cm pole_cm vss {1 / g_unit}
cpole_cm pole_cm vss {g_unit / (6.283185307179586 * f1_cm)}
gcmfb_p vss outp pole_cm vss {g_unit}
gcmfb_n vss outn pole_cm vss {g_unit}

rbias ibias vss 100k
.ends tq_integrator
