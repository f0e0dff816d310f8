# written by python -m trodequad size --start --units 4 --cell tq_quad from design/sg13g2_lv_fit_vcm0.6.toml on 2026-12-25; regenerate it rather than edit it
# predicted VDS for 20 uS: tt 45.8 mV, ss_hot 67.2 mV, ff_cold 28.7 mV
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 3

# each side of the quad repeats its unit `units` times; the finger width is w_um / units
[m1]
w_um = 3.6
l_um = 3
units = 4

[m2]
w_um = 1.2
l_um = 9
units = 4
