kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2

[m1]
w_um = 4.4
l_um = 4.0
units = 2
