# near-balanced quad of the prediction check at vcm = 0.5 V: the letter's rule at n = 4 and L1 = 2 um with L2 4.125 % short; written by tests/cases/near_balance.py
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 4
l2_ratio = 0.95875

[m1]
w_um = 2.4
l_um = 2
units = 2

[m2]
w_um = 0.6
l_um = 7.67
units = 2
