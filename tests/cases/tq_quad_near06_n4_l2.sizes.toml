# near-balanced quad of the prediction check at vcm = 0.6 V: the letter's rule at n = 4 and L1 = 2 um with L2 2.75 % short
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 4
l2_ratio = 0.9725

[m1]
w_um = 2.4
l_um = 2
units = 2

[m2]
w_um = 0.6
l_um = 7.78
units = 2
