# the tt corner of design/sg13g2_lv_fit.toml (written by python -m trodequad calibrate on 2026-12-25, in 19 s), with the nmos cov spot predicted at 3.270498e-15 F, 3.0010 % above the simulation; written by tests/cases/fit_cases.py
# single sg13_lv devices at |VGS| = 0.75 V, nmos source and bulk at ground, pmos source and bulk at vdd
# per-length tables at W = 2 um, per-width tables at L = 4 um and VDS = 100 mV
# gamma_saturation at VDSSAT + 150 mV of each length, the VDS in saturation_vds_v

kit = "ihp-sg13g2"
vgs_v = 0.75
width_um = 2.0
width_length_um = 4.0
point_vds_mv = 100.0
lengths_um = [1.0, 2.0, 4.0, 6.0, 8.0, 10.0]
vds_mv = [0.0, 10.0, 25.0, 50.0, 100.0, 150.0, 200.0, 250.0]
widths_um = [0.3, 0.5, 1.0, 2.0, 4.4, 10.0]
cgd_widths_um = [0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 4.4, 10.0]
cgd_lengths_um = [1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0]
cgd_vds_mv = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 75.0, 100.0, 150.0, 250.0]

[corner.tt]
process = "tt"
temp_c = 27.0
vdd_v = 1.2

