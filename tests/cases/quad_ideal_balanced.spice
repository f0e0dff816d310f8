* a quad of ideal transconductors, 20 uS and no capacitance, for the quad bench's sweep-end case;
* each side draws 20 uS times its own gate, as M1a and M1b would
.subckt tq_quad inp inn xa xb vss
gside_a xa vss inp vss 20u
gside_b xb vss inn vss 20u
.ends tq_quad
