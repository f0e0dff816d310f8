* test stand-in with ideal elements, for the noise and tune bench checks
* each quad side is a noiseless vccs of gm_per_volt / 2 times vtune, and r_side from each drain to vss is the only
* noise source. the boosters are vcvs and the cascodes and the ibias load vccs, none of which adds noise.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ r_side=100k gain=1e6 gm_cascode=100u gm_per_volt=200u
bquad_a xa vss i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
bquad_b xb vss i = {gm_per_volt / 2} * v(vtune) * (v(inn) - v(inp))
rside_a xa vss {r_side}
rside_b xb vss {r_side}

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}
ebooster_a ga vss vtune xa {gain}
ebooster_b gb vss vtune xb {gain}

gbias ibias vss ibias vss 10u
.ends tq_integrator