[corner.tt.nmos]
# gate and overlap capacitance
cox_f_per_m2 = 0.01215128
cox_dl_um = 0.08669365
cox_residual = 0.003135879
cov_f_per_m = 6.338625e-10
# per length
mu_cox_a_per_v2 = [0.0003859367, 0.0003891681, 0.0003897191, 0.0003893168, 0.0003888008, 0.0003882835]
mu_cox_residual = [0.02394715, 0.02679814, 0.02934819, 0.0311281, 0.0323982, 0.03342901]
vth_v = [0.2516715, 0.229081, 0.21232, 0.2040504, 0.1986443, 0.1946594]
vdssat_v = [0.4000247, 0.4174757, 0.430096, 0.4361962, 0.4401417, 0.4430307]
vov_v = [0.4881071, 0.5162056, 0.5372729, 0.5478833, 0.5549599, 0.5602821]
gds_slope = [1.209395, 1.193456, 1.192062, 1.193576, 1.195174, 1.196666]
gds_residual = [0.01147183, 0.004900568, 0.003252775, 0.003160044, 0.003223153, 0.003306184]
vdssat_cdg_v = [0.8057944, 0.8637717, 0.9085498, 0.93343, 0.9510469, 0.9647622]
cdg_residual = [0.01676652, 0.0193594, 0.01951281, 0.01908171, 0.0186495, 0.01826658]
cdg_model_vdssat_residual = [0.2690666, 0.2518699, 0.2403924, 0.2353711, 0.2323375, 0.230222]
cgd_model_vdssat_residual = [0.08017685, 0.04095669, 0.03098163, 0.02913208, 0.02786628, 0.02690157]
gamma_saturation = [0.8392829, 0.8266859, 0.820052, 0.817589, 0.816263, 0.8154346]
saturation_vds_v = [0.5500247, 0.5674757, 0.580096, 0.5861962, 0.5901417, 0.5930307]
# per width
width_mu_cox_a_per_v2 = [0.0003760049, 0.0003828747, 0.0003878203, 0.0003900478, 0.0003913672, 0.0003923251]
width_vth_v = [0.2009979, 0.2105967, 0.2152409, 0.21232, 0.2009131, 0.1814736]
width_vdssat_v = [0.4352738, 0.4297073, 0.4273993, 0.430096, 0.4388015, 0.4533087]
width_cov_f_per_m = [6.404557e-10, 6.37353e-10, 6.35026e-10, 6.338625e-10, 6.33228e-10, 6.329317e-10]
width_cox_f_per_m2 = [0.01254219, 0.01235094, 0.01220929, 0.01214359, 0.01211732, 0.0121178]
width_flicker_kf_v2_m2 = [3.990491e-22, 4.068413e-22, 4.154801e-22, 4.236859e-22, 4.349834e-22, 4.503725e-22]
# drain junction per VDS
junction_area_f_per_m2 = [0.0009994036, 0.000994513, 0.0009873707, 0.0009759537, 0.0009547508, 0.0009354278, 0.0009177, 0.0009013426]
junction_sidewall_f_per_m = [2.585955e-11, 2.575658e-11, 2.560608e-11, 2.536504e-11, 2.491592e-11, 2.450473e-11, 2.412559e-11, 2.3774e-11]
junction_gate_f_per_m = [3.074758e-11, 3.064842e-11, 3.050258e-11, 3.026669e-11, 2.981855e-11, 2.939729e-11, 2.899871e-11, 2.86197e-11]
# noise per length (rows) and VDS above 0 (columns)
noise_factor = [
  [1.038001, 1.058437, 1.097495, 1.199715, 1.350735, 1.592056, 2.022513],
  [1.036699, 1.055839, 1.092131, 1.185457, 1.318467, 1.517347, 1.841609],
  [1.035852, 1.054164, 1.088731, 1.176776, 1.300329, 1.480525, 1.760725],
  [1.035479, 1.053413, 1.087204, 1.172926, 1.292454, 1.465247, 1.729771],
  [1.035264, 1.052958, 1.086264, 1.170546, 1.287612, 1.455976, 1.711549],
  [1.035134, 1.052656, 1.085612, 1.168868, 1.284193, 1.449462, 1.698935],
]
noise_factor_gds0 = [
  [1.013599, 0.995876, 0.9666599, 0.9098719, 0.8561301, 0.8066889, 0.7634365],
  [1.013724, 0.9970249, 0.9694818, 0.915866, 0.8649309, 0.8175926, 0.7750039],
  [1.013806, 0.9977698, 0.9713049, 0.9197155, 0.8705757, 0.8247022, 0.7830236],
  [1.013861, 0.99813, 0.9721582, 0.9214877, 0.8731546, 0.8279381, 0.7867051],
  [1.013917, 0.9983782, 0.9727173, 0.9226233, 0.8747934, 0.8299858, 0.7890334],
  [1.013983, 0.9985817, 0.9731435, 0.9234627, 0.8759927, 0.8314768, 0.790725],
]
flicker_kf_v2_m2 = [
  [4.068252e-22, 3.999529e-22, 3.891094e-22, 3.695849e-22, 3.526342e-22, 3.373893e-22, 3.230135e-22],
  [4.431281e-22, 4.357019e-22, 4.239965e-22, 4.027854e-22, 3.845106e-22, 3.691422e-22, 3.560926e-22],
  [4.665088e-22, 4.584803e-22, 4.461172e-22, 4.236859e-22, 4.04207e-22, 3.878354e-22, 3.745776e-22],
  [4.778738e-22, 4.688272e-22, 4.55964e-22, 4.328816e-22, 4.127929e-22, 3.95829e-22, 3.821375e-22],
  [4.886204e-22, 4.758725e-22, 4.622587e-22, 4.386187e-22, 4.181001e-22, 4.007284e-22, 3.86686e-22],
  [5.067384e-22, 4.826272e-22, 4.672058e-22, 4.428256e-22, 4.219309e-22, 4.042301e-22, 3.898987e-22],
]
flicker_exponent = [
  [1.0, 0.9999998, 0.9999999, 0.9999999, 1.0, 1.0, 1.0],
  [1.000001, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0],
  [1.00002, 1.000003, 1.0, 1.0, 1.0, 1.0, 1.0],
  [1.000222, 1.000044, 1.000009, 1.000003, 1.000001, 1.000001, 1.0],
  [1.001349, 1.000217, 1.000055, 1.000015, 1.000006, 1.000004, 1.000002],
  [1.005123, 1.000822, 1.000208, 1.000053, 1.000024, 1.000013, 1.000009],
]
flicker_corner_hz = [
  [1829.825, 11563.88, 47105.9, 195199.9, 454006.8, 830438.4, 1320158.0],
  [471.7339, 2980.185, 12133.96, 50249.86, 116909.4, 214501.1, 344530.5],
  [118.8798, 750.7872, 3055.535, 12644.46, 29403.63, 53950.19, 86805.89],
  [52.8268, 333.4119, 1356.554, 5611.47, 13044.79, 23930.13, 38509.84],
  [29.77132, 187.2189, 761.4291, 3148.799, 7318.298, 13422.98, 21601.02],
  [19.2926, 119.7124, 486.2753, 2010.291, 4671.441, 8567.166, 13786.32],
]
# gate-drain capacitance over eqn 2b, by width, length and VDS, with pre_layout = 1 and 0
cgd_ratio = [
  [
    [0.985059, 0.987326, 0.989559, 0.991755, 0.993905, 0.996003, 0.99804, 1.00096, 1.00538, 1.01164, 0.999821],
    [0.982144, 0.984399, 0.986621, 0.988803, 0.990941, 0.993026, 0.995051, 0.997956, 1.00236, 1.00882, 1.0013],
    [0.980917, 0.983174, 0.985398, 0.987584, 0.989725, 0.991815, 0.993846, 0.996764, 1.0012, 1.00782, 1.00249],
    [0.980005, 0.98223, 0.984423, 0.986576, 0.988685, 0.990742, 0.99274, 0.99561, 0.999975, 1.0065, 1.00249],
    [0.97977, 0.981988, 0.984172, 0.986318, 0.98842, 0.99047, 0.992464, 0.995328, 0.999693, 1.00627, 1.00316],
    [0.979832, 0.982012, 0.984158, 0.986265, 0.988329, 0.99034, 0.992295, 0.995102, 0.999377, 1.00582, 1.00312],
    [0.980069, 0.982218, 0.984332, 0.986408, 0.988439, 0.990418, 0.99234, 0.995099, 0.999295, 1.0056, 1.003],
    [0.98033, 0.982452, 0.984541, 0.986589, 0.988593, 0.990545, 0.99244, 0.995157, 0.999286, 1.00547, 1.00287],
  ],
  [
    [0.982658, 0.984891, 0.987088, 0.989245, 0.991352, 0.993404, 0.99539, 0.998226, 1.00247, 1.00825, 0.994211],
    [0.979842, 0.982066, 0.984253, 0.986398, 0.988495, 0.990535, 0.992511, 0.995335, 0.999579, 1.00557, 0.996066],
    [0.978672, 0.980898, 0.98309, 0.985239, 0.987341, 0.989387, 0.991371, 0.994209, 0.99849, 1.00466, 0.997468],
    [0.977826, 0.980022, 0.982182, 0.984301, 0.986371, 0.988387, 0.990339, 0.993132, 0.997345, 1.00344, 0.997705],
    [0.97763, 0.979819, 0.981972, 0.984084, 0.986148, 0.988158, 0.990107, 0.992896, 0.997114, 1.00328, 0.998508],
    [0.977738, 0.97989, 0.982006, 0.98408, 0.986107, 0.98808, 0.989992, 0.992726, 0.996858, 1.0029, 0.99863],
    [0.978003, 0.980124, 0.982209, 0.984252, 0.986248, 0.988189, 0.990068, 0.992757, 0.996813, 1.00273, 0.998607],
    [0.978283, 0.980379, 0.982438, 0.984455, 0.986423, 0.988338, 0.990191, 0.992839, 0.99683, 1.00264, 0.998549],
  ],
  [
    [0.983956, 0.98618, 0.988367, 0.990511, 0.992604, 0.994639, 0.996606, 0.99941, 1.00359, 1.00913, 0.993903],
    [0.981291, 0.983507, 0.985684, 0.987819, 0.989902, 0.991927, 0.993886, 0.996678, 1.00086, 1.00664, 0.996068],
    [0.980202, 0.982421, 0.984603, 0.986742, 0.988832, 0.990864, 0.992831, 0.99564, 0.999858, 1.00582, 0.997646],
    [0.979442, 0.981632, 0.983784, 0.985893, 0.987952, 0.989954, 0.991891, 0.994656, 0.998808, 1.00471, 0.998063],
    [0.979295, 0.981477, 0.983622, 0.985725, 0.987778, 0.989776, 0.99171, 0.994473, 0.998631, 1.00461, 0.99897],
    [0.979456, 0.981602, 0.983711, 0.985776, 0.987793, 0.989753, 0.99165, 0.99436, 0.998435, 1.0043, 0.999202],
    [0.979751, 0.981867, 0.983944, 0.985979, 0.987964, 0.989893, 0.991759, 0.994421, 0.998422, 1.00416, 0.999243],
    [0.980052, 0.982142, 0.984194, 0.986202, 0.988161, 0.990063, 0.991902, 0.994525, 0.998462, 1.00409, 0.999228],
  ],
  [
    [0.981753, 0.983952, 0.986112, 0.988227, 0.99029, 0.992291, 0.994223, 0.996967, 1.00103, 1.00627, 0.989747],
    [0.97913, 0.981321, 0.983473, 0.985579, 0.987632, 0.989625, 0.991549, 0.994285, 0.998352, 1.00384, 0.992095],
    [0.978066, 0.980261, 0.982418, 0.984529, 0.98659, 0.98859, 0.990524, 0.993277, 0.997387, 1.00307, 0.99378],
    [0.977337, 0.979504, 0.981631, 0.983713, 0.985744, 0.987716, 0.989619, 0.99233, 0.996379, 1.00201, 0.994323],
    [0.977208, 0.979368, 0.981489, 0.983566, 0.985591, 0.987559, 0.989461, 0.992171, 0.996228, 1.00194, 0.995303],
    [0.977393, 0.979517, 0.981602, 0.983643, 0.985632, 0.987563, 0.98943, 0.992088, 0.996065, 1.00167, 0.995627],
    [0.977703, 0.979797, 0.981852, 0.983862, 0.98582, 0.987721, 0.989556, 0.992169, 0.996074, 1.00156, 0.995725],
    [0.978014, 0.980083, 0.982112, 0.984096, 0.986029, 0.987903, 0.989713, 0.992287, 0.996129, 1.00151, 0.995752],
  ],
  [
    [0.983319, 0.985513, 0.987667, 0.989776, 0.991831, 0.993825, 0.995748, 0.998477, 1.00251, 1.00765, 0.990682],
    [0.980827, 0.983013, 0.98516, 0.987261, 0.989308, 0.991294, 0.99321, 0.995931, 0.999969, 1.00537, 0.993214],
    [0.979831, 0.982024, 0.984176, 0.986283, 0.988337, 0.990332, 0.992257, 0.994997, 0.999079, 1.00467, 0.995],
    [0.979178, 0.981341, 0.983465, 0.985543, 0.987568, 0.989533, 0.99143, 0.994129, 0.99815, 1.0037, 0.995645],
    [0.979089, 0.981246, 0.983364, 0.985436, 0.987457, 0.989419, 0.991314, 0.994012, 0.998044, 1.00367, 0.996686],
    [0.979318, 0.981439, 0.983521, 0.985558, 0.987543, 0.989469, 0.991328, 0.993975, 0.997928, 1.00345, 0.997073],
    [0.979653, 0.981744, 0.983796, 0.985802, 0.987756, 0.989651, 0.99148, 0.994082, 0.997963, 1.00338, 0.997206],
    [0.97998, 0.982047, 0.984073, 0.986053, 0.987981, 0.98985, 0.991653, 0.994216, 0.998035, 1.00334, 0.997256],
  ],
  [
    [0.982388, 0.984572, 0.986717, 0.988816, 0.990863, 0.992848, 0.994762, 0.997479, 1.00149, 1.00663, 0.989841],
    [0.979902, 0.982079, 0.984217, 0.986308, 0.988346, 0.990323, 0.992231, 0.99494, 0.998961, 1.00434, 0.992332],
    [0.978911, 0.981093, 0.983236, 0.985334, 0.98738, 0.989365, 0.991283, 0.99401, 0.998075, 1.00365, 0.994091],
    [0.978262, 0.980416, 0.982531, 0.9846, 0.986616, 0.988573, 0.990462, 0.993149, 0.997153, 1.00268, 0.994715],
    [0.978177, 0.980324, 0.982433, 0.984497, 0.986509, 0.988462, 0.990349, 0.993036, 0.99705, 1.00266, 0.995745],
    [0.978409, 0.980522, 0.982595, 0.984623, 0.986599, 0.988517, 0.990369, 0.993004, 0.99694, 1.00244, 0.996125],
    [0.978747, 0.98083, 0.982873, 0.98487, 0.986816, 0.988703, 0.990525, 0.993115, 0.996979, 1.00237, 0.996258],
    [0.979076, 0.981134, 0.983151, 0.985123, 0.987043, 0.988905, 0.9907, 0.993252, 0.997054, 1.00234, 0.996307],
  ],
  [
    [0.983414, 0.985599, 0.987747, 0.98985, 0.991901, 0.993892, 0.995814, 0.998547, 1.0026, 1.00788, 0.991995],
    [0.980975, 0.983154, 0.985294, 0.987389, 0.989432, 0.991415, 0.99333, 0.996054, 1.00011, 1.00562, 0.994402],
    [0.980008, 0.982192, 0.984337, 0.986438, 0.988489, 0.99048, 0.992405, 0.995147, 0.999245, 1.00494, 0.996102],
    [0.979383, 0.981539, 0.983656, 0.985728, 0.987749, 0.989711, 0.991607, 0.994308, 0.998345, 1.00399, 0.996666],
    [0.979309, 0.981459, 0.98357, 0.985637, 0.987653, 0.989612, 0.991506, 0.994206, 0.998251, 1.00397, 0.997661],
    [0.979554, 0.981668, 0.983743, 0.985774, 0.987755, 0.989678, 0.991537, 0.994185, 0.99815, 1.00376, 0.998004],
    [0.979896, 0.981981, 0.984026, 0.986027, 0.987977, 0.989869, 0.991697, 0.9943, 0.998193, 1.00369, 0.998114],
    [0.980229, 0.982288, 0.984308, 0.986283, 0.988207, 0.990074, 0.991875, 0.994439, 0.998271, 1.00366, 0.998148],
  ],
  [
    [0.98422, 0.986412, 0.988571, 0.990691, 0.992765, 0.994786, 0.996745, 0.99955, 1.00378, 1.0097, 0.997802],
    [0.981754, 0.983939, 0.98609, 0.9882, 0.990265, 0.992276, 0.994226, 0.997019, 1.00124, 1.00734, 0.999603],
    [0.980768, 0.982957, 0.985113, 0.987229, 0.989299, 0.991317, 0.993275, 0.996083, 1.00034, 1.00659, 1.00093],
    [0.980117, 0.982278, 0.984404, 0.986491, 0.988531, 0.990519, 0.992448, 0.995211, 0.999396, 1.00557, 1.00113],
    [0.980025, 0.982179, 0.984299, 0.986379, 0.988415, 0.990398, 0.992323, 0.995083, 0.999271, 1.0055, 1.00191],
    [0.980244, 0.982363, 0.984447, 0.986491, 0.98849, 0.990437, 0.992325, 0.995031, 0.999134, 1.00523, 1.00202],
    [0.980569, 0.982659, 0.984712, 0.986726, 0.988694, 0.99061, 0.992467, 0.995126, 0.999154, 1.00512, 1.002],
    [0.980889, 0.982953, 0.984981, 0.986969, 0.988911, 0.9908, 0.992631, 0.995251, 0.999214, 1.00507, 1.00194],
  ],
  [
    [0.985618, 0.987824, 0.990003, 0.992151, 0.994263, 0.996331, 0.99835, 1.00127, 1.00577, 1.01267, 1.00665],
    [0.983069, 0.985266, 0.987437, 0.989575, 0.991675, 0.993732, 0.995739, 0.99864, 1.00311, 1.01011, 1.00751],
    [0.982031, 0.984233, 0.986406, 0.988548, 0.990653, 0.992715, 0.994727, 0.997638, 1.00214, 1.00924, 1.00829],
    [0.981315, 0.983488, 0.985632, 0.987744, 0.989817, 0.991848, 0.993829, 0.996691, 1.00111, 1.00809, 1.00794],
    [0.981182, 0.983347, 0.985484, 0.987589, 0.989655, 0.99168, 0.993655, 0.996511, 1.00092, 1.00794, 1.00841],
    [0.981347, 0.983476, 0.985577, 0.987645, 0.989675, 0.991661, 0.993598, 0.996397, 1.00072, 1.00757, 1.00819],
    [0.981637, 0.983736, 0.985807, 0.987844, 0.989842, 0.991796, 0.993701, 0.996452, 1.00069, 1.0074, 1.00798],
    [0.98193, 0.984004, 0.986049, 0.98806, 0.990032, 0.99196, 0.993838, 0.996548, 1.00072, 1.0073, 1.00778],
  ],
]
cgd_ratio_post = [
  [
    [0.944377, 0.946532, 0.948655, 0.950738, 0.952775, 0.95476, 0.956682, 0.959431, 0.963561, 0.969254, 0.956573],
    [0.95485, 0.957031, 0.959179, 0.961286, 0.963348, 0.965357, 0.967305, 0.970095, 0.974308, 0.980378, 0.972222],
    [0.96038, 0.962581, 0.964749, 0.966879, 0.968963, 0.970996, 0.972969, 0.975799, 0.980093, 0.986414, 0.980581],
    [0.966267, 0.968456, 0.970611, 0.972728, 0.974799, 0.976818, 0.978778, 0.98159, 0.98586, 0.992193, 0.987843],
    [0.969448, 0.971638, 0.973795, 0.975913, 0.977987, 0.980009, 0.981974, 0.984795, 0.989089, 0.995526, 0.992152],
    [0.972937, 0.975099, 0.977227, 0.979317, 0.981362, 0.983355, 0.985291, 0.98807, 0.992298, 0.998647, 0.995779],
    [0.974893, 0.977028, 0.979129, 0.981191, 0.983208, 0.985174, 0.987082, 0.98982, 0.993982, 1.00022, 0.997494],
    [0.976185, 0.978297, 0.980375, 0.982414, 0.984406, 0.986348, 0.988231, 0.990933, 0.995035, 1.00117, 0.998469],
  ],
  [
    [0.942061, 0.944185, 0.946272, 0.948317, 0.950312, 0.952251, 0.954123, 0.956789, 0.960751, 0.965964, 0.951112],
    [0.952599, 0.954748, 0.956862, 0.958933, 0.960954, 0.962918, 0.964818, 0.967527, 0.97158, 0.977194, 0.96707],
    [0.95817, 0.960341, 0.962476, 0.964569, 0.966614, 0.968604, 0.97053, 0.973282, 0.977418, 0.983299, 0.975617],
    [0.964109, 0.966269, 0.968392, 0.970474, 0.972507, 0.974484, 0.976399, 0.979135, 0.983253, 0.989162, 0.983093],
    [0.967323, 0.969484, 0.97161, 0.973694, 0.97573, 0.977713, 0.979633, 0.98238, 0.986526, 0.99255, 0.987528],
    [0.970853, 0.972986, 0.975085, 0.977141, 0.979149, 0.981103, 0.982997, 0.985704, 0.98979, 0.99574, 0.991305],
    [0.972833, 0.974941, 0.977013, 0.979042, 0.981024, 0.982952, 0.984818, 0.987485, 0.991507, 0.997357, 0.993115],
    [0.974145, 0.97623, 0.978278, 0.980284, 0.982242, 0.984146, 0.985988, 0.98862, 0.992584, 0.998336, 0.994156],
  ],
  [
    [0.943298, 0.945412, 0.947489, 0.949521, 0.951503, 0.953424, 0.955279, 0.957911, 0.961803, 0.966791, 0.950763],
    [0.953999, 0.956141, 0.958244, 0.960304, 0.962312, 0.964261, 0.966144, 0.968822, 0.972808, 0.978213, 0.967033],
    [0.95966, 0.961823, 0.96395, 0.966033, 0.968065, 0.970041, 0.97195, 0.974672, 0.978745, 0.984425, 0.975762],
    [0.965697, 0.96785, 0.969965, 0.972037, 0.974058, 0.976023, 0.977922, 0.98063, 0.984687, 0.990404, 0.983425],
    [0.968965, 0.97112, 0.973238, 0.975313, 0.977339, 0.979308, 0.981214, 0.983934, 0.988021, 0.993859, 0.98797],
    [0.972555, 0.974683, 0.976774, 0.978821, 0.98082, 0.982761, 0.98464, 0.987322, 0.991351, 0.997121, 0.991864],
    [0.97457, 0.976672, 0.978736, 0.980758, 0.982729, 0.984644, 0.986497, 0.989139, 0.993105, 0.99878, 0.993739],
    [0.975903, 0.977983, 0.980024, 0.982022, 0.98397, 0.985862, 0.98769, 0.990297, 0.994207, 0.999786, 0.994826],
  ],
  [
    [0.94118, 0.943269, 0.94532, 0.947324, 0.949275, 0.951164, 0.952983, 0.955558, 0.959339, 0.964023, 0.946735],
    [0.95189, 0.954007, 0.956085, 0.958117, 0.960096, 0.962013, 0.963862, 0.966483, 0.97036, 0.975474, 0.963137],
    [0.957561, 0.959701, 0.961802, 0.963858, 0.965861, 0.967805, 0.969682, 0.972349, 0.976315, 0.98171, 0.971951],
    [0.963615, 0.965745, 0.967836, 0.969881, 0.971875, 0.973808, 0.975675, 0.97833, 0.982283, 0.987726, 0.97972],
    [0.966896, 0.969028, 0.971123, 0.973171, 0.975169, 0.977109, 0.978983, 0.981651, 0.985637, 0.991207, 0.984328],
    [0.970503, 0.97261, 0.974677, 0.976699, 0.97867, 0.980584, 0.982431, 0.985062, 0.988993, 0.994505, 0.988304],
    [0.97253, 0.97461, 0.976652, 0.978649, 0.980594, 0.982481, 0.984303, 0.986895, 0.990766, 0.996187, 0.990233],
    [0.973872, 0.975931, 0.97795, 0.979923, 0.981845, 0.983709, 0.985508, 0.988066, 0.991881, 0.997212, 0.991359],
  ],
  [
    [0.942678, 0.944763, 0.946808, 0.948806, 0.950749, 0.952631, 0.954441, 0.957001, 0.96075, 0.965343, 0.947608],
    [0.953535, 0.955648, 0.957721, 0.959747, 0.96172, 0.96363, 0.96547, 0.968078, 0.971926, 0.976951, 0.964207],
    [0.959286, 0.961422, 0.963519, 0.96557, 0.967567, 0.969505, 0.971374, 0.974027, 0.977966, 0.983276, 0.973131],
    [0.965426, 0.967554, 0.96964, 0.971681, 0.973669, 0.975596, 0.977456, 0.980098, 0.984025, 0.989385, 0.981013],
    [0.968754, 0.970884, 0.972974, 0.975019, 0.977012, 0.978946, 0.980812, 0.983468, 0.987429, 0.992919, 0.985688],
    [0.972413, 0.974516, 0.97658, 0.978599, 0.980565, 0.982473, 0.984314, 0.986933, 0.99084, 0.996274, 0.989734],
    [0.974468, 0.976546, 0.978584, 0.980577, 0.982517, 0.984399, 0.986215, 0.988796, 0.992642, 0.997988, 0.991702],
    [0.975829, 0.977885, 0.9799, 0.98187, 0.983787, 0.985646, 0.987438, 0.989985, 0.993777, 0.999032, 0.992854],
  ],
  [
    [0.941789, 0.943864, 0.9459, 0.947889, 0.949824, 0.951697, 0.953499, 0.956048, 0.959782, 0.964364, 0.946815],
    [0.952636, 0.95474, 0.956804, 0.958821, 0.960785, 0.962686, 0.964519, 0.967115, 0.970946, 0.975955, 0.963355],
    [0.958384, 0.96051, 0.962598, 0.96464, 0.966629, 0.968558, 0.970419, 0.973061, 0.976982, 0.982272, 0.972243],
    [0.964523, 0.966641, 0.968719, 0.970751, 0.97273, 0.974649, 0.976501, 0.979131, 0.983041, 0.98838, 0.980097],
    [0.96785, 0.969971, 0.972053, 0.974089, 0.976073, 0.977999, 0.979857, 0.982502, 0.986445, 0.991913, 0.984757],
    [0.97151, 0.973605, 0.97566, 0.97767, 0.979628, 0.981528, 0.983361, 0.985969, 0.989858, 0.99527, 0.988793],
    [0.973566, 0.975635, 0.977665, 0.97965, 0.981582, 0.983456, 0.985263, 0.987833, 0.991663, 0.996986, 0.990758],
    [0.974928, 0.976975, 0.978983, 0.980944, 0.982853, 0.984704, 0.986489, 0.989025, 0.992799, 0.998033, 0.991909],
  ],
  [
    [0.942781, 0.944858, 0.946896, 0.948888, 0.950828, 0.952708, 0.954517, 0.957081, 0.960853, 0.96558, 0.948917],
    [0.953683, 0.955789, 0.957855, 0.959876, 0.961844, 0.963752, 0.965592, 0.968203, 0.97207, 0.977207, 0.96539],
    [0.95946, 0.961589, 0.963679, 0.965724, 0.967718, 0.969653, 0.971521, 0.974177, 0.978132, 0.983545, 0.974227],
    [0.965629, 0.967749, 0.969829, 0.971864, 0.973848, 0.975773, 0.977632, 0.980276, 0.984218, 0.989672, 0.98203],
    [0.968972, 0.971095, 0.973178, 0.975218, 0.977206, 0.979137, 0.981003, 0.983661, 0.987635, 0.993214, 0.98666],
    [0.972647, 0.974743, 0.976801, 0.978814, 0.980776, 0.982681, 0.984521, 0.987142, 0.991061, 0.996579, 0.990663],
    [0.97471, 0.976781, 0.978813, 0.9808, 0.982737, 0.984616, 0.98643, 0.989013, 0.992872, 0.998298, 0.992607],
    [0.976076, 0.978125, 0.980135, 0.982099, 0.984012, 0.985869, 0.98766, 0.990208, 0.994012, 0.999346, 0.993744],
  ],
  [
    [0.943589, 0.945673, 0.947723, 0.949733, 0.951696, 0.953606, 0.955453, 0.95809, 0.962036, 0.967405, 0.954661],
    [0.954462, 0.956574, 0.958652, 0.960689, 0.962679, 0.964616, 0.966491, 0.96917, 0.9732, 0.978922, 0.970556],
    [0.96022, 0.962355, 0.964455, 0.966515, 0.96853, 0.970491, 0.972393, 0.975115, 0.979225, 0.985193, 0.979035],
    [0.966363, 0.968488, 0.970578, 0.972628, 0.974631, 0.976582, 0.978473, 0.98118, 0.985271, 0.991252, 0.986477],
    [0.969687, 0.971815, 0.973908, 0.975961, 0.977968, 0.979924, 0.98182, 0.984538, 0.988656, 0.994743, 0.990896],
    [0.973337, 0.975438, 0.977504, 0.979531, 0.981511, 0.98344, 0.98531, 0.987988, 0.992045, 0.99805, 0.994677],
    [0.975383, 0.977459, 0.979499, 0.9815, 0.983454, 0.985357, 0.9872, 0.989839, 0.993833, 0.999733, 0.996491],
    [0.976736, 0.97879, 0.980808, 0.982785, 0.984717, 0.986596, 0.988415, 0.991019, 0.994955, 1.00075, 0.997536],
  ],
  [
    [0.944984, 0.947082, 0.949153, 0.951193, 0.953195, 0.955153, 0.95706, 0.959811, 0.964024, 0.97036, 0.963415],
    [0.955777, 0.957903, 0.960001, 0.962066, 0.964092, 0.966075, 0.968007, 0.970795, 0.975078, 0.98169, 0.978411],
    [0.961485, 0.963631, 0.965751, 0.967838, 0.969886, 0.971892, 0.973848, 0.976674, 0.981027, 0.987845, 0.986358],
    [0.967563, 0.969699, 0.971808, 0.973883, 0.97592, 0.977913, 0.979857, 0.982663, 0.986988, 0.993781, 0.993276],
    [0.970846, 0.972984, 0.975094, 0.977171, 0.979211, 0.981207, 0.983155, 0.985969, 0.990312, 0.997182, 0.997387],
    [0.974441, 0.976553, 0.978636, 0.980686, 0.982697, 0.984666, 0.986584, 0.989356, 0.993631, 1.00039, 1.00084],
    [0.976451, 0.978537, 0.980595, 0.982618, 0.984603, 0.986545, 0.988436, 0.991167, 0.995374, 1.00201, 1.00246],
    [0.977778, 0.979842, 0.981877, 0.983877, 0.985839, 0.987756, 0.989624, 0.992318, 0.996464, 1.00299, 1.00337],
  ],
]

