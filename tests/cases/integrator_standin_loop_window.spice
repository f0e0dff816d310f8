* test stand-in with ideal elements, for the decisions of the loop bench
* each output settles through g_out and c_out towards its own level, vcm + shift + split on outp and vcm + shift - split
* on outn, so the output mean settles at vcm + shift. gm is gm_per_volt times vtune; gm_per_volt=0 opens the loop.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ shift=0 split=0 gm_per_volt=200u g_out=10u c_out=1p
bgm_p vss outp i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
bgm_n outn vss i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))

blevel_p level_p vss v = v(vcm) + {shift} + {split}
blevel_n level_n vss v = v(vcm) + {shift} - {split}
rout_p outp level_p {1 / g_out}
rout_n outn level_n {1 / g_out}
cout_p outp vss {c_out}
cout_n outn vss {c_out}

rbias ibias vss 100k
.ends tq_integrator
