* the wiring capacitors of tq_quad as signoff's extraction of 2026-12-25 gave them for the started sizes,
* written for the tests of predict --wiring; the devices are left out
.subckt tq_quad inp inn xa xb vss
Cw0 inn inp 1.98054e-14
Cw1 inn vss 1.12817e-14
Cw2 inn xa 1.4949e-16
Cw3 inn xb 2.021e-16
Cw4 inp vss 1.27993e-14
Cw5 inp xa 2.5579e-16
Cw6 inp xb 1.676e-16
Cw7 vss xa 1.46628e-14
Cw8 vss xb 1.49874e-14
Cw9 xa xb 2.50629e-14
.ends tq_quad
