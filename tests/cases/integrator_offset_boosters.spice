* test stand-in for the integrator bench checks, with ideal elements
* the boosters are vcvs of gain 1e6 with input offsets vos_a and vos_b, which hold xa at vtune + vos_a and
* xb at vtune + vos_b. each quad side is g_side to vss and a gm of gm_per_volt times its drain voltage.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ vos_a=1.5m vos_b=-0.7m gain=1e6 g_side=50u gm_cascode=100u gm_per_volt=200u
rside_a xa vss {1/g_side}
rside_b xb vss {1/g_side}
bquad_a xa vss i = {gm_per_volt / 2} * v(xa) * (v(inp) - v(inn))
bquad_b xb vss i = {gm_per_volt / 2} * v(xb) * (v(inn) - v(inp))

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}

voffset_a ref_a vtune {vos_a}
voffset_b ref_b vtune {vos_b}
ebooster_a ga vss ref_a xa {gain}
ebooster_b gb vss ref_b xb {gain}

rbias ibias vss 100k
.ends tq_integrator
