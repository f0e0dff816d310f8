# quad of the prediction check, near balance at the first plan's vcm = 0.75 V: the first started quad (n = 2, L1 = 4 um) with L2 0.75 % short
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2
l2_ratio = 0.9925

[m1]
w_um = 3.92
l_um = 4
units = 2

[m2]
w_um = 1.96
l_um = 7.94
units = 2
