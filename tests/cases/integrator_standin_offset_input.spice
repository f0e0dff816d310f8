* test stand-in with ideal elements, for the offset bench checks
* the differential quad current is gm * (vid - vos) with gm = gm_per_volt * vtune * (1 + curve * vtune), split
* evenly between the sides, so the output current is nulled at vid = vos exactly. with curve = 0 the vtune search
* lands on its target exactly. the drains sit at cascodes held by vcvs boosters.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ gm_per_volt=200u curve=0 vos=0 gain=1e6 gm_cascode=100u
bquad_a xa vss i = {gm_per_volt / 2} * v(vtune) * (1 + {curve} * v(vtune)) * (v(inp) - v(inn) - {vos})
bquad_b xb vss i = -{gm_per_volt / 2} * v(vtune) * (1 + {curve} * v(vtune)) * (v(inp) - v(inn) - {vos})

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}
ebooster_a ga vss vtune xa {gain}
ebooster_b gb vss vtune xb {gain}

gbias ibias vss ibias vss 10u
.ends tq_integrator