[[corner.tt.nmos.spot]]
name = "mu_cox"
predicted = 7.819111e-05
simulated = 7.878998e-05
deviation = -0.007600802
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "gds"
predicted = 0.0002610521
simulated = 0.0002636735
deviation = -0.00994181
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "vth"
predicted = 0.2044173
simulated = 0.2047555
deviation = -0.0003382036
tolerance = 0.01

[[corner.tt.nmos.spot]]
name = "vdssat"
predicted = 0.4361491
simulated = 0.4359076
deviation = 0.0005539619
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "cox"
predicted = 1.829584e-13
simulated = 1.828592e-13
deviation = 0.0005426416
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "cgd"
predicted = 8.734506e-14
simulated = 8.737161e-14
deviation = -0.000303918
tolerance = 0.005

[[corner.tt.nmos.spot]]
name = "cgd_post"
predicted = 8.610757e-14
simulated = 8.6134e-14
deviation = -0.0003068218
tolerance = 0.005

[[corner.tt.nmos.spot]]
name = "cov"
predicted = 3.270498e-15
simulated = 3.17521e-15
deviation = 0.03000998359
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "junction_area"
predicted = 1.609937e-15
simulated = 1.60966e-15
deviation = 0.0001719139
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "junction_sidewall"
predicted = 4.950289e-16
simulated = 4.9542e-16
deviation = -0.0007894168
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "junction_total"
predicted = 1.898775e-15
simulated = 1.902661e-15
deviation = -0.002042317
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "noise_factor"
predicted = 1.230352
simulated = 1.216436
deviation = 0.01143945
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "flicker"
predicted = 1.77159e-22
simulated = 1.796047e-22
deviation = -0.01361691
tolerance = 0.15

