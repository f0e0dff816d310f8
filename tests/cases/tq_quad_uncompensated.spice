* tq_quad with M2a and M2b left out: the uncompensated pair, M1 of the first estimate (2 units of 2.2/4 um)
.subckt tq_quad inp inn xa xb vss
XM1a_1 xa inp vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1b_1 xb inn vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1a_2 xa inp vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1b_2 xb inn vss vss sg13_lv_nmos w=2.2u l=4u ng=1
.ends tq_quad
