* test stand-in with ideal elements, for the noise and tune bench checks
* each quad side is a vccs of gm / 2, gm = (gm_per_volt * vtune + gm_volts / vtune) * exp(-vtune / v_fall), beside
* g_side. a booster is a vcvs of gain_high for vtune in [gain_from, gain_to) and gain_low elsewhere, with one pole
* at f_pole, and takes an input offset of vos_a or vos_b for vtune in [offset_from, offset_to).
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
+ gm_per_volt=200u gm_volts=0 v_fall=1e3 g_side=50u gm_cascode=100u
+ gain_high=1e3 gain_low=100 gain_from=0 gain_to=1 f_pole=1e12
+ vos_a=0 vos_b=0 offset_from=0 offset_to=0
bquad_a xa vss i = 0.5 * ({gm_per_volt} * v(vtune) + {gm_volts} / v(vtune)) * exp(-v(vtune) / {v_fall}) * (v(inp) - v(inn))
bquad_b xb vss i = 0.5 * ({gm_per_volt} * v(vtune) + {gm_volts} / v(vtune)) * exp(-v(vtune) / {v_fall}) * (v(inn) - v(inp))
gside_a xa vss xa vss {g_side}
gside_b xb vss xb vss {g_side}

gcascode_a outn xa ga xa {gm_cascode}
gcascode_b outp xb gb xb {gm_cascode}

* gain and offset windows on vtune
bgain gain vss v = v(vtune) >= {gain_from} && v(vtune) < {gain_to} ? {gain_high} : {gain_low}
boffset_a ref_a vss v = v(vtune) + (v(vtune) >= {offset_from} && v(vtune) < {offset_to} ? {vos_a} : 0)
boffset_b ref_b vss v = v(vtune) + (v(vtune) >= {offset_from} && v(vtune) < {offset_to} ? {vos_b} : 0)

bbooster_a open_a vss v = v(gain) * (v(ref_a) - v(xa))
bbooster_b open_b vss v = v(gain) * (v(ref_b) - v(xb))
gpole_a ga vss ga open_a 1m
gpole_b gb vss gb open_b 1m
cpole_a ga vss {1m / (6.283185307179586 * f_pole)}
cpole_b gb vss {1m / (6.283185307179586 * f_pole)}

gbias ibias vss ibias vss 10u
.ends tq_integrator
