* test stand-in with ideal elements, for the integrator bench checks
* the differential quad current is gm_per_volt * vtune * vid, split evenly between the sides and passed by ideal
* cascodes. each output has r_out to vcm, and a cmfb of g_cmfb on each output acts on the output mean only.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ gm_per_volt=200u r_out=10meg g_cmfb=1m gain=1e6 gm_cascode=100u
bquad_a xa vss i = {gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))
bquad_b xb vss i = -{gm_per_volt / 2} * v(vtune) * (v(inp) - v(inn))

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}
ebooster_a ga vss vtune xa {gain}
ebooster_b gb vss vtune xb {gain}

* output resistance and common-mode feedback
rout_p outp vcm {r_out}
rout_n outn vcm {r_out}
bcmfb_p outp vss i = {g_cmfb} * ((v(outp) + v(outn)) / 2 - v(vcm))
bcmfb_n outn vss i = {g_cmfb} * ((v(outp) + v(outn)) / 2 - v(vcm))

gbias ibias vss ibias vss 10u
.ends tq_integrator
