# n = 1e9 over the sizes of an n = 2 quad
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 1e9

[m1]
w_um = 3.92
l_um = 4
units = 2

[m2]
w_um = 1.96
l_um = 8
units = 2