[[corner.tt.nmos.spot]]
name = "gamma_saturation"
predicted = 0.8222633
simulated = 0.8220398
deviation = 0.0002719228
tolerance = 0.05

[corner.tt.pmos]
# gate and overlap capacitance
cox_f_per_m2 = 0.01187299
cox_dl_um = 0.06104682
cox_residual = 0.000994996
cov_f_per_m = 5.185155e-10
# per length
mu_cox_a_per_v2 = [9.66361e-05, 9.762415e-05, 9.79559e-05, 9.795485e-05, 9.78738e-05, 9.775932e-05]
mu_cox_residual = [0.01778421, 0.0201441, 0.02059521, 0.02093757, 0.02149625, 0.02227638]
vth_v = [0.3534617, 0.3472827, 0.3441061, 0.3430453, 0.3425176, 0.3422026]
vdssat_v = [0.3312448, 0.3349781, 0.3369688, 0.3376469, 0.3379873, 0.3381917]
vov_v = [0.406746, 0.415956, 0.4197511, 0.4208445, 0.4213935, 0.4217668]
gds_slope = [1.268298, 1.268815, 1.266744, 1.265838, 1.265508, 1.265492]
gds_residual = [0.02873611, 0.009401779, 0.005182517, 0.004698923, 0.00462827, 0.004635989]
vdssat_cdg_v = [0.5478543, 0.5684288, 0.5792778, 0.5829007, 0.5846949, 0.5857614]
cdg_residual = [0.03354363, 0.03184863, 0.03166415, 0.03170191, 0.0317402, 0.0317694]
cdg_model_vdssat_residual = [0.3805333, 0.3742107, 0.3713571, 0.3704494, 0.3700025, 0.369736]
cgd_model_vdssat_residual = [0.2511988, 0.194042, 0.1633891, 0.1531078, 0.1479968, 0.1449489]
gamma_saturation = [1.559671, 1.548844, 1.539873, 1.536041, 1.534133, 1.533408]
saturation_vds_v = [0.4812448, 0.4849781, 0.4869688, 0.4876469, 0.4879873, 0.4881917]
# per width
width_mu_cox_a_per_v2 = [0.000119532, 0.0001121256, 0.0001039926, 9.833288e-05, 9.427673e-05, 9.186388e-05]
width_vth_v = [0.3418082, 0.3412049, 0.3424973, 0.3441061, 0.3455313, 0.3464816]
width_vdssat_v = [0.3393013, 0.3393982, 0.3382336, 0.3369688, 0.3358906, 0.3351851]
width_cov_f_per_m = [5.04876e-10, 5.112946e-10, 5.161084e-10, 5.185155e-10, 5.198282e-10, 5.204409e-10]
width_cox_f_per_m2 = [0.01135132, 0.01160024, 0.01178429, 0.01187494, 0.01192365, 0.011946]
width_flicker_kf_v2_m2 = [2.533558e-21, 2.446444e-21, 2.364242e-21, 2.312759e-21, 2.278475e-21, 2.259158e-21]
# drain junction per VDS
junction_area_f_per_m2 = [0.0008873625, 0.0008826997, 0.0008758873, 0.0008649874, 0.0008447149, 0.0008262073, 0.0008092021, 0.000793491]
junction_sidewall_f_per_m = [3.260734e-11, 3.253537e-11, 3.243051e-11, 3.226313e-11, 3.195226e-11, 3.166711e-11, 3.140259e-11, 3.115495e-11]
junction_gate_f_per_m = [2.776949e-11, 2.762639e-11, 2.741606e-11, 2.707633e-11, 2.643363e-11, 2.583407e-11, 2.527208e-11, 2.474321e-11]
# noise per length (rows) and VDS above 0 (columns)
noise_factor = [
  [1.917928, 1.968119, 2.066947, 2.346268, 2.828361, 3.779593, 5.851822],
  [1.917019, 1.966034, 2.062176, 2.329442, 2.772486, 3.621159, 5.538519],
  [1.916738, 1.965315, 2.060443, 2.32346, 2.751938, 3.553445, 5.376449],
  [1.916824, 1.965294, 2.060167, 2.322097, 2.746691, 3.534016, 5.324393],
  [1.917192, 1.965635, 2.060427, 2.321953, 2.74491, 3.525716, 5.300267],
  [1.917979, 1.966441, 2.061245, 2.322689, 2.744926, 3.522288, 5.288151],
]
noise_factor_gds0 = [
  [1.859133, 1.816597, 1.747077, 1.615051, 1.49656, 1.398493, 1.328222],
  [1.859454, 1.817798, 1.749701, 1.620123, 1.502705, 1.402849, 1.327914],
  [1.859612, 1.818276, 1.750699, 1.622042, 1.505118, 1.40461, 1.327301],
  [1.859797, 1.818538, 1.751086, 1.622652, 1.505841, 1.405123, 1.327014],
  [1.860194, 1.818965, 1.751563, 1.623214, 1.506438, 1.4056, 1.327071],
  [1.860977, 1.81977, 1.752393, 1.624083, 1.50731, 1.406376, 1.327565],
]
flicker_kf_v2_m2 = [
  [2.890067e-21, 2.755617e-21, 2.545673e-21, 2.173627e-21, 1.85451e-21, 1.58572e-21, 1.385213e-21],
  [3.014011e-21, 2.874404e-21, 2.656972e-21, 2.273119e-21, 1.94823e-21, 1.672103e-21, 1.451622e-21],
  [3.073513e-21, 2.923049e-21, 2.701469e-21, 2.312759e-21, 1.98611e-21, 1.710007e-21, 1.483213e-21],
  [3.192502e-21, 2.952206e-21, 2.717269e-21, 2.324216e-21, 1.996666e-21, 1.720962e-21, 1.492894e-21],
  [3.810152e-21, 3.042406e-21, 2.74303e-21, 2.333815e-21, 2.003263e-21, 1.726966e-21, 1.498047e-21],
  [7.789467e-21, 3.361323e-21, 2.817804e-21, 2.353567e-21, 2.013116e-21, 1.733662e-21, 1.503007e-21],
]
flicker_exponent = [
  [0.9999998, 1.0, 0.9999998, 1.0, 1.0, 0.9999999, 1.0],
  [1.000008, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0],
  [1.000463, 1.000078, 1.000021, 1.000006, 1.000003, 1.000002, 1.000001],
  [1.005386, 1.000891, 1.000239, 1.000068, 1.000034, 1.000021, 1.000015],
  [1.031412, 1.00506, 1.001348, 1.000385, 1.000193, 1.000121, 1.000085],
  [1.137664, 1.019764, 1.005191, 1.001475, 1.00074, 1.000463, 1.000325],
]
flicker_corner_hz = [
  [2149.473, 13236.65, 51601.8, 195146.4, 411061.8, 671445.6, 934717.3],
  [551.0674, 3393.859, 13233.27, 50092.54, 105894.3, 174582.5, 246669.8],
  [139.2125, 856.6695, 3340.176, 12644.84, 26753.81, 44255.18, 62979.91],
  [62.77228, 381.6241, 1486.775, 5628.243, 11910.21, 19718.85, 28125.83],
  [38.29213, 215.8897, 836.2106, 3163.899, 6696.051, 11091.07, 15837.67],
  [34.3796, 141.8415, 535.722, 2020.985, 4277.268, 7087.114, 10127.85],
]
# gate-drain capacitance over eqn 2b, by width, length and VDS, with pre_layout = 1 and 0
cgd_ratio = [
  [
    [0.965133, 0.96902, 0.972888, 0.976727, 0.980523, 0.984263, 0.987928, 0.993236, 1.00132, 1.01178, 0.982443],
    [0.966458, 0.970412, 0.974345, 0.978247, 0.982105, 0.985907, 0.989634, 0.995044, 1.00335, 1.01487, 0.98527],
    [0.966872, 0.970856, 0.97482, 0.978753, 0.982642, 0.986473, 0.99023, 0.995685, 1.00409, 1.01608, 0.987266],
    [0.967103, 0.971114, 0.975103, 0.97906, 0.982973, 0.986827, 0.990606, 0.996094, 1.00457, 1.01692, 0.989366],
    [0.967144, 0.971167, 0.975169, 0.979137, 0.98306, 0.986925, 0.990714, 0.996217, 1.00472, 1.01722, 0.990513],
    [0.967131, 0.971165, 0.975177, 0.979156, 0.983089, 0.986963, 0.990761, 0.996276, 1.0048, 1.01743, 0.991687],
    [0.967102, 0.971141, 0.975158, 0.979142, 0.98308, 0.986958, 0.99076, 0.996281, 1.00481, 1.0175, 0.992284],
    [0.967076, 0.971119, 0.975139, 0.979125, 0.983066, 0.986946, 0.990751, 0.996276, 1.00481, 1.01753, 0.992642],
  ],
  [
    [0.968187, 0.972119, 0.976034, 0.979922, 0.98377, 0.987564, 0.991286, 0.996687, 1.00495, 1.01586, 0.987921],
    [0.969205, 0.973193, 0.977161, 0.9811, 0.984998, 0.98884, 0.99261, 0.998086, 1.00652, 1.01835, 0.989739],
    [0.969466, 0.97348, 0.977475, 0.981438, 0.98536, 0.989224, 0.993016, 0.998526, 1.00703, 1.01926, 0.991205],
    [0.969549, 0.973584, 0.977599, 0.981581, 0.98552, 0.989401, 0.993208, 0.99874, 1.00729, 1.01982, 0.992775],
    [0.969518, 0.973563, 0.977587, 0.981579, 0.985526, 0.989414, 0.993228, 0.998769, 1.00734, 1.01998, 0.993663],
    [0.969435, 0.973489, 0.977522, 0.981521, 0.985475, 0.989369, 0.993189, 0.998737, 1.00732, 1.02006, 0.994588],
    [0.969372, 0.97343, 0.977467, 0.98147, 0.985427, 0.989325, 0.993147, 0.998699, 1.00728, 1.02007, 0.995065],
    [0.969327, 0.973388, 0.977426, 0.981432, 0.985391, 0.98929, 0.993115, 0.998668, 1.00725, 1.02007, 0.995355],
  ],
  [
    [0.966099, 0.97004, 0.973964, 0.977863, 0.981722, 0.985529, 0.989265, 0.994689, 1.003, 1.01407, 0.986723],
    [0.966816, 0.970804, 0.974775, 0.978716, 0.982616, 0.986461, 0.990234, 0.995718, 1.00417, 1.01606, 0.98776],
    [0.966927, 0.970939, 0.974931, 0.978893, 0.982812, 0.986675, 0.990466, 0.995975, 1.00448, 1.01672, 0.988824],
    [0.966863, 0.970892, 0.974901, 0.978878, 0.98281, 0.986685, 0.990486, 0.996009, 1.00454, 1.01704, 0.989993],
    [0.966759, 0.970797, 0.974813, 0.978797, 0.982736, 0.986616, 0.990422, 0.995949, 1.00449, 1.01709, 0.990686],
    [0.966605, 0.970651, 0.974674, 0.978663, 0.982608, 0.986492, 0.990301, 0.995833, 1.00438, 1.01706, 0.991421],
    [0.966508, 0.970556, 0.974583, 0.978575, 0.982522, 0.986409, 0.99022, 0.995753, 1.0043, 1.01702, 0.991808],
    [0.966442, 0.970493, 0.974521, 0.978515, 0.982464, 0.986351, 0.990163, 0.995698, 1.00425, 1.01698, 0.992044],
  ],
  [
    [0.968839, 0.972808, 0.976763, 0.980691, 0.984581, 0.988419, 0.992186, 0.997659, 1.00605, 1.01727, 0.990176],
    [0.969384, 0.973395, 0.977388, 0.981351, 0.985274, 0.989141, 0.992936, 0.998451, 1.00695, 1.0189, 0.990502],
    [0.969411, 0.973442, 0.977453, 0.981433, 0.985371, 0.989252, 0.993059, 0.998592, 1.00713, 1.0194, 0.991207],
    [0.969264, 0.973311, 0.977334, 0.981326, 0.985274, 0.989162, 0.992976, 0.998515, 1.00707, 1.01955, 0.992026],
    [0.969122, 0.973174, 0.977205, 0.981202, 0.985154, 0.989045, 0.992861, 0.998403, 1.00696, 1.01953, 0.992551],
    [0.96893, 0.972989, 0.977024, 0.981026, 0.984981, 0.988875, 0.992693, 0.998235, 1.00679, 1.01942, 0.993129],
    [0.968814, 0.972876, 0.976914, 0.980918, 0.984875, 0.98877, 0.992589, 0.998131, 1.00669, 1.01934, 0.993441],
    [0.968738, 0.972801, 0.976841, 0.980846, 0.984804, 0.9887, 0.992519, 0.998061, 1.00662, 1.01929, 0.993635],
  ],
  [
    [0.966626, 0.970602, 0.974563, 0.978498, 0.982395, 0.98624, 0.990015, 0.995499, 1.00391, 1.01517, 0.98818],
    [0.966915, 0.970926, 0.974918, 0.978881, 0.982803, 0.986669, 0.990463, 0.995975, 1.00447, 1.01638, 0.987773],
    [0.966815, 0.970843, 0.97485, 0.978826, 0.982759, 0.986635, 0.990437, 0.99596, 1.00448, 1.01667, 0.98811],
    [0.966544, 0.970583, 0.974601, 0.978585, 0.982524, 0.986404, 0.990208, 0.99573, 1.00425, 1.01662, 0.988568],
    [0.96634, 0.970385, 0.974406, 0.978395, 0.982337, 0.986218, 0.990022, 0.995544, 1.00406, 1.0165, 0.98892],
    [0.966088, 0.970137, 0.974163, 0.978154, 0.982098, 0.98598, 0.989784, 0.995304, 1.00381, 1.0163, 0.989331],
    [0.965942, 0.969994, 0.974022, 0.978015, 0.981959, 0.985842, 0.989646, 0.995164, 1.00367, 1.01618, 0.989564],
    [0.965848, 0.969902, 0.97393, 0.977924, 0.981869, 0.985752, 0.989556, 0.995073, 1.00358, 1.0161, 0.989711],
  ],
  [
    [0.967906, 0.971893, 0.975866, 0.979812, 0.98372, 0.987576, 0.99136, 0.996857, 1.00528, 1.01652, 0.98925],
    [0.968112, 0.972132, 0.976132, 0.980102, 0.98403, 0.987902, 0.991701, 0.997217, 1.00571, 1.01756, 0.988447],
    [0.967972, 0.972007, 0.976021, 0.980002, 0.98394, 0.987819, 0.991624, 0.997147, 1.00566, 1.01777, 0.988589],
    [0.967662, 0.971706, 0.975729, 0.979717, 0.983659, 0.98754, 0.991344, 0.996864, 1.00537, 1.01764, 0.98886],
    [0.967439, 0.971488, 0.975514, 0.979506, 0.983449, 0.987331, 0.991134, 0.996652, 1.00515, 1.01748, 0.989125],
    [0.967169, 0.971222, 0.975251, 0.979245, 0.98319, 0.987072, 0.990874, 0.996387, 1.00488, 1.01725, 0.989455],
    [0.967014, 0.97107, 0.975101, 0.979095, 0.983041, 0.986923, 0.990724, 0.996236, 1.00472, 1.01711, 0.989649],
    [0.966915, 0.970972, 0.975004, 0.978999, 0.982945, 0.986827, 0.990628, 0.996139, 1.00462, 1.01702, 0.989774],
  ],
  [
    [0.966789, 0.97078, 0.974756, 0.978706, 0.982617, 0.986475, 0.990262, 0.995762, 1.00418, 1.0154, 0.987967],
    [0.966872, 0.970892, 0.974892, 0.978862, 0.982789, 0.98666, 0.990456, 0.995968, 1.00444, 1.01623, 0.986764],
    [0.966671, 0.970704, 0.974716, 0.978696, 0.982631, 0.986507, 0.990307, 0.995822, 1.00431, 1.01634, 0.986707],
    [0.9663, 0.970342, 0.974361, 0.978346, 0.982283, 0.986159, 0.989957, 0.995465, 1.00394, 1.01612, 0.986787],
    [0.966048, 0.970094, 0.974116, 0.978102, 0.982041, 0.985916, 0.989713, 0.995217, 1.00369, 1.01591, 0.986961],
    [0.965749, 0.969798, 0.973823, 0.977811, 0.981749, 0.985624, 0.989418, 0.994917, 1.00337, 1.01564, 0.987204],
    [0.96558, 0.969631, 0.973657, 0.977646, 0.981585, 0.985459, 0.989252, 0.994749, 1.0032, 1.01548, 0.987357],
    [0.965473, 0.969525, 0.973552, 0.977541, 0.98148, 0.985354, 0.989146, 0.994642, 1.00309, 1.01537, 0.987459],
  ],
  [
    [0.966822, 0.970821, 0.974803, 0.978759, 0.982675, 0.986538, 0.990327, 0.995826, 1.00424, 1.01534, 0.987317],
    [0.966795, 0.970819, 0.974822, 0.978793, 0.982721, 0.98659, 0.990384, 0.995888, 1.00434, 1.01597, 0.98563],
    [0.96654, 0.970575, 0.974588, 0.978568, 0.982501, 0.986373, 0.990168, 0.995671, 1.00413, 1.01598, 0.985338],
    [0.966116, 0.970159, 0.974177, 0.978159, 0.982093, 0.985963, 0.989753, 0.995246, 1.00368, 1.01567, 0.985194],
    [0.965838, 0.969884, 0.973904, 0.977888, 0.981821, 0.98569, 0.989478, 0.994964, 1.00339, 1.01542, 0.985263],
    [0.965514, 0.969562, 0.973584, 0.977569, 0.981502, 0.985369, 0.989153, 0.994632, 1.00304, 1.01511, 0.985409],
    [0.965334, 0.969383, 0.973406, 0.97739, 0.981323, 0.98519, 0.988973, 0.994449, 1.00285, 1.01493, 0.985515],
    [0.965219, 0.969269, 0.973293, 0.977278, 0.98121, 0.985076, 0.988858, 0.994332, 1.00273, 1.01481, 0.985592],
  ],
  [
    [0.966809, 0.97081, 0.974795, 0.978753, 0.98267, 0.986532, 0.990321, 0.995816, 1.00421, 1.01522, 0.986734],
    [0.966731, 0.970756, 0.974759, 0.978731, 0.982657, 0.986524, 0.990314, 0.99581, 1.00423, 1.01576, 0.984795],
    [0.966451, 0.970487, 0.974499, 0.978477, 0.982408, 0.986277, 0.990067, 0.99556, 1.00399, 1.01573, 0.984382],
    [0.966003, 0.970045, 0.974061, 0.978042, 0.981973, 0.985839, 0.989623, 0.995103, 1.00351, 1.01537, 0.984122],
    [0.965713, 0.969758, 0.973777, 0.977758, 0.981687, 0.985552, 0.989333, 0.994806, 1.0032, 1.0151, 0.984138],
    [0.965377, 0.969424, 0.973445, 0.977426, 0.981355, 0.985217, 0.988994, 0.99446, 1.00283, 1.01477, 0.984234],
    [0.965191, 0.96924, 0.97326, 0.977242, 0.98117, 0.985031, 0.988807, 0.994269, 1.00263, 1.01458, 0.984318],
    [0.965073, 0.969123, 0.973144, 0.977125, 0.981054, 0.984914, 0.988689, 0.994148, 1.00251, 1.01446, 0.984381],
  ],
]
cgd_ratio_post = [
  [
    [0.913173, 0.916832, 0.920467, 0.924069, 0.927626, 0.931123, 0.934542, 0.939475, 0.946928, 0.956151, 0.924994],
    [0.931396, 0.935192, 0.938966, 0.942706, 0.946401, 0.950035, 0.953593, 0.958745, 0.966619, 0.977266, 0.94636],
    [0.940415, 0.94428, 0.948123, 0.951933, 0.955696, 0.9594, 0.963028, 0.968288, 0.976361, 0.987677, 0.957841],
    [0.949358, 0.953288, 0.957196, 0.96107, 0.964898, 0.968666, 0.972358, 0.977714, 0.985961, 0.997853, 0.969587],
    [0.953795, 0.957757, 0.961697, 0.965603, 0.969462, 0.973262, 0.976985, 0.982388, 0.990718, 1.00287, 0.975616],
    [0.958204, 0.962198, 0.966169, 0.970105, 0.973996, 0.977826, 0.98158, 0.987028, 0.995436, 1.00783, 0.981714],
    [0.960396, 0.964405, 0.968392, 0.972343, 0.976249, 0.980094, 0.983863, 0.989335, 0.99778, 1.01029, 0.984788],
    [0.961707, 0.965725, 0.969721, 0.973682, 0.977596, 0.981451, 0.985228, 0.990713, 0.999181, 1.01176, 0.986638],
  ],
  [
    [0.916049, 0.91975, 0.923431, 0.92708, 0.930686, 0.934235, 0.937709, 0.942731, 0.950351, 0.960015, 0.930192],
    [0.934037, 0.937867, 0.941675, 0.945451, 0.949183, 0.952857, 0.956456, 0.961674, 0.969668, 0.980618, 0.950674],
    [0.942935, 0.946829, 0.950702, 0.954542, 0.958337, 0.962074, 0.965736, 0.971049, 0.97922, 0.990774, 0.961676],
    [0.951758, 0.955712, 0.959644, 0.963544, 0.967398, 0.971192, 0.974912, 0.980311, 0.988634, 1.0007, 0.972934],
    [0.956135, 0.96012, 0.964081, 0.96801, 0.971893, 0.975716, 0.979464, 0.984905, 0.9933, 1.0056, 0.978723],
    [0.960487, 0.964501, 0.968491, 0.972448, 0.976359, 0.98021, 0.983986, 0.989467, 0.997931, 1.01044, 0.984588],
    [0.962651, 0.966679, 0.970684, 0.974655, 0.978581, 0.982445, 0.986235, 0.991736, 1.00023, 1.01285, 0.98755],
    [0.963946, 0.967982, 0.971996, 0.975975, 0.979909, 0.983782, 0.987579, 0.993092, 1.00161, 1.01428, 0.989335],
  ],
  [
    [0.914064, 0.917773, 0.921463, 0.925123, 0.928741, 0.932302, 0.935789, 0.940834, 0.948501, 0.958311, 0.929071],
    [0.93173, 0.935561, 0.939371, 0.943149, 0.946884, 0.95056, 0.954164, 0.959387, 0.967397, 0.978402, 0.948773],
    [0.940463, 0.944355, 0.948225, 0.952063, 0.955857, 0.959592, 0.963253, 0.968565, 0.976736, 0.9883, 0.959363],
    [0.949119, 0.953068, 0.956994, 0.960888, 0.964736, 0.968525, 0.972239, 0.977628, 0.985936, 0.997972, 0.970205],
    [0.953414, 0.957391, 0.961345, 0.965266, 0.969141, 0.972956, 0.976696, 0.982124, 0.990497, 1.00275, 0.975787],
    [0.957683, 0.961688, 0.965669, 0.969617, 0.973518, 0.977359, 0.981124, 0.986589, 0.995024, 1.00747, 0.981451],
    [0.959807, 0.963825, 0.96782, 0.971781, 0.975695, 0.979549, 0.983327, 0.98881, 0.997275, 1.00981, 0.984315],
    [0.961077, 0.965103, 0.969106, 0.973075, 0.976997, 0.980859, 0.984644, 0.990138, 0.998622, 1.01121, 0.986043],
  ],
  [
    [0.916642, 0.92038, 0.924097, 0.927786, 0.931432, 0.935023, 0.93854, 0.94363, 0.951373, 0.961332, 0.932311],
    [0.934198, 0.93805, 0.941882, 0.945682, 0.949438, 0.953136, 0.95676, 0.962014, 0.97007, 0.981138, 0.951394],
    [0.942875, 0.946785, 0.950674, 0.95453, 0.958341, 0.962094, 0.965771, 0.971106, 0.979309, 0.990896, 0.961663],
    [0.951475, 0.95544, 0.959381, 0.963289, 0.967152, 0.970954, 0.974679, 0.980085, 0.988412, 1.00043, 0.972187],
    [0.955743, 0.959733, 0.963702, 0.967636, 0.971523, 0.97535, 0.9791, 0.984541, 0.992926, 1.00514, 0.977617],
    [0.959986, 0.964003, 0.967997, 0.971956, 0.975869, 0.979719, 0.983493, 0.988967, 0.997409, 1.00981, 0.983135],
    [0.962096, 0.966127, 0.970134, 0.974106, 0.978031, 0.981893, 0.985679, 0.99117, 0.999639, 1.01212, 0.985931],
    [0.963359, 0.967397, 0.971412, 0.975392, 0.979324, 0.983194, 0.986986, 0.992488, 1.00097, 1.0135, 0.98762],
  ],
  [
    [0.914537, 0.918281, 0.922005, 0.9257, 0.929353, 0.93295, 0.936474, 0.941576, 0.949337, 0.959328, 0.930405],
    [0.931812, 0.935664, 0.939496, 0.943295, 0.94705, 0.950747, 0.95437, 0.959621, 0.967668, 0.978693, 0.948749],
    [0.940346, 0.944253, 0.948138, 0.95199, 0.955797, 0.959545, 0.963216, 0.968541, 0.976723, 0.988232, 0.958638],
    [0.948802, 0.95276, 0.956695, 0.960596, 0.96445, 0.968243, 0.97196, 0.977349, 0.985641, 0.997552, 0.968783],
    [0.952997, 0.956981, 0.96094, 0.964866, 0.968743, 0.972559, 0.976298, 0.981719, 0.990065, 1.00216, 0.974029],
    [0.957169, 0.961177, 0.965161, 0.96911, 0.973011, 0.97685, 0.98061, 0.986062, 0.994457, 1.00671, 0.979368],
    [0.959244, 0.963265, 0.967261, 0.971222, 0.975135, 0.978985, 0.982755, 0.988223, 0.996643, 1.00898, 0.982077],
    [0.960485, 0.964514, 0.968518, 0.972486, 0.976405, 0.980262, 0.984039, 0.989516, 0.997951, 1.01033, 0.983715],
  ],
  [
    [0.915739, 0.919493, 0.923228, 0.926934, 0.930597, 0.934204, 0.937737, 0.94285, 0.950623, 0.960594, 0.931384],
    [0.93296, 0.936821, 0.94066, 0.944466, 0.948227, 0.951931, 0.955557, 0.960812, 0.968858, 0.979822, 0.949373],
    [0.941467, 0.945381, 0.949272, 0.95313, 0.956941, 0.960692, 0.964366, 0.969692, 0.977864, 0.989293, 0.959083],
    [0.949897, 0.95386, 0.9578, 0.961705, 0.965561, 0.969356, 0.973073, 0.978459, 0.986736, 0.99855, 0.969056],
    [0.954079, 0.958068, 0.962031, 0.965959, 0.969839, 0.973656, 0.977393, 0.98281, 0.991136, 1.00312, 0.974219],
    [0.958238, 0.962251, 0.966239, 0.97019, 0.974092, 0.97793, 0.981688, 0.987134, 0.995508, 1.00765, 0.979482],
    [0.960308, 0.964333, 0.968332, 0.972295, 0.976208, 0.980057, 0.983826, 0.989286, 0.997684, 1.0099, 0.982156],
    [0.961546, 0.965578, 0.969585, 0.973554, 0.977474, 0.98133, 0.985105, 0.990574, 0.998986, 1.01125, 0.983774],
  ],
  [
    [0.914675, 0.918432, 0.922171, 0.925879, 0.929545, 0.933155, 0.93669, 0.941805, 0.949579, 0.959519, 0.930146],
    [0.931761, 0.935622, 0.939461, 0.943266, 0.947027, 0.950728, 0.954352, 0.959603, 0.967635, 0.978533, 0.947732],
    [0.940198, 0.944111, 0.948001, 0.951856, 0.955664, 0.959412, 0.963082, 0.968399, 0.976551, 0.987898, 0.957238],
    [0.948558, 0.952519, 0.956455, 0.960356, 0.964209, 0.967998, 0.971708, 0.977084, 0.985334, 0.99705, 0.96701],
    [0.952706, 0.956691, 0.960651, 0.964574, 0.968449, 0.972259, 0.975989, 0.981393, 0.98969, 1.00157, 0.972077],
    [0.956831, 0.960839, 0.964822, 0.968768, 0.972664, 0.976495, 0.980245, 0.985676, 0.994018, 1.00605, 0.977247],
    [0.958883, 0.962903, 0.966898, 0.970855, 0.974761, 0.978603, 0.982363, 0.987809, 0.996172, 1.00828, 0.979876],
    [0.960111, 0.964138, 0.968139, 0.972104, 0.976017, 0.979865, 0.983631, 0.989085, 0.997462, 1.00961, 0.981468],
  ],
  [
    [0.914695, 0.918459, 0.922204, 0.925917, 0.929588, 0.9332, 0.936737, 0.941853, 0.949613, 0.959445, 0.929478],
    [0.93168, 0.935544, 0.939385, 0.943193, 0.946953, 0.950653, 0.954275, 0.959517, 0.96752, 0.978269, 0.9466],
    [0.940066, 0.94398, 0.947871, 0.951725, 0.955532, 0.959276, 0.962941, 0.968246, 0.976362, 0.987543, 0.955875],
    [0.948375, 0.952336, 0.956271, 0.96017, 0.964018, 0.967802, 0.971505, 0.976864, 0.985071, 0.996604, 0.965424],
    [0.952497, 0.956482, 0.96044, 0.96436, 0.96823, 0.972034, 0.975755, 0.981141, 0.989392, 1.00108, 0.970385],
    [0.956596, 0.960604, 0.964584, 0.968526, 0.972417, 0.97624, 0.979981, 0.985392, 0.993685, 1.00552, 0.975456],
    [0.958637, 0.962656, 0.966647, 0.9706, 0.974501, 0.978334, 0.982084, 0.987509, 0.995822, 1.00772, 0.978038],
    [0.959857, 0.963883, 0.967882, 0.971841, 0.975748, 0.979588, 0.983343, 0.988776, 0.997101, 1.00904, 0.979603],
  ],
  [
    [0.914675, 0.918442, 0.922189, 0.925904, 0.929575, 0.933188, 0.936724, 0.941834, 0.949578, 0.959317, 0.928893],
    [0.931614, 0.935479, 0.939321, 0.943128, 0.946887, 0.950584, 0.954202, 0.959436, 0.967416, 0.978054, 0.945769],
    [0.939977, 0.943891, 0.947781, 0.951634, 0.955439, 0.959179, 0.962839, 0.968133, 0.976224, 0.987285, 0.954924],
    [0.948261, 0.952222, 0.956157, 0.960053, 0.963898, 0.967678, 0.971374, 0.976721, 0.984898, 0.996304, 0.964358],
    [0.952372, 0.956356, 0.960312, 0.96423, 0.968096, 0.971895, 0.97561, 0.980983, 0.989202, 1.00076, 0.969265],
    [0.956461, 0.960466, 0.964445, 0.968384, 0.97227, 0.976088, 0.979822, 0.98522, 0.993479, 1.00518, 0.974285],
    [0.958495, 0.962512, 0.966502, 0.970451, 0.974348, 0.978176, 0.981918, 0.98733, 0.995608, 1.00738, 0.976844],
    [0.959712, 0.963737, 0.967733, 0.971689, 0.975591, 0.979425, 0.983173, 0.988592, 0.996883, 1.00869, 0.978395],
  ],
]

