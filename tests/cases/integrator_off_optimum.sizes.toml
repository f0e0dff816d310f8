# written by python -m trodequad size --start --n 2 --l1 4 from design/sg13g2_lv_fit_vcm0.6.toml on 2026-12-25; regenerate it rather than edit it
# predicted VDS for 20 uS: tt 67.8 mV, ss_hot 99.8 mV, ff_cold 42.1 mV
# output node 3.183 pF, a unity-gain frequency of 1.000 MHz at 20 uS
kit = "ihp-sg13g2"
cell = "tq_integrator"
vcm_v = 0.6
ibias_ua = 5

# each side of the quad repeats its unit `units` times; the finger width is w_um / units
[quad]
n = 2

[quad.m1]
w_um = 3.8
l_um = 4
units = 2

[quad.m2]
w_um = 1.9
l_um = 8
units = 2

# copies of one unit of each quad side that bias the loads
[replica]
units = 1

# every other device: w_um over all units, each unit of ng fingers
[device.cascode]
w_um = 2
l_um = 0.5
units = 2

[device.load]
w_um = 10
l_um = 4
units = 2

[device.load_cascode]
w_um = 10
l_um = 1

[device.load_bias_follower]
w_um = 4
l_um = 1

[device.load_bias_sink]
w_um = 0.5
l_um = 4

[device.cmfb_pair]
w_um = 8
l_um = 2

[device.cmfb_mirror]
w_um = 2
l_um = 4

[device.bias_unit]
w_um = 1
l_um = 4

# per output, 4 plates
[device.capacitor]
w_um = 90.96
l_um = 22.74
units = 4

[booster.bias]
w_um = 2
l_um = 2
ng = 4

[booster.tail]
w_um = 12
l_um = 2
ng = 24

[booster.pair]
w_um = 80
l_um = 0.3
ng = 8

[booster.sink]
w_um = 20.4
l_um = 4
ng = 17

[booster.cascode]
w_um = 5
l_um = 0.5
ng = 5

[booster.mirror]
w_um = 3
l_um = 5

[booster.mirror_upper]
w_um = 5
l_um = 0.5

[booster.leg]
w_um = 0.5
l_um = 2

[booster.replica_sink]
w_um = 1.2
l_um = 4

[booster.replica_cascode]
w_um = 1
l_um = 0.5

[booster.cascode_diode]
w_um = 0.45
l_um = 10

[booster.zero]
w_um = 1
l_um = 3.5

[booster.decouple]
w_um = 10
l_um = 5
ng = 2

[booster.compensation]
w_um = 8
l_um = 8
