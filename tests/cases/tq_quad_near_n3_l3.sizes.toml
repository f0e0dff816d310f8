# quad of the prediction check, near balance at the first plan's vcm = 0.75 V: the letter's rule at n = 3 and L1 = 3 um with L2 2 % short
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 3
l2_ratio = 0.98

[m1]
w_um = 2.52
l_um = 3
units = 2

[m2]
w_um = 0.84
l_um = 8.82
units = 2
