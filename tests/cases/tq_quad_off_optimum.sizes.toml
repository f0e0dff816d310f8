# written by python -m trodequad size --start --n 3 --l1 2 from design/sg13g2_lv_fit.toml on 2026-12-24; regenerate it rather than edit it
# predicted VDS for 20 uS: tt 64.6 mV, ss_hot 91.2 mV, ff_cold 42.9 mV
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 3

# each side of the quad repeats its unit `units` times; the finger width is w_um / units
[m1]
w_um = 1.8
l_um = 2
units = 2

[m2]
w_um = 0.6
l_um = 6
units = 2
