* test input: tq_quad with L2 = 10 um, longer than the rule's n*L1 = 8 um on purpose,
* so Cgd2 exceeds Cgd1 and the residual phase is a clear lead
.subckt tq_quad inp inn xa xb vss
XM1a_1 xa inp vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1b_1 xb inn vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1a_2 xa inp vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM1b_2 xb inn vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XM2a_1 xa inn vss vss sg13_lv_nmos w=1.1u l=10u ng=1
XM2b_1 xb inp vss vss sg13_lv_nmos w=1.1u l=10u ng=1
XM2a_2 xa inn vss vss sg13_lv_nmos w=1.1u l=10u ng=1
XM2b_2 xb inp vss vss sg13_lv_nmos w=1.1u l=10u ng=1
.ends tq_quad
