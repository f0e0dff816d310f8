# written by python -m trodequad size --start --units 4 from design/sg13g2_lv_fit.toml on 2026-12-25; regenerate it rather than edit it
# predicted VDS for 20 uS: tt 69.9 mV, ss_hot 99.3 mV, ff_cold 45.7 mV
kit = "ihp-sg13g2"
cell = "tq_quad"
n = 2

# each side of the quad repeats its unit `units` times; the finger width is w_um / units
[m1]
w_um = 3.92
l_um = 4
units = 4

[m2]
w_um = 1.96
l_um = 8
units = 4
