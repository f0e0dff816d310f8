# M2 wider and shorter than M1
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2

[m1]
w_um = 3.92
l_um = 4
units = 2

[m2]
w_um = 7.84
l_um = 2
units = 2
