# the quad's sizes under the integrator's name
kit = "ihp-sg13g2"
cell = "tq_integrator"
n = 2

[m1]
w_um = 3.92
l_um = 4
units = 2

[m2]
w_um = 1.96
l_um = 8
units = 2