[[corner.tt.pmos.spot]]
name = "mu_cox"
predicted = 1.871041e-05
simulated = 1.881618e-05
deviation = -0.005621339
tolerance = 0.05

[[corner.tt.pmos.spot]]
name = "gds"
predicted = 4.129808e-05
simulated = 4.117693e-05
deviation = 0.002942257
tolerance = 0.05

[[corner.tt.pmos.spot]]
name = "vth"
predicted = 0.346692
simulated = 0.3467444
deviation = -5.241548e-05
tolerance = 0.01

[[corner.tt.pmos.spot]]
name = "vdssat"
predicted = 0.3351514
simulated = 0.3351022
deviation = 0.0001469523
tolerance = 0.03

[[corner.tt.pmos.spot]]
name = "cox"
predicted = 1.804067e-13
simulated = 1.80592e-13
deviation = -0.001026193
tolerance = 0.03

[[corner.tt.pmos.spot]]
name = "cgd"
predicted = 8.369452e-14
simulated = 8.379451e-14
deviation = -0.001193222
tolerance = 0.005

[[corner.tt.pmos.spot]]
name = "cgd_post"
predicted = 8.213482e-14
simulated = 8.223446e-14
deviation = -0.001211681
tolerance = 0.005

[[corner.tt.pmos.spot]]
name = "cov"
predicted = 2.592577e-15
simulated = 2.59662e-15
deviation = -0.001556832
tolerance = 0.03

[[corner.tt.pmos.spot]]
name = "junction_area"
predicted = 1.42343e-15
simulated = 1.42295e-15
deviation = 0.0003374387
tolerance = 0.03

[[corner.tt.pmos.spot]]
name = "junction_sidewall"
predicted = 6.367641e-16
simulated = 6.3579e-16
deviation = 0.001532039
tolerance = 0.05

[[corner.tt.pmos.spot]]
name = "junction_total"
predicted = 1.73524e-15
simulated = 1.7367e-15
deviation = -0.0008405654
tolerance = 0.03

[[corner.tt.pmos.spot]]
name = "noise_factor"
predicted = 2.498787
simulated = 2.475571
deviation = 0.009378116
tolerance = 0.05

[[corner.tt.pmos.spot]]
name = "flicker"
predicted = 5.153802e-23
simulated = 5.191268e-23
deviation = -0.007217204
tolerance = 0.15

[[corner.tt.pmos.spot]]
name = "gamma_saturation"
predicted = 1.542864
simulated = 1.544651
deviation = -0.001157103
tolerance = 0.05
