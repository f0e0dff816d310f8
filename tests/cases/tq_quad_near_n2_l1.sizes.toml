# quad of the prediction check, near balance at the first plan's vcm = 0.75 V: the letter's rule at n = 2 and L1 = 1 um with L2 0.5 % short
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2
l2_ratio = 0.995

[m1]
w_um = 1.2
l_um = 1
units = 2

[m2]
w_um = 0.6
l_um = 1.99
units = 2
