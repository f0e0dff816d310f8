# L2 at 0.75 n L1, a deliberate offset from the letter's rule
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2
l2_ratio = 0.75
[m1]
w_um = 3.92
l_um = 4
units = 2

[m2]
w_um = 1.96
l_um = 6
units = 2
