# near-balanced quad of the prediction check at vcm = 0.5 V: the letter's rule at n = 2 and L1 = 1 um with L2 2.5 % short; written by tests/cases/near_balance.py
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2
l2_ratio = 0.975

[m1]
w_um = 1.2
l_um = 1
units = 2

[m2]
w_um = 0.6
l_um = 1.95
units = 2
