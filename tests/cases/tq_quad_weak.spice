* test input: a quad whose units (W = 0.3 um, L = 10 um) cannot reach 20 uS per side
* anywhere inside the vds search bounds of benches/quad.sp
.subckt tq_quad inp inn xa xb vss
XM1a_1 xa inp vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM1b_1 xb inn vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM1a_2 xa inp vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM1b_2 xb inn vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM2a_1 xa inn vss vss sg13_lv_nmos w=0.3u l=10u ng=1
XM2b_1 xb inp vss vss sg13_lv_nmos w=0.3u l=10u ng=1
.ends tq_quad
