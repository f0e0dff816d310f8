* test stand-in with ideal elements, for the common-mode error of the integrator bench
* the cmfb is an ideal loop of gain loop_gain that settles the output mean at vcm * loop_gain / (1 + loop_gain) + offset.
* gm is gm_per_volt times vtune, each output has g_out and c_out to vss, and the drains xa and xb follow vtune exactly.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ loop_gain=50 offset=0 gm_per_volt=200u g_out=1u c_out=1p
bgm_p vss outp i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
bgm_n outn vss i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
gload_p outp vss outp vss {g_out}
gload_n outn vss outn vss {g_out}
cload_p outp vss {c_out}
cload_n outn vss {c_out}

* the offset enters ahead of the loop, scaled by 1 + loop_gain so that it reaches the mean unchanged
bcmfb_p vss outp i = {g_out} * ({loop_gain} * (v(vcm) - (v(outp) + v(outn)) / 2) + {offset} * (1 + {loop_gain}))
bcmfb_n vss outn i = {g_out} * ({loop_gain} * (v(vcm) - (v(outp) + v(outn)) / 2) + {offset} * (1 + {loop_gain}))

exa xa vss vtune vss 1
exb xb vss vtune vss 1
rbias ibias vss 100k
.ends tq_integrator
