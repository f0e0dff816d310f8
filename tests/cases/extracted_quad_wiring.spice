* the wiring capacitors of tq_quad from the extraction of `signoff run signoff/tq_integrator.toml` of 2026-12-25 on the
* started sizes (n = 3), written for the tests of predict --wiring; the devices are left out
.subckt tq_quad inp inn xa xb vss
Cw0 inn inp 2.13384e-14
Cw1 inn vss 9.87779e-15
Cw2 inn xa 1.0369e-16
Cw3 inn xb 1.3906e-16
Cw4 inp vss 1.20471e-14
Cw5 inp xa 1.9229e-16
Cw6 inp xb 1.1338e-16
Cw7 vss xa 1.5806e-14
Cw8 vss xb 1.61393e-14
Cw9 xa xb 2.73055e-14
.ends tq_quad
