* test stand-in for the integrator bench checks, with ideal elements
* each booster is a transconductance into an rc (dc gain set by gain, unity-gain frequency by fu).
* the cascodes are transconductances of gm_cascode. each quad side is g_side to vss and a gm of gm_per_volt
* times its drain voltage, with no capacitance, so the phase of gm comes from the boosters alone.
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ fu=100meg gain=1e5 gm_booster=1m g_side=50u gm_cascode=100u gm_per_volt=200u
rside_a xa vss {1/g_side}
rside_b xb vss {1/g_side}
bquad_a xa vss i = {gm_per_volt / 2} * v(xa) * (v(inp) - v(inn))
bquad_b xb vss i = {gm_per_volt / 2} * v(xb) * (v(inn) - v(inp))

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}

gbooster_a ga vss xa vtune {gm_booster}
rbooster_a ga vss {gain / gm_booster}
cbooster_a ga vss {gm_booster / (6.283185307179586 * fu)}
gbooster_b gb vss xb vtune {gm_booster}
rbooster_b gb vss {gain / gm_booster}
cbooster_b gb vss {gm_booster / (6.283185307179586 * fu)}

rbias ibias vss 100k
.ends tq_integrator
