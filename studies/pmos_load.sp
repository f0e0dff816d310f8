pmos load study: output conductance of a plain mirror-biased load at 17 uA

* one mirror for each length, w = 2 l; the loads sit at vcm = 0.75 V and 10 mV above
.subckt load_pair d1 d2 vdd w=1u l=0.5u
iref g 0 17u
xref g g vdd vdd sg13_lv_pmos w={w} l={l} ng=1
xload1 d1 g vdd vdd sg13_lv_pmos w={w} l={l} ng=1
xload2 d2 g vdd vdd sg13_lv_pmos w={w} l={l} ng=1
.ends load_pair

vdd vdd 0 {vdd}
x05 a05 b05 vdd load_pair w=1u l=0.5u
x1 a1 b1 vdd load_pair w=2u l=1u
x2 a2 b2 vdd load_pair w=4u l=2u
x4 a4 b4 vdd load_pair w=8u l=4u
va05 a05 0 0.75
vb05 b05 0 0.76
va1 a1 0 0.75
vb1 b1 0 0.76
va2 a2 0 0.75
vb2 b2 0 0.76
va4 a4 0 0.75
vb4 b4 0 0.76

.control
set num_threads=1
op
let gds_l05_us = abs(i(va05) - i(vb05)) / 0.01 * 1e6
let gds_l1_us = abs(i(va1) - i(vb1)) / 0.01 * 1e6
let gds_l2_us = abs(i(va2) - i(vb2)) / 0.01 * 1e6
let gds_l4_us = abs(i(va4) - i(vb4)) / 0.01 * 1e6
let id_l4_ua = abs(i(va4)) * 1e6
let gain_l4 = 20 / gds_l4_us
print gds_l05_us gds_l1_us gds_l2_us gds_l4_us id_l4_ua gain_l4
.endc

.end
