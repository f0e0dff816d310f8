# an integrator sizes file whose [quad] header is never closed, so the netlist and bench writers refuse it as TOML
kit = "ihp-sg13g2"
cell = "tq_integrator"
vcm_v = 0.6
ibias_ua = 5

[quad
n = 3

[quad.m1]
w_um = 2.46
l_um = 3
units = 2
