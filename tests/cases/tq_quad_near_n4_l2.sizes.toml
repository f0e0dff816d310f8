# quad of the prediction check, near balance at the first plan's vcm = 0.75 V: the letter's rule at n = 4 and L1 = 2 um with L2 2 % short
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 4
l2_ratio = 0.98

[m1]
w_um = 2.4
l_um = 2
units = 2

[m2]
w_um = 0.6
l_um = 7.84
units = 2
