# n = 1: M2 equal to M1, so the quad has no output
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 1

[m1]
w_um = 3.92
l_um = 4
units = 2

[m2]
w_um = 3.92
l_um = 4
units = 2
