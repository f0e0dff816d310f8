* tq_quad with M2a and M2b left out: the uncompensated pair, M1 as in design/tq_quad.sizes.toml
.subckt tq_quad inp inn xa xb vss
XM1a_1 xa inp vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1b_1 xb inn vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1a_2 xa inp vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1b_2 xb inn vss vss sg13_lv_nmos w=2.2u l=4u ng=1
.ends tq_quad
