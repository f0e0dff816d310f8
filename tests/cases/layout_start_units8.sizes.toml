# written by python -m trodequad size --start --n 2 --l1 4 --units 8 --cell tq_quad from design/sg13g2_lv_fit_vcm0.6.toml on 2026-12-25; regenerate it rather than edit it
# predicted VDS for 20 uS: tt 54.3 mV, ss_hot 79.7 mV, ff_cold 34.1 mV
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2

# each side of the quad repeats its unit `units` times; the finger width is w_um / units
[m1]
w_um = 4.8
l_um = 4
units = 8

[m2]
w_um = 2.4
l_um = 8
units = 8
