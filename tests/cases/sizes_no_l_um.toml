kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2

[m1]
w_um = 4.4
units = 2

[m2]
w_um = 2.2
l_um = 8.0
units = 2
