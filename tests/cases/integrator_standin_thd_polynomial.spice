* test stand-in with ideal elements, for the thd bench checks
* the differential quad current is gm_per_volt * vtune * (vid + c2 * vid^2 - k * vid^3), split evenly between the
* sides, and the drains sit at cascodes held by vcvs boosters, so the output current has no other distortion.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ gm_per_volt=200u c2=0 k=0 gain=1e6 gm_cascode=100u
bquad_a xa vss i = {gm_per_volt / 2} * v(vtune) * ((v(inp) - v(inn)) + {c2} * (v(inp) - v(inn)) * (v(inp) - v(inn))
+ - {k} * (v(inp) - v(inn)) * (v(inp) - v(inn)) * (v(inp) - v(inn)))
bquad_b xb vss i = -{gm_per_volt / 2} * v(vtune) * ((v(inp) - v(inn)) + {c2} * (v(inp) - v(inn)) * (v(inp) - v(inn))
+ - {k} * (v(inp) - v(inn)) * (v(inp) - v(inn)) * (v(inp) - v(inn)))

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}
ebooster_a ga vss vtune xa {gain}
ebooster_b gb vss vtune xb {gain}

gbias ibias vss ibias vss 10u
.ends tq_integrator
