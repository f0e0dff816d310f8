* test input: a quad of 0.3/10 um units, M1 two a side and M2 one a side, that cannot reach
* Gm = 20 uS anywhere inside the vds search bounds of benches/quad.sp
.subckt tq_quad inp inn xa xb vss
XM1a_1 xa inp vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM1b_1 xb inn vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM1a_2 xa inp vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM1b_2 xb inn vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM2a_1 xa inn vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM2b_1 xb inp vss vss sg13_lv_nmos w=0.3u l=10u ng=1
.ends tq_quad
