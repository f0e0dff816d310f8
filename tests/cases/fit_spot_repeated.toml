# the tt corner of design/sg13g2_lv_fit.toml (written by python -m trodequad calibrate on 2026-12-25, in 15 s), with the nmos cgd spot record given twice; written by tests/cases/fit_cases.py
# single sg13_lv devices at |VGS| = 0.6 V (nmos) and 0.75 V (pmos), nmos source and bulk at ground, pmos source and bulk at vdd
# per-length tables at W = 2 um, per-width tables at L = 4 um and VDS = 100 mV
# gamma_saturation at VDSSAT + 150 mV of each length, the VDS in saturation_vds_v

kit = "ihp-sg13g2"
nmos_vgs_v = 0.6
pmos_vgs_v = 0.75
width_um = 2.0
width_length_um = 4.0
point_vds_mv = 100.0
lengths_um = [1.0, 2.0, 4.0, 6.0, 8.0, 10.0]
vds_mv = [0.0, 10.0, 25.0, 50.0, 100.0, 150.0, 200.0]
widths_um = [0.3, 0.5, 1.0, 2.0, 4.4, 10.0]
cgd_widths_um = [0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 4.4, 10.0]
cgd_lengths_um = [1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0]
cgd_vds_mv = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 75.0, 100.0, 150.0, 200.0]

[corner.tt]
process = "tt"
temp_c = 27.0
vdd_v = 1.2

[corner.tt.nmos]
# gate and overlap capacitance
cox_f_per_m2 = 0.01176659
cox_dl_um = 0.09720691
cox_residual = 0.005381807
cov_f_per_m = 6.290975e-10
# per length
mu_cox_a_per_v2 = [0.000402432, 0.0004103168, 0.0004136534, 0.0004145503, 0.0004148845, 0.0004150062]
mu_cox_residual = [0.02881535, 0.01664888, 0.01014299, 0.007136726, 0.00538543, 0.005442215]
vth_v = [0.2516715, 0.229081, 0.21232, 0.2040504, 0.1986443, 0.1946594]
vdssat_v = [0.2977648, 0.3133871, 0.3250343, 0.3307752, 0.334524, 0.3372852]
vov_v = [0.3193716, 0.3430452, 0.3607927, 0.3696472, 0.3754946, 0.3798472]
gds_slope = [1.136327, 1.133995, 1.137699, 1.140876, 1.143279, 1.145198]
gds_residual = [0.01655067, 0.01256403, 0.0105737, 0.009278288, 0.008407666, 0.007774825]
vdssat_cdg_v = [0.4986483, 0.5415177, 0.5771346, 0.5970786, 0.6112528, 0.6223325]
cdg_residual = [0.01944869, 0.0239052, 0.02420336, 0.02348328, 0.02275709, 0.02211339]
cdg_model_vdssat_residual = [0.2833326, 0.2597153, 0.2450804, 0.2388068, 0.2350617, 0.2324745]
cgd_model_vdssat_residual = [0.1886434, 0.1159191, 0.09051732, 0.08215514, 0.07737708, 0.0740759]
gamma_saturation = [0.8069495, 0.8000962, 0.7957963, 0.7939656, 0.7929055, 0.7922138]
saturation_vds_v = [0.4477648, 0.4633871, 0.4750343, 0.4807752, 0.484524, 0.4872852]
# per width
width_mu_cox_a_per_v2 = [0.0004031717, 0.0004085909, 0.0004129652, 0.000415861, 0.0004192334, 0.0004233828]
width_vth_v = [0.2009979, 0.2105967, 0.2152409, 0.21232, 0.2009131, 0.1814736]
width_vdssat_v = [0.3311411, 0.3252988, 0.3227003, 0.3250343, 0.3331376, 0.3468304]
width_cov_f_per_m = [6.35556e-10, 6.325166e-10, 6.302371e-10, 6.290975e-10, 6.284757e-10, 6.281855e-10]
width_cox_f_per_m2 = [0.01216995, 0.01196632, 0.01181763, 0.01175388, 0.01173845, 0.0117563]
width_flicker_kf_v2_m2 = [3.000244e-22, 3.083433e-22, 3.16637e-22, 3.23358e-22, 3.314284e-22, 3.417888e-22]
# drain junction per VDS
junction_area_f_per_m2 = [0.0009994036, 0.000994513, 0.0009873707, 0.0009759537, 0.0009547508, 0.0009354278, 0.0009177]
junction_sidewall_f_per_m = [2.585955e-11, 2.575658e-11, 2.560608e-11, 2.536504e-11, 2.491592e-11, 2.450473e-11, 2.412559e-11]
junction_gate_f_per_m = [3.074758e-11, 3.064842e-11, 3.050258e-11, 3.026669e-11, 2.981855e-11, 2.939729e-11, 2.899871e-11]
# noise per length (rows) and VDS above 0 (columns)
noise_factor = [
  [1.048823, 1.081809, 1.147904, 1.341969, 1.69881, 2.488545],
  [1.046711, 1.076956, 1.136852, 1.307225, 1.596519, 2.16558],
  [1.045341, 1.073868, 1.129955, 1.286824, 1.544417, 2.017232],
  [1.044726, 1.072483, 1.126882, 1.27791, 1.52268, 1.961058],
  [1.044355, 1.071632, 1.124985, 1.272434, 1.509514, 1.928339],
  [1.044112, 1.071046, 1.123655, 1.268575, 1.500289, 1.905871],
]
noise_factor_gds0 = [
  [1.010617, 0.9832779, 0.9390409, 0.8566251, 0.7847443, 0.7278858],
  [1.011408, 0.9860772, 0.9449559, 0.8677141, 0.7989612, 0.7415102],
  [1.011887, 0.98784, 0.9487169, 0.8748484, 0.8084082, 0.7516365],
  [1.012108, 0.9886415, 0.9504241, 0.878092, 0.8127322, 0.7564115],
  [1.012261, 0.989158, 0.9515085, 0.880142, 0.8154678, 0.7594583],
  [1.012393, 0.9895511, 0.9523086, 0.8816361, 0.8174573, 0.7616822],
]
flicker_kf_v2_m2 = [
  [3.042229e-22, 2.998506e-22, 2.932385e-22, 2.825809e-22, 2.74803e-22, 2.689926e-22],
  [3.321998e-22, 3.273808e-22, 3.20006e-22, 3.078153e-22, 2.993928e-22, 2.944275e-22],
  [3.49796e-22, 3.445925e-22, 3.366896e-22, 3.23358e-22, 3.137717e-22, 3.084229e-22],
  [3.582716e-22, 3.521763e-22, 3.439151e-22, 3.30016e-22, 3.198025e-22, 3.139326e-22],
  [3.669803e-22, 3.573906e-22, 3.484733e-22, 3.340986e-22, 3.234568e-22, 3.171733e-22],
  [3.842153e-22, 3.627943e-22, 3.521283e-22, 3.370856e-22, 3.2607e-22, 3.19442e-22],
]
flicker_exponent = [
  [1.0, 1.0, 1.0, 1.0, 1.0, 1.0],
  [1.000001, 1.0, 1.0, 1.0, 1.0, 1.0],
  [1.000026, 1.000005, 1.000002, 1.0, 1.0, 1.0],
  [1.000356, 1.000057, 1.000015, 1.000004, 1.000002, 1.000001],
  [1.001956, 1.000315, 1.00008, 1.000021, 1.00001, 1.000005],
  [1.007399, 1.001187, 1.000302, 1.000078, 1.000035, 1.00002],
]
flicker_corner_hz = [
  [2325.671, 14750.08, 60429.98, 252816.5, 589440.4, 1057140.0],
  [594.477, 3768.438, 15428.47, 64528.86, 151107.1, 276432.3],
  [148.8127, 942.8784, 3857.707, 16120.05, 37758.79, 69396.38],
  [65.93052, 417.3083, 1706.706, 7127.813, 16692.97, 30708.2],
  [37.12482, 233.8398, 955.8027, 3990.164, 9343.19, 17193.95],
  [24.14662, 149.3407, 609.4072, 2542.962, 5953.652, 10958.43],
]
# gate-drain capacitance over eqn 2b, by width, length and VDS, with pre_layout = 1 and 0
cgd_ratio = [
  [
    [0.982622, 0.985941, 0.989224, 0.992457, 0.995625, 0.998709, 1.00169, 1.00591, 1.01199, 1.01756, 1.00542],
    [0.978153, 0.981453, 0.984718, 0.987932, 0.991082, 0.99415, 0.997117, 1.00133, 1.00749, 1.01428, 1.00593],
    [0.976307, 0.979617, 0.982892, 0.98612, 0.989287, 0.992375, 0.995368, 0.99963, 1.00592, 1.01346, 1.00761],
    [0.974993, 0.978237, 0.981444, 0.984602, 0.987696, 0.990711, 0.99363, 0.997782, 1.0039, 1.01134, 1.00682],
    [0.974708, 0.977937, 0.981129, 0.984274, 0.987356, 0.990361, 0.993273, 0.997422, 1.00356, 1.01124, 1.00776],
    [0.974919, 0.978078, 0.981198, 0.984268, 0.987276, 0.990204, 0.993039, 0.997073, 1.00303, 1.01047, 1.00737],
    [0.975369, 0.978471, 0.981533, 0.984543, 0.987488, 0.990354, 0.993125, 0.997063, 1.00287, 1.01004, 1.00699],
    [0.975836, 0.978891, 0.981904, 0.984864, 0.987758, 0.990572, 0.99329, 0.997147, 1.00282, 1.00976, 1.00666],
  ],
  [
    [0.979702, 0.98295, 0.986154, 0.989298, 0.992367, 0.99534, 0.998194, 1.00219, 1.00781, 1.01188, 0.997082],
    [0.975412, 0.978647, 0.981838, 0.98497, 0.988027, 0.990991, 0.993841, 0.99785, 1.00358, 1.00902, 0.99817],
    [0.97367, 0.976917, 0.980122, 0.983271, 0.986349, 0.989339, 0.99222, 0.996289, 1.00217, 1.00844, 1.00026],
    [0.972475, 0.97566, 0.978801, 0.981884, 0.984894, 0.987816, 0.990629, 0.994599, 1.00034, 1.00659, 0.999943],
    [0.972262, 0.975433, 0.978562, 0.981635, 0.984636, 0.987552, 0.990362, 0.994336, 1.00011, 1.00666, 1.00117],
    [0.972559, 0.975663, 0.978723, 0.981724, 0.984655, 0.987498, 0.990236, 0.994103, 0.999715, 1.00608, 1.00111],
    [0.973062, 0.976111, 0.979114, 0.982057, 0.984928, 0.98771, 0.990388, 0.994164, 0.999629, 1.00577, 1.00093],
    [0.973567, 0.97657, 0.979525, 0.98242, 0.985241, 0.987973, 0.990599, 0.994298, 0.999637, 1.00557, 1.00074],
  ],
  [
    [0.980954, 0.984183, 0.987363, 0.990481, 0.993517, 0.996451, 0.99926, 1.00318, 1.00861, 1.01198, 0.995881],
    [0.976869, 0.980088, 0.983258, 0.986366, 0.989394, 0.992323, 0.995132, 0.999065, 1.00462, 1.00945, 0.997351],
    [0.975238, 0.978471, 0.981658, 0.984785, 0.987836, 0.990794, 0.993637, 0.997635, 1.00336, 1.00905, 0.999721],
    [0.974167, 0.977339, 0.980463, 0.983526, 0.986512, 0.989403, 0.99218, 0.996083, 1.00167, 1.00739, 0.999681],
    [0.974024, 0.977184, 0.980297, 0.983351, 0.986329, 0.989216, 0.991992, 0.995903, 1.00153, 1.00757, 1.00109],
    [0.974402, 0.977495, 0.98054, 0.983524, 0.986432, 0.989248, 0.991954, 0.995762, 1.00123, 1.00711, 1.00121],
    [0.974953, 0.977991, 0.98098, 0.983905, 0.986755, 0.989511, 0.992157, 0.995875, 1.0012, 1.00688, 1.00114],
    [0.97549, 0.978483, 0.981424, 0.984302, 0.987102, 0.989808, 0.992403, 0.996045, 1.00125, 1.00673, 1.00102],
  ],
  [
    [0.978366, 0.981541, 0.984663, 0.987715, 0.99068, 0.993535, 0.996257, 1.00002, 1.00515, 1.00757, 0.989893],
    [0.974364, 0.977532, 0.980647, 0.983693, 0.986654, 0.989508, 0.992235, 0.996029, 1.0013, 1.00527, 0.991655],
    [0.972782, 0.975966, 0.9791, 0.982169, 0.985155, 0.988041, 0.990805, 0.99467, 1.00012, 1.005, 0.994242],
    [0.971772, 0.974897, 0.97797, 0.980978, 0.983902, 0.986726, 0.989428, 0.993205, 0.998531, 1.00348, 0.994473],
    [0.971665, 0.97478, 0.977845, 0.980845, 0.983764, 0.986585, 0.98929, 0.993078, 0.998459, 1.00376, 0.996045],
    [0.97209, 0.97514, 0.978138, 0.98107, 0.983922, 0.986675, 0.989313, 0.993003, 0.998239, 1.00342, 0.99637],
    [0.97267, 0.975667, 0.97861, 0.981485, 0.984279, 0.986975, 0.989555, 0.99316, 0.99826, 1.00326, 0.996421],
    [0.973229, 0.976181, 0.979077, 0.981906, 0.984652, 0.987299, 0.989829, 0.99336, 0.998343, 1.00317, 0.99639],
  ],
  [
    [0.980028, 0.983196, 0.986309, 0.989352, 0.992305, 0.995147, 0.997853, 1.00159, 1.00665, 1.00884, 0.990725],
    [0.976184, 0.979347, 0.982455, 0.985493, 0.988443, 0.991286, 0.993998, 0.997765, 1.00298, 1.00673, 0.992681],
    [0.974689, 0.977868, 0.980996, 0.984057, 0.987035, 0.98991, 0.99266, 0.996501, 1.00189, 1.00657, 0.995403],
    [0.973772, 0.976894, 0.979962, 0.982962, 0.985878, 0.988692, 0.991382, 0.995135, 1.00041, 1.00517, 0.995767],
    [0.973718, 0.97683, 0.97989, 0.982884, 0.985795, 0.988608, 0.9913, 0.995067, 1.00039, 1.00551, 0.997428],
    [0.974202, 0.97725, 0.980244, 0.98317, 0.986014, 0.988759, 0.991385, 0.995054, 1.00024, 1.00524, 0.997839],
    [0.974817, 0.977811, 0.980749, 0.98362, 0.986407, 0.989094, 0.991662, 0.995246, 1.0003, 1.00512, 0.997938],
    [0.975399, 0.978348, 0.981241, 0.984064, 0.986803, 0.989441, 0.99196, 0.995471, 1.0004, 1.00505, 0.997941],
  ],
  [
    [0.979042, 0.982195, 0.985294, 0.988322, 0.991261, 0.99409, 0.996784, 1.00051, 1.00555, 1.00778, 0.989835],
    [0.975196, 0.978342, 0.981436, 0.98446, 0.987397, 0.990226, 0.992926, 0.996677, 1.00187, 1.00563, 0.991748],
    [0.9737, 0.976865, 0.979978, 0.983024, 0.985989, 0.98885, 0.991588, 0.995411, 1.00078, 1.00546, 0.994427],
    [0.972784, 0.975892, 0.978946, 0.981932, 0.984835, 0.987635, 0.990312, 0.994048, 0.999297, 1.00405, 0.994762],
    [0.972732, 0.975829, 0.978875, 0.981855, 0.984753, 0.987552, 0.990233, 0.993982, 0.999287, 1.00439, 0.996403],
    [0.973218, 0.976251, 0.979232, 0.982145, 0.984976, 0.987708, 0.990322, 0.993974, 0.999137, 1.00413, 0.996805],
    [0.973833, 0.976814, 0.979739, 0.982597, 0.985371, 0.988046, 0.990602, 0.99417, 0.999198, 1.00401, 0.996903],
    [0.974417, 0.977352, 0.980232, 0.983042, 0.985769, 0.988395, 0.990903, 0.994397, 0.999309, 1.00395, 0.996905],
  ],
  [
    [0.980295, 0.983459, 0.986572, 0.989619, 0.992581, 0.995438, 0.998165, 1.00195, 1.00714, 1.00995, 0.993072],
    [0.976468, 0.979626, 0.982732, 0.985773, 0.98873, 0.991585, 0.994315, 0.998122, 1.00345, 1.0077, 0.994837],
    [0.974981, 0.978156, 0.981282, 0.984344, 0.987327, 0.990212, 0.992979, 0.996854, 1.00235, 1.00747, 0.997382],
    [0.974073, 0.97719, 0.980256, 0.983257, 0.986177, 0.989, 0.991704, 0.995489, 1.00085, 1.00602, 0.997567],
    [0.974023, 0.977129, 0.980186, 0.98318, 0.986095, 0.988915, 0.991621, 0.995417, 1.00083, 1.00633, 0.999114],
    [0.974509, 0.977551, 0.980541, 0.983468, 0.986315, 0.989067, 0.991705, 0.995402, 1.00067, 1.00602, 0.999414],
    [0.975123, 0.978111, 0.981047, 0.983917, 0.986707, 0.989401, 0.991981, 0.995591, 1.00072, 1.00588, 0.99945],
    [0.975704, 0.978648, 0.981537, 0.984361, 0.987102, 0.989747, 0.992278, 0.995813, 1.00082, 1.0058, 0.99941],
  ],
  [
    [0.981746, 0.984953, 0.988121, 0.991239, 0.99429, 0.997256, 1.00012, 1.00416, 1.00996, 1.01512, 1.00285],
    [0.977752, 0.980947, 0.984103, 0.987207, 0.990244, 0.993198, 0.996049, 1.00009, 1.00596, 1.01225, 1.00371],
    [0.976168, 0.979376, 0.982547, 0.985667, 0.988724, 0.991702, 0.994581, 0.99867, 1.00467, 1.01167, 1.00555],
    [0.975145, 0.978292, 0.981399, 0.984455, 0.987444, 0.990353, 0.993162, 0.997148, 1.00299, 1.00988, 1.005],
    [0.975023, 0.978157, 0.981253, 0.984298, 0.987279, 0.99018, 0.992985, 0.996971, 1.00284, 1.00997, 1.00608],
    [0.975419, 0.978488, 0.981515, 0.98449, 0.987399, 0.990228, 0.99296, 0.996837, 1.00253, 1.00943, 1.0059],
    [0.975976, 0.97899, 0.981962, 0.984878, 0.987728, 0.990497, 0.993168, 0.996953, 1.00249, 1.00914, 1.00565],
    [0.976516, 0.979485, 0.982409, 0.985278, 0.988078, 0.990796, 0.993416, 0.997123, 1.00253, 1.00895, 1.00541],
  ],
  [
    [0.984123, 0.98739, 0.990639, 0.993859, 0.997037, 1.00016, 1.00321, 1.00762, 1.01428, 1.02277, 1.01733],
    [0.979838, 0.983087, 0.986314, 0.989511, 0.992664, 0.995762, 0.998788, 1.00316, 1.00981, 1.01901, 1.0167],
    [0.978086, 0.981342, 0.984578, 0.987784, 0.990948, 0.994059, 0.997101, 1.0015, 1.00823, 1.01791, 1.01748],
    [0.976861, 0.980054, 0.983223, 0.986358, 0.98945, 0.992484, 0.995447, 0.999726, 1.00625, 1.01564, 1.01588],
    [0.976617, 0.979793, 0.982946, 0.986066, 0.989143, 0.992164, 0.995115, 0.999379, 1.0059, 1.0154, 1.0163],
    [0.97686, 0.979968, 0.98305, 0.986096, 0.989097, 0.99204, 0.994912, 0.999053, 1.00537, 1.01451, 1.01543],
    [0.977319, 0.980372, 0.983397, 0.986384, 0.989322, 0.992202, 0.995009, 0.999051, 1.0052, 1.01401, 1.01479],
    [0.977789, 0.980796, 0.983773, 0.98671, 0.989598, 0.992425, 0.995178, 0.999137, 1.00514, 1.01368, 1.01428],
  ],
]
cgd_ratio_post = [
  [
    [0.941439, 0.944581, 0.947682, 0.95073, 0.953708, 0.956598, 0.95938, 0.963294, 0.968853, 0.973339, 0.960168],
    [0.950567, 0.953749, 0.956892, 0.959983, 0.963006, 0.965945, 0.96878, 0.97279, 0.9786, 0.984664, 0.975586],
    [0.955565, 0.958786, 0.96197, 0.965105, 0.968177, 0.971168, 0.974061, 0.978172, 0.9842, 0.991182, 0.984775],
    [0.961127, 0.964313, 0.96746, 0.970557, 0.97359, 0.976541, 0.979395, 0.983449, 0.9894, 0.996481, 0.991594],
    [0.964292, 0.967478, 0.970626, 0.973725, 0.976761, 0.97972, 0.982583, 0.986659, 0.992675, 1.00009, 0.996332],
    [0.967963, 0.971094, 0.974185, 0.977226, 0.980203, 0.983101, 0.985905, 0.989892, 0.995771, 1.00304, 0.999763],
    [0.970146, 0.973228, 0.976268, 0.979256, 0.98218, 0.985023, 0.987771, 0.991674, 0.997418, 1.00447, 1.00129],
    [0.971654, 0.974694, 0.97769, 0.980633, 0.98351, 0.986306, 0.989006, 0.992836, 0.998458, 1.00531, 1.00211],
  ],
  [
    [0.938606, 0.941677, 0.9447, 0.94766, 0.95054, 0.95332, 0.955979, 0.959678, 0.964782, 0.967783, 0.952002],
    [0.947874, 0.95099, 0.95406, 0.957069, 0.960001, 0.962837, 0.965556, 0.969366, 0.974752, 0.979476, 0.967925],
    [0.952959, 0.956118, 0.959232, 0.962289, 0.965272, 0.968166, 0.970948, 0.974867, 0.980492, 0.986212, 0.977493],
    [0.958627, 0.961754, 0.964836, 0.967858, 0.970807, 0.973666, 0.976415, 0.980287, 0.985857, 0.991757, 0.984754],
    [0.961859, 0.964987, 0.968072, 0.971099, 0.974055, 0.976924, 0.979686, 0.983587, 0.989237, 0.995521, 0.989768],
    [0.965611, 0.968687, 0.971717, 0.97469, 0.97759, 0.980403, 0.98311, 0.986931, 0.992461, 0.998656, 0.993517],
    [0.967845, 0.970873, 0.973854, 0.976777, 0.979625, 0.982385, 0.98504, 0.988782, 0.994188, 1.00021, 0.995242],
    [0.96939, 0.972377, 0.975316, 0.978193, 0.980997, 0.983712, 0.98632, 0.989992, 0.995284, 1.00112, 0.996193],
  ],
  [
    [0.939784, 0.942835, 0.945834, 0.948767, 0.951614, 0.954355, 0.956968, 0.960584, 0.965498, 0.967815, 0.950737],
    [0.949272, 0.952371, 0.955421, 0.958405, 0.961307, 0.964108, 0.966786, 0.970519, 0.975732, 0.979845, 0.967051],
    [0.95448, 0.957623, 0.960719, 0.963754, 0.96671, 0.969571, 0.972315, 0.976163, 0.981626, 0.986778, 0.976902],
    [0.960285, 0.963398, 0.966463, 0.969465, 0.972389, 0.975217, 0.97793, 0.981735, 0.987152, 0.992519, 0.984458],
    [0.963594, 0.96671, 0.969779, 0.972787, 0.97572, 0.97856, 0.981289, 0.985127, 0.990631, 0.996407, 0.98966],
    [0.967435, 0.9705, 0.973516, 0.97647, 0.979348, 0.982134, 0.984809, 0.988569, 0.993961, 0.999674, 0.993603],
    [0.969721, 0.972739, 0.975706, 0.97861, 0.981437, 0.984172, 0.986795, 0.990478, 0.995749, 1.0013, 0.995438],
    [0.971302, 0.974278, 0.977203, 0.980064, 0.982846, 0.985535, 0.988112, 0.991727, 0.996887, 1.00227, 0.996464],
  ],
  [
    [0.937283, 0.940281, 0.943223, 0.946092, 0.948869, 0.951533, 0.95406, 0.95753, 0.962143, 0.963528, 0.944903],
    [0.946818, 0.949868, 0.952863, 0.955787, 0.958622, 0.96135, 0.963947, 0.967542, 0.972472, 0.97573, 0.961448],
    [0.952061, 0.955156, 0.958199, 0.961176, 0.964068, 0.966858, 0.969525, 0.97324, 0.978431, 0.982772, 0.971488],
    [0.957912, 0.96098, 0.963994, 0.966941, 0.969803, 0.972564, 0.975204, 0.978883, 0.984041, 0.988647, 0.97929],
    [0.961252, 0.964324, 0.967344, 0.970299, 0.973172, 0.975947, 0.978605, 0.982321, 0.987576, 0.992622, 0.984644],
    [0.965134, 0.968156, 0.971125, 0.974028, 0.97685, 0.979573, 0.982179, 0.985823, 0.990978, 0.995997, 0.988777],
    [0.967447, 0.970422, 0.973344, 0.976198, 0.978971, 0.981644, 0.984201, 0.987772, 0.992814, 0.997697, 0.990733],
    [0.969047, 0.971982, 0.974862, 0.977674, 0.980402, 0.983032, 0.985544, 0.989049, 0.993986, 0.998716, 0.991846],
  ],
  [
    [0.938865, 0.941856, 0.944789, 0.947648, 0.950413, 0.953063, 0.955574, 0.959015, 0.963563, 0.964716, 0.945648],
    [0.948577, 0.951622, 0.954609, 0.957524, 0.960349, 0.963064, 0.965646, 0.969214, 0.974083, 0.977125, 0.962405],
    [0.953918, 0.957009, 0.960045, 0.963014, 0.965898, 0.968676, 0.971329, 0.975019, 0.980153, 0.98429, 0.972594],
    [0.959878, 0.962941, 0.96595, 0.96889, 0.971744, 0.974495, 0.977121, 0.980776, 0.98588, 0.990291, 0.980545],
    [0.963278, 0.966347, 0.969362, 0.972311, 0.975177, 0.977942, 0.980587, 0.984281, 0.989484, 0.994342, 0.985996],
    [0.967228, 0.970247, 0.973212, 0.976109, 0.978923, 0.981637, 0.984232, 0.987855, 0.992959, 0.997797, 0.990226],
    [0.969579, 0.972552, 0.97547, 0.978319, 0.981083, 0.983748, 0.986294, 0.989844, 0.994836, 0.999541, 0.992236],
    [0.971205, 0.974138, 0.977014, 0.97982, 0.982542, 0.985162, 0.987664, 0.991148, 0.996035, 1.00059, 0.993384],
  ],
  [
    [0.937922, 0.940899, 0.943819, 0.946664, 0.949416, 0.952054, 0.954554, 0.95798, 0.962514, 0.96371, 0.944817],
    [0.947616, 0.950645, 0.953619, 0.95652, 0.959332, 0.962034, 0.964604, 0.968156, 0.973006, 0.976064, 0.96151],
    [0.952949, 0.956025, 0.959048, 0.962002, 0.964872, 0.967638, 0.970278, 0.973952, 0.979064, 0.983204, 0.971646],
    [0.958903, 0.961952, 0.964947, 0.967873, 0.970714, 0.973452, 0.976066, 0.979704, 0.984786, 0.989192, 0.979558],
    [0.962301, 0.965355, 0.968357, 0.971292, 0.974144, 0.976897, 0.97953, 0.983206, 0.988387, 0.993236, 0.984984],
    [0.966249, 0.969254, 0.972206, 0.97509, 0.977891, 0.980593, 0.983176, 0.986782, 0.991863, 0.996691, 0.9892],
    [0.9686, 0.97156, 0.974464, 0.9773, 0.980052, 0.982705, 0.985239, 0.988772, 0.993742, 0.998436, 0.991206],
    [0.970226, 0.973146, 0.976009, 0.978802, 0.981512, 0.98412, 0.98661, 0.990078, 0.994944, 0.999487, 0.992353],
  ],
  [
    [0.939135, 0.942124, 0.945057, 0.947921, 0.950696, 0.953362, 0.955895, 0.959384, 0.964065, 0.965826, 0.94799],
    [0.948859, 0.9519, 0.954887, 0.957805, 0.960637, 0.963364, 0.965964, 0.969573, 0.974554, 0.9781, 0.964555],
    [0.954208, 0.957294, 0.960329, 0.963299, 0.966188, 0.968977, 0.971646, 0.975372, 0.980608, 0.985194, 0.974568],
    [0.960176, 0.963235, 0.966241, 0.969182, 0.972041, 0.9748, 0.977441, 0.981129, 0.986325, 0.99114, 0.98234],
    [0.96358, 0.966643, 0.969656, 0.972605, 0.975474, 0.978248, 0.980906, 0.984629, 0.989919, 0.995154, 0.987679],
    [0.967532, 0.970545, 0.973507, 0.976405, 0.979222, 0.981944, 0.984551, 0.988201, 0.993385, 0.998575, 0.991798],
    [0.969884, 0.972851, 0.975766, 0.978615, 0.981383, 0.984054, 0.986611, 0.990187, 0.995256, 1.0003, 0.993745],
    [0.971509, 0.974436, 0.97731, 0.980115, 0.98284, 0.985467, 0.98798, 0.991489, 0.996451, 1.00133, 0.994851],
  ],
  [
    [0.94059, 0.943622, 0.946613, 0.949548, 0.952413, 0.955189, 0.957856, 0.961599, 0.966886, 0.970982, 0.957705],
    [0.950148, 0.953226, 0.956263, 0.959245, 0.962158, 0.964985, 0.967707, 0.971545, 0.977071, 0.982646, 0.973397],
    [0.955399, 0.958519, 0.9616, 0.964629, 0.967592, 0.970474, 0.973256, 0.977196, 0.982938, 0.989392, 0.982717],
    [0.961251, 0.96434, 0.967389, 0.970385, 0.973313, 0.976159, 0.978905, 0.982794, 0.988465, 0.995005, 0.989763],
    [0.964583, 0.967675, 0.970726, 0.973727, 0.976662, 0.979516, 0.982274, 0.986188, 0.991928, 0.998796, 0.99464],
    [0.968444, 0.971485, 0.974483, 0.977429, 0.980309, 0.983107, 0.985809, 0.989639, 0.99525, 1.00198, 0.998277],
    [0.970739, 0.973732, 0.976682, 0.979578, 0.982406, 0.985152, 0.987801, 0.991551, 0.997032, 1.00356, 0.999941],
    [0.972322, 0.975275, 0.978183, 0.981035, 0.983818, 0.986519, 0.989121, 0.992801, 0.998165, 1.00449, 1.00085],
  ],
  [
    [0.94297, 0.946065, 0.949138, 0.952177, 0.955171, 0.958105, 0.960964, 0.96507, 0.971219, 0.978623, 0.972102],
    [0.952243, 0.955376, 0.958486, 0.961562, 0.964593, 0.967564, 0.970462, 0.974632, 0.980939, 0.989408, 0.986348],
    [0.957326, 0.960495, 0.963643, 0.966758, 0.969831, 0.972846, 0.975792, 0.980042, 0.986516, 0.995645, 0.994629],
    [0.962976, 0.966111, 0.969222, 0.972299, 0.97533, 0.978302, 0.981203, 0.985384, 0.991745, 1.00078, 1.00064],
    [0.966184, 0.969318, 0.972427, 0.975504, 0.978535, 0.98151, 0.984414, 0.988606, 0.995002, 1.00424, 1.00486],
    [0.96989, 0.972971, 0.976025, 0.979042, 0.982014, 0.984927, 0.987768, 0.991863, 0.998099, 1.00707, 1.00781],
    [0.972086, 0.975119, 0.978122, 0.981088, 0.984006, 0.986863, 0.989647, 0.993655, 0.999743, 1.00844, 1.00908],
    [0.973599, 0.97659, 0.979551, 0.982472, 0.985343, 0.988152, 0.990888, 0.99482, 1.00078, 1.00922, 1.00972],
  ],
]

[[corner.tt.nmos.spot]]
name = "mu_cox"
predicted = 8.326553e-05
simulated = 8.377648e-05
deviation = -0.006098965
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "gds"
predicted = 0.0001609737
simulated = 0.0001598582
deviation = 0.006978158
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "vth"
predicted = 0.2044173
simulated = 0.2047555
deviation = -0.0003382036
tolerance = 0.01

[[corner.tt.nmos.spot]]
name = "vdssat"
predicted = 0.3307223
simulated = 0.3304493
deviation = 0.0008261047
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "cox"
predicted = 1.768744e-13
simulated = 1.767315e-13
deviation = 0.0008083697
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "cgd"
predicted = 8.196641e-14
simulated = 8.202767e-14
deviation = -0.0007468591
tolerance = 0.005

[[corner.tt.nmos.spot]]
name = "cgd"
predicted = 8.196641e-14
simulated = 8.202767e-14
deviation = -0.0007468591
tolerance = 0.005

[[corner.tt.nmos.spot]]
name = "cgd_post"
predicted = 8.077266e-14
simulated = 8.083386e-14
deviation = -0.0007570996
tolerance = 0.005

[[corner.tt.nmos.spot]]
name = "cov"
predicted = 3.145487e-15
simulated = 3.15094e-15
deviation = -0.001730436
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
simulated = 4.9541e-16
deviation = -0.0007692474
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "junction_total"
predicted = 1.898775e-15
simulated = 1.902374e-15
deviation = -0.001891761
tolerance = 0.03

[[corner.tt.nmos.spot]]
name = "noise_factor"
predicted = 1.400888
simulated = 1.362536
deviation = 0.02814727
tolerance = 0.05

[[corner.tt.nmos.spot]]
name = "flicker"
predicted = 1.532288e-22
simulated = 1.54581e-22
deviation = -0.008747579
tolerance = 0.15

[[corner.tt.nmos.spot]]
name = "gamma_saturation"
predicted = 0.7972296
simulated = 0.7971754
deviation = 6.802024e-05
tolerance = 0.05

[corner.tt.pmos]
# gate and overlap capacitance
cox_f_per_m2 = 0.01187299
cox_dl_um = 0.06104682
cox_residual = 0.000994996
cov_f_per_m = 5.185155e-10
# per length
mu_cox_a_per_v2 = [9.663173e-05, 9.746583e-05, 9.775621e-05, 9.774726e-05, 9.766194e-05, 9.754331e-05]
mu_cox_residual = [0.01773985, 0.01855244, 0.01859448, 0.01885837, 0.01937359, 0.02011118]
vth_v = [0.3534617, 0.3472827, 0.3441061, 0.3430453, 0.3425176, 0.3422026]
vdssat_v = [0.3312448, 0.3349781, 0.3369688, 0.3376469, 0.3379873, 0.3381917]
vov_v = [0.4073957, 0.4168551, 0.4207366, 0.4218557, 0.4224241, 0.4228179]
gds_slope = [1.281575, 1.275553, 1.272012, 1.270987, 1.270692, 1.270746]
gds_residual = [0.003775614, 0.002507007, 0.0006782817, 0.0003799228, 0.0004720159, 0.0006534107]
vdssat_cdg_v = [0.5779807, 0.6051696, 0.6166172, 0.6199122, 0.6214341, 0.6223021]
cdg_residual = [0.03388239, 0.0322278, 0.03203498, 0.0320652, 0.03209881, 0.03212492]
cdg_model_vdssat_residual = [0.2321516, 0.2330339, 0.2327119, 0.2324572, 0.2322988, 0.2321931]
cgd_model_vdssat_residual = [0.1578542, 0.1170625, 0.1006164, 0.095896, 0.09369708, 0.09243291]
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
junction_area_f_per_m2 = [0.0008873625, 0.0008826997, 0.0008758873, 0.0008649874, 0.0008447149, 0.0008262073, 0.0008092021]
junction_sidewall_f_per_m = [3.260734e-11, 3.253537e-11, 3.243051e-11, 3.226313e-11, 3.195226e-11, 3.166711e-11, 3.140259e-11]
junction_gate_f_per_m = [2.776949e-11, 2.762639e-11, 2.741606e-11, 2.707633e-11, 2.643363e-11, 2.583407e-11, 2.527208e-11]
# noise per length (rows) and VDS above 0 (columns)
noise_factor = [
  [1.917928, 1.968119, 2.066947, 2.346268, 2.828361, 3.779593],
  [1.917019, 1.966034, 2.062176, 2.329442, 2.772486, 3.621159],
  [1.916738, 1.965315, 2.060443, 2.32346, 2.751938, 3.553445],
  [1.916824, 1.965294, 2.060167, 2.322097, 2.746691, 3.534016],
  [1.917192, 1.965635, 2.060427, 2.321953, 2.74491, 3.525716],
  [1.917979, 1.966441, 2.061245, 2.322689, 2.744926, 3.522288],
]
noise_factor_gds0 = [
  [1.859133, 1.816597, 1.747077, 1.615051, 1.49656, 1.398493],
  [1.859454, 1.817798, 1.749701, 1.620123, 1.502705, 1.402849],
  [1.859612, 1.818276, 1.750699, 1.622042, 1.505118, 1.40461],
  [1.859797, 1.818538, 1.751086, 1.622652, 1.505841, 1.405123],
  [1.860194, 1.818965, 1.751563, 1.623214, 1.506438, 1.4056],
  [1.860977, 1.81977, 1.752393, 1.624083, 1.50731, 1.406376],
]
flicker_kf_v2_m2 = [
  [2.890067e-21, 2.755617e-21, 2.545673e-21, 2.173627e-21, 1.85451e-21, 1.58572e-21],
  [3.014011e-21, 2.874404e-21, 2.656972e-21, 2.273119e-21, 1.94823e-21, 1.672103e-21],
  [3.073513e-21, 2.923049e-21, 2.701469e-21, 2.312759e-21, 1.98611e-21, 1.710007e-21],
  [3.192502e-21, 2.952206e-21, 2.717269e-21, 2.324216e-21, 1.996666e-21, 1.720962e-21],
  [3.810152e-21, 3.042406e-21, 2.74303e-21, 2.333815e-21, 2.003263e-21, 1.726966e-21],
  [7.789467e-21, 3.361323e-21, 2.817804e-21, 2.353567e-21, 2.013116e-21, 1.733662e-21],
]
flicker_exponent = [
  [0.9999998, 1.0, 0.9999998, 1.0, 1.0, 0.9999999],
  [1.000008, 1.0, 1.0, 1.0, 1.0, 1.0],
  [1.000463, 1.000078, 1.000021, 1.000006, 1.000003, 1.000002],
  [1.005386, 1.000891, 1.000239, 1.000068, 1.000034, 1.000021],
  [1.031412, 1.00506, 1.001348, 1.000385, 1.000193, 1.000121],
  [1.137664, 1.019764, 1.005191, 1.001475, 1.00074, 1.000463],
]
flicker_corner_hz = [
  [2149.473, 13236.65, 51601.8, 195146.4, 411061.8, 671445.6],
  [551.0674, 3393.859, 13233.27, 50092.54, 105894.3, 174582.5],
  [139.2125, 856.6695, 3340.176, 12644.84, 26753.81, 44255.18],
  [62.77228, 381.6241, 1486.775, 5628.243, 11910.21, 19718.85],
  [38.29213, 215.8897, 836.2106, 3163.899, 6696.051, 11091.07],
  [34.3796, 141.8415, 535.722, 2020.985, 4277.268, 7087.114],
]
# gate-drain capacitance over eqn 2b, by width, length and VDS, with pre_layout = 1 and 0
cgd_ratio = [
  [
    [0.965133, 0.968733, 0.972294, 0.975801, 0.979242, 0.9826, 0.985856, 0.990493, 0.997289, 1.00439, 0.994813],
    [0.966458, 0.970091, 0.973679, 0.977211, 0.980674, 0.98405, 0.987322, 0.991987, 0.99887, 1.00669, 0.998444],
    [0.966872, 0.970519, 0.974121, 0.977665, 0.981138, 0.984523, 0.987803, 0.992477, 0.999391, 1.00752, 1.00014],
    [0.967103, 0.970776, 0.974403, 0.977972, 0.981469, 0.984877, 0.98818, 0.992889, 0.999875, 1.00839, 1.00212],
    [0.967144, 0.970829, 0.974468, 0.978048, 0.981556, 0.984975, 0.988288, 0.993013, 1.00003, 1.0087, 1.00299],
    [0.967131, 0.970831, 0.974485, 0.978081, 0.981605, 0.985039, 0.988368, 0.993117, 1.00018, 1.00904, 1.00392],
    [0.967102, 0.97081, 0.974473, 0.978078, 0.981609, 0.985052, 0.988389, 0.993152, 1.00023, 1.00919, 1.00438],
    [0.967076, 0.97079, 0.974458, 0.978067, 0.981605, 0.985053, 0.988396, 0.993167, 1.00027, 1.00928, 1.00466],
  ],
  [
    [0.968187, 0.971831, 0.975437, 0.978992, 0.982484, 0.985895, 0.989205, 0.993932, 1.0009, 1.00844, 0.999503],
    [0.969205, 0.972871, 0.976493, 0.980062, 0.983562, 0.986977, 0.99029, 0.995018, 1.00202, 1.01014, 1.00232],
    [0.969466, 0.973142, 0.976773, 0.980347, 0.983851, 0.987269, 0.990581, 0.995308, 1.00232, 1.01067, 1.00361],
    [0.969549, 0.973245, 0.976896, 0.98049, 0.984012, 0.987446, 0.990776, 0.995526, 1.00258, 1.01126, 1.0052],
    [0.969518, 0.973224, 0.976885, 0.980487, 0.984017, 0.987459, 0.990796, 0.995557, 1.00263, 1.01144, 1.00589],
    [0.969435, 0.973154, 0.976828, 0.980444, 0.983986, 0.987441, 0.99079, 0.99557, 1.00268, 1.01165, 1.00665],
    [0.969372, 0.973099, 0.97678, 0.980403, 0.983953, 0.987415, 0.990771, 0.995562, 1.00269, 1.01175, 1.00703],
    [0.969327, 0.973058, 0.976744, 0.980371, 0.983927, 0.987393, 0.990754, 0.995552, 1.0027, 1.0118, 1.00726],
  ],
  [
    [0.966099, 0.969752, 0.973368, 0.976935, 0.980438, 0.983862, 0.987187, 0.991938, 0.998952, 1.00665, 0.997974],
    [0.966816, 0.970483, 0.974108, 0.977679, 0.981183, 0.984602, 0.987919, 0.992656, 0.999676, 1.00786, 1.00016],
    [0.966927, 0.970601, 0.974231, 0.977804, 0.981307, 0.984724, 0.988037, 0.992764, 0.999775, 1.00815, 1.00114],
    [0.966863, 0.970554, 0.9742, 0.977789, 0.981306, 0.984736, 0.98806, 0.992803, 0.999849, 1.00851, 1.00244],
    [0.966759, 0.970459, 0.974113, 0.977709, 0.981232, 0.984667, 0.987997, 0.992747, 0.999806, 1.00858, 1.00298],
    [0.966605, 0.970317, 0.973982, 0.977589, 0.981124, 0.98457, 0.987909, 0.992675, 0.999762, 1.00867, 1.00361],
    [0.966508, 0.970226, 0.973898, 0.977511, 0.981052, 0.984505, 0.98785, 0.992626, 0.999729, 1.00872, 1.00392],
    [0.966442, 0.970164, 0.97384, 0.977458, 0.981003, 0.98446, 0.98781, 0.992591, 0.999706, 1.00874, 1.00411],
  ],
  [
    [0.968839, 0.972519, 0.976163, 0.979758, 0.98329, 0.986743, 0.990097, 0.994892, 1.00198, 1.00982, 1.00124],
    [0.969384, 0.973072, 0.976718, 0.98031, 0.983833, 0.987272, 0.990609, 0.995373, 1.00243, 1.01066, 1.00292],
    [0.969411, 0.973103, 0.97675, 0.98034, 0.983859, 0.987291, 0.990619, 0.995366, 1.0024, 1.01078, 1.00366],
    [0.969264, 0.972971, 0.976631, 0.980233, 0.983763, 0.987203, 0.990538, 0.995295, 1.00235, 1.01098, 1.00473],
    [0.969122, 0.972835, 0.976502, 0.980109, 0.983643, 0.987088, 0.990425, 0.995186, 1.00225, 1.01097, 1.00517],
    [0.96893, 0.972653, 0.97633, 0.979947, 0.983491, 0.986945, 0.990291, 0.995063, 1.00215, 1.011, 1.0057],
    [0.968814, 0.972543, 0.976226, 0.979849, 0.983399, 0.986858, 0.99021, 0.99499, 1.00209, 1.01101, 1.00597],
    [0.968738, 0.972471, 0.976158, 0.979784, 0.983337, 0.986801, 0.990156, 0.994941, 1.00205, 1.01101, 1.00613],
  ],
  [
    [0.966626, 0.970313, 0.973963, 0.977564, 0.981102, 0.984562, 0.987924, 0.992729, 0.999832, 1.0077, 0.999133],
    [0.966915, 0.970603, 0.974248, 0.977839, 0.981362, 0.984799, 0.988134, 0.992895, 0.999946, 1.00812, 1.00027],
    [0.966815, 0.970504, 0.974146, 0.977732, 0.981247, 0.984674, 0.987995, 0.992732, 0.999747, 1.00804, 1.00075],
    [0.966544, 0.970244, 0.973897, 0.977492, 0.981013, 0.984446, 0.98777, 0.99251, 0.999533, 1.00804, 1.00157],
    [0.96634, 0.970045, 0.973703, 0.977302, 0.980826, 0.984261, 0.987586, 0.992327, 0.999351, 1.00794, 1.0019],
    [0.966088, 0.969802, 0.973469, 0.977076, 0.980609, 0.98405, 0.987383, 0.992133, 0.999173, 1.00788, 1.00232],
    [0.965942, 0.969662, 0.973335, 0.976947, 0.980484, 0.98393, 0.987268, 0.992024, 0.999076, 1.00784, 1.00253],
    [0.965848, 0.969572, 0.973248, 0.976863, 0.980404, 0.983853, 0.987194, 0.991955, 0.999015, 1.00782, 1.00266],
  ],
  [
    [0.967906, 0.971603, 0.975263, 0.978875, 0.982423, 0.985892, 0.989261, 0.994076, 1.00119, 1.00902, 1.00032],
    [0.968112, 0.971808, 0.97546, 0.979057, 0.982584, 0.986027, 0.989365, 0.994127, 1.00117, 1.00928, 1.0012],
    [0.967972, 0.971666, 0.975315, 0.978905, 0.982423, 0.985852, 0.989175, 0.993909, 1.00091, 1.00911, 1.00157],
    [0.967662, 0.971366, 0.975023, 0.978621, 0.982143, 0.985576, 0.988899, 0.993634, 1.00064, 1.00904, 1.00229],
    [0.967439, 0.971148, 0.974809, 0.97841, 0.981935, 0.985368, 0.988692, 0.993425, 1.00043, 1.0089, 1.00256],
    [0.967169, 0.970886, 0.974555, 0.978164, 0.981696, 0.985136, 0.988465, 0.993206, 1.00022, 1.0088, 1.00294],
    [0.967014, 0.970737, 0.974411, 0.978024, 0.981561, 0.985006, 0.988339, 0.993086, 1.00011, 1.00875, 1.00313],
    [0.966915, 0.970642, 0.974319, 0.977935, 0.981475, 0.984923, 0.988259, 0.993011, 1.00004, 1.00872, 1.00325],
  ],
  [
    [0.966789, 0.970489, 0.974153, 0.977766, 0.981317, 0.984787, 0.988158, 0.992975, 1.00008, 1.00788, 0.999062],
    [0.966872, 0.970567, 0.974219, 0.977815, 0.981341, 0.984781, 0.988116, 0.992872, 0.9999, 1.00793, 0.999676],
    [0.966671, 0.970363, 0.974009, 0.977597, 0.981111, 0.984536, 0.987853, 0.992579, 0.999556, 1.00767, 0.999917],
    [0.9663, 0.970001, 0.973655, 0.977247, 0.980765, 0.984192, 0.987508, 0.992229, 0.999203, 1.0075, 1.00052],
    [0.966048, 0.969753, 0.973409, 0.977005, 0.980524, 0.983951, 0.987266, 0.991985, 0.998953, 1.00731, 1.00074],
    [0.965749, 0.969462, 0.973126, 0.976728, 0.980254, 0.983686, 0.987007, 0.991732, 0.998711, 1.00717, 1.00106],
    [0.96558, 0.969298, 0.972967, 0.976574, 0.980103, 0.98354, 0.986864, 0.991595, 0.998584, 1.0071, 1.00123],
    [0.965473, 0.969194, 0.972866, 0.976476, 0.980009, 0.983448, 0.986774, 0.991509, 0.998504, 1.00706, 1.00134],
  ],
  [
    [0.966822, 0.970529, 0.974197, 0.977816, 0.981369, 0.984842, 0.988213, 0.993026, 1.00012, 1.00778, 0.998654],
    [0.966795, 0.970492, 0.974146, 0.977742, 0.981267, 0.984704, 0.988033, 0.992778, 0.99977, 1.00763, 0.998981],
    [0.96654, 0.970233, 0.973878, 0.977464, 0.980975, 0.984395, 0.987705, 0.992414, 0.999349, 1.00727, 0.999091],
    [0.966116, 0.969816, 0.973468, 0.977057, 0.980569, 0.983988, 0.987295, 0.991997, 0.998921, 1.00701, 0.999576],
    [0.965838, 0.969542, 0.973195, 0.976786, 0.980299, 0.983717, 0.987022, 0.99172, 0.998635, 1.00679, 0.999743],
    [0.965514, 0.969225, 0.972885, 0.976482, 0.98, 0.983424, 0.986732, 0.991435, 0.998359, 1.00661, 1.00002],
    [0.965334, 0.969049, 0.972713, 0.976314, 0.979837, 0.983263, 0.986576, 0.991283, 0.998215, 1.00651, 1.00016],
    [0.965219, 0.968937, 0.972605, 0.976209, 0.979734, 0.983163, 0.986478, 0.991188, 0.998126, 1.00646, 1.00026],
  ],
  [
    [0.966809, 0.970517, 0.974187, 0.977806, 0.98136, 0.984831, 0.9882, 0.993007, 1.00008, 1.00764, 0.99827],
    [0.966731, 0.970429, 0.974081, 0.977676, 0.981199, 0.984632, 0.987957, 0.992691, 0.999656, 1.00739, 0.99846],
    [0.966451, 0.970143, 0.973787, 0.977371, 0.980879, 0.984294, 0.987597, 0.992294, 0.999198, 1.00699, 0.998509],
    [0.966003, 0.969702, 0.973351, 0.976937, 0.980445, 0.983859, 0.987158, 0.991846, 0.998735, 1.00669, 0.998942],
    [0.965713, 0.969415, 0.973066, 0.976653, 0.980161, 0.983574, 0.986871, 0.991554, 0.998433, 1.00644, 0.999084],
    [0.965377, 0.969086, 0.972744, 0.976337, 0.97985, 0.983266, 0.986567, 0.991254, 0.998141, 1.00624, 0.999337],
    [0.965191, 0.968905, 0.972566, 0.976163, 0.97968, 0.9831, 0.986404, 0.991095, 0.997989, 1.00614, 0.999475],
    [0.965073, 0.96879, 0.972454, 0.976054, 0.979573, 0.982996, 0.986302, 0.990996, 0.997896, 1.00608, 0.999561],
  ],
]
cgd_ratio_post = [
  [
    [0.913173, 0.91656, 0.919904, 0.923194, 0.926414, 0.92955, 0.932582, 0.936881, 0.943115, 0.949171, 0.938844],
    [0.931396, 0.934883, 0.938324, 0.941708, 0.945021, 0.948246, 0.951366, 0.955799, 0.962299, 0.969387, 0.960583],
    [0.940415, 0.943952, 0.947443, 0.950874, 0.954234, 0.957504, 0.960668, 0.965168, 0.97179, 0.979356, 0.971535],
    [0.949358, 0.952956, 0.956508, 0.960001, 0.963421, 0.966752, 0.969977, 0.974568, 0.981355, 0.989482, 0.9829],
    [0.953795, 0.957424, 0.961006, 0.964529, 0.967979, 0.971339, 0.974593, 0.979229, 0.986095, 0.994476, 0.988519],
    [0.958204, 0.961867, 0.965483, 0.969041, 0.972525, 0.97592, 0.979209, 0.983898, 0.990856, 0.99952, 0.99424],
    [0.960396, 0.964077, 0.967711, 0.971286, 0.974789, 0.978202, 0.981509, 0.986227, 0.993234, 1.00204, 0.997105],
    [0.961707, 0.965398, 0.969043, 0.97263, 0.976143, 0.979568, 0.982886, 0.987621, 0.994659, 1.00355, 0.998826],
  ],
  [
    [0.916049, 0.919478, 0.922866, 0.926201, 0.92947, 0.932656, 0.935741, 0.940126, 0.946521, 0.953002, 0.94329],
    [0.934037, 0.937556, 0.941031, 0.94445, 0.947799, 0.951062, 0.954221, 0.958718, 0.965331, 0.972708, 0.964318],
    [0.942935, 0.9465, 0.950019, 0.95348, 0.95687, 0.960172, 0.963369, 0.96792, 0.974634, 0.982424, 0.974911],
    [0.951758, 0.955379, 0.958955, 0.962472, 0.965917, 0.969273, 0.972524, 0.977156, 0.984015, 0.992304, 0.985928],
    [0.956135, 0.959785, 0.963389, 0.966933, 0.970405, 0.973789, 0.977066, 0.981737, 0.988664, 0.99718, 0.99138],
    [0.960487, 0.964169, 0.967804, 0.971381, 0.974885, 0.9783, 0.981609, 0.986329, 0.99334, 1.00211, 0.996943],
    [0.962651, 0.96635, 0.970002, 0.973595, 0.977117, 0.980549, 0.983875, 0.98862, 0.995675, 1.00458, 0.999735],
    [0.963946, 0.967654, 0.971317, 0.974921, 0.978452, 0.981895, 0.985232, 0.989993, 0.997076, 1.00606, 1.00141],
  ],
  [
    [0.914064, 0.917501, 0.920899, 0.924245, 0.927526, 0.930725, 0.933823, 0.938232, 0.944675, 0.951305, 0.941847],
    [0.93173, 0.935251, 0.938728, 0.94215, 0.945502, 0.948769, 0.951933, 0.956437, 0.963069, 0.970507, 0.962239],
    [0.940463, 0.944026, 0.947544, 0.951004, 0.954393, 0.957695, 0.960891, 0.965443, 0.97216, 0.979969, 0.972512],
    [0.949119, 0.952736, 0.956307, 0.959819, 0.963259, 0.966611, 0.969857, 0.974482, 0.981329, 0.989598, 0.983213],
    [0.953414, 0.957057, 0.960654, 0.964193, 0.967657, 0.971034, 0.974304, 0.978965, 0.985874, 0.994351, 0.988513],
    [0.957683, 0.961357, 0.964984, 0.968552, 0.972048, 0.975455, 0.978754, 0.98346, 0.990446, 0.999161, 0.993927],
    [0.959807, 0.963496, 0.96714, 0.970724, 0.974235, 0.977658, 0.980974, 0.985704, 0.992732, 1.00157, 0.996646],
    [0.961077, 0.964776, 0.968429, 0.972024, 0.975545, 0.978978, 0.982304, 0.987049, 0.994103, 1.00302, 0.998281],
  ],
  [
    [0.916642, 0.920106, 0.92353, 0.926903, 0.930211, 0.933437, 0.936564, 0.941014, 0.947526, 0.954284, 0.94492],
    [0.934198, 0.937739, 0.941236, 0.944678, 0.94805, 0.951336, 0.954518, 0.959049, 0.96572, 0.9732, 0.964885],
    [0.942875, 0.946455, 0.949989, 0.953466, 0.956871, 0.960187, 0.963398, 0.967969, 0.974711, 0.982523, 0.974951],
    [0.951475, 0.955106, 0.95869, 0.962216, 0.965668, 0.969031, 0.972287, 0.976925, 0.983784, 0.99202, 0.985459],
    [0.955743, 0.959399, 0.963008, 0.966558, 0.970034, 0.97342, 0.976698, 0.981368, 0.988283, 0.99671, 0.990668],
    [0.959986, 0.963671, 0.967309, 0.970888, 0.974393, 0.977807, 0.981113, 0.985825, 0.992811, 1.00146, 0.995998],
    [0.962096, 0.965797, 0.969451, 0.973045, 0.976565, 0.979994, 0.983316, 0.988051, 0.995076, 1.00384, 0.998678],
    [0.963359, 0.967069, 0.970733, 0.974336, 0.977866, 0.981305, 0.984636, 0.989385, 0.996435, 1.00527, 1.00029],
  ],
  [
    [0.914537, 0.918007, 0.921437, 0.924816, 0.92813, 0.931363, 0.934495, 0.938955, 0.945484, 0.952265, 0.94291],
    [0.931812, 0.935353, 0.93885, 0.942291, 0.945661, 0.948946, 0.952126, 0.956654, 0.963314, 0.970746, 0.96232],
    [0.940346, 0.943923, 0.947454, 0.950926, 0.954326, 0.957638, 0.960842, 0.965403, 0.972122, 0.979852, 0.972112],
    [0.948802, 0.952426, 0.956004, 0.959523, 0.962967, 0.966321, 0.969567, 0.974188, 0.981012, 0.989135, 0.982354],
    [0.952997, 0.956646, 0.960247, 0.963788, 0.967254, 0.97063, 0.973896, 0.978547, 0.985421, 0.99372, 0.987435],
    [0.957169, 0.960845, 0.964474, 0.968042, 0.971535, 0.974937, 0.97823, 0.98292, 0.98986, 0.998368, 0.992641],
    [0.959244, 0.962935, 0.966579, 0.970162, 0.97367, 0.977086, 0.980394, 0.985105, 0.992081, 1.0007, 0.995262],
    [0.960485, 0.964186, 0.967839, 0.971431, 0.974948, 0.978374, 0.98169, 0.986415, 0.993414, 1.0021, 0.99684],
  ],
  [
    [0.915739, 0.919218, 0.922658, 0.926047, 0.929369, 0.932611, 0.935751, 0.94022, 0.946756, 0.953503, 0.944007],
    [0.93296, 0.936509, 0.940012, 0.943459, 0.946834, 0.950123, 0.953306, 0.957834, 0.964489, 0.971846, 0.963203],
    [0.941467, 0.94505, 0.948585, 0.952062, 0.955465, 0.958779, 0.961984, 0.966543, 0.973248, 0.980885, 0.972894],
    [0.949897, 0.953526, 0.957107, 0.960628, 0.964074, 0.967428, 0.970673, 0.975288, 0.982092, 0.990105, 0.983045],
    [0.954079, 0.957732, 0.961336, 0.964878, 0.968346, 0.97172, 0.974984, 0.979628, 0.986478, 0.99466, 0.988084],
    [0.958238, 0.961918, 0.965549, 0.969118, 0.972612, 0.976012, 0.979302, 0.983983, 0.990896, 0.999281, 0.993252],
    [0.960308, 0.964002, 0.967647, 0.971231, 0.974739, 0.978153, 0.981457, 0.986159, 0.993108, 1.0016, 0.995855],
    [0.961546, 0.965249, 0.968904, 0.972496, 0.976013, 0.979436, 0.982749, 0.987464, 0.994435, 1.00299, 0.997423],
  ],
  [
    [0.914675, 0.918157, 0.9216, 0.92499, 0.928315, 0.931558, 0.934699, 0.939169, 0.945701, 0.952409, 0.942805],
    [0.931761, 0.935309, 0.938812, 0.942257, 0.945631, 0.948917, 0.952097, 0.956619, 0.963257, 0.970539, 0.961722],
    [0.940198, 0.943779, 0.947313, 0.950787, 0.954186, 0.957496, 0.960696, 0.965245, 0.971927, 0.979472, 0.97128],
    [0.948558, 0.952184, 0.955762, 0.959278, 0.962719, 0.966067, 0.969305, 0.973908, 0.980682, 0.988589, 0.981303],
    [0.952706, 0.956355, 0.959954, 0.963492, 0.966953, 0.970321, 0.973577, 0.978206, 0.985024, 0.993094, 0.98628],
    [0.956831, 0.960506, 0.964132, 0.967695, 0.971182, 0.974574, 0.977855, 0.982521, 0.989399, 0.997665, 0.99139],
    [0.958883, 0.962572, 0.966212, 0.96979, 0.97329, 0.976697, 0.979991, 0.984677, 0.99159, 0.999959, 0.993966],
    [0.960111, 0.963809, 0.967458, 0.971045, 0.974553, 0.977969, 0.981272, 0.98597, 0.992905, 1.00134, 0.995517],
  ],
  [
    [0.914695, 0.918183, 0.92163, 0.925025, 0.928352, 0.931596, 0.934738, 0.939204, 0.945716, 0.952297, 0.942384],
    [0.93168, 0.93523, 0.938734, 0.942179, 0.945552, 0.948835, 0.95201, 0.95652, 0.963122, 0.970237, 0.961028],
    [0.940066, 0.943647, 0.94718, 0.950652, 0.954048, 0.957352, 0.960545, 0.965078, 0.971718, 0.979078, 0.970457],
    [0.948375, 0.952, 0.955575, 0.959088, 0.962523, 0.965864, 0.969092, 0.973675, 0.9804, 0.988106, 0.980364],
    [0.952497, 0.956144, 0.959741, 0.963274, 0.966728, 0.970088, 0.973333, 0.977941, 0.984707, 0.992568, 0.985287],
    [0.956596, 0.96027, 0.963892, 0.96745, 0.970929, 0.974313, 0.977582, 0.982224, 0.989048, 0.997099, 0.990348],
    [0.958637, 0.962324, 0.965959, 0.969531, 0.973024, 0.976421, 0.979703, 0.984366, 0.991221, 0.999373, 0.9929],
    [0.959857, 0.963553, 0.967197, 0.970778, 0.974279, 0.977685, 0.980975, 0.98565, 0.992526, 1.00074, 0.994438],
  ],
  [
    [0.914675, 0.918165, 0.921614, 0.925009, 0.928336, 0.931579, 0.934718, 0.939177, 0.945669, 0.952145, 0.941997],
    [0.931614, 0.935164, 0.938668, 0.942112, 0.945482, 0.948761, 0.951931, 0.956431, 0.963005, 0.969996, 0.960509],
    [0.939977, 0.943557, 0.947089, 0.950559, 0.953951, 0.95725, 0.960437, 0.964957, 0.971566, 0.978795, 0.969879],
    [0.948261, 0.951886, 0.955459, 0.958968, 0.962399, 0.965734, 0.968955, 0.973524, 0.980214, 0.987782, 0.979732],
    [0.952372, 0.956018, 0.959612, 0.963141, 0.966591, 0.969944, 0.973182, 0.977775, 0.984505, 0.992225, 0.984632],
    [0.956461, 0.960131, 0.963751, 0.967305, 0.970779, 0.974156, 0.977417, 0.982044, 0.98883, 0.996737, 0.98967],
    [0.958495, 0.96218, 0.965813, 0.96938, 0.972868, 0.976258, 0.979532, 0.984178, 0.990996, 0.999003, 0.992212],
    [0.959712, 0.963406, 0.967047, 0.970623, 0.974119, 0.977518, 0.9808, 0.985458, 0.992297, 1.00036, 0.993745],
  ],
]

[[corner.tt.pmos.spot]]
name = "mu_cox"
predicted = 1.867486e-05
simulated = 1.881618e-05
deviation = -0.007510645
tolerance = 0.05

[[corner.tt.pmos.spot]]
name = "gds"
predicted = 4.126096e-05
simulated = 4.117693e-05
deviation = 0.002040727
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
predicted = 8.368102e-14
simulated = 8.379451e-14
deviation = -0.001354394
tolerance = 0.005

[[corner.tt.pmos.spot]]
name = "cgd_post"
predicted = 8.212158e-14
simulated = 8.223446e-14
deviation = -0.001372632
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
predicted = 5.134731e-23
simulated = 5.191268e-23
deviation = -0.01089069
tolerance = 0.15

[[corner.tt.pmos.spot]]
name = "gamma_saturation"
predicted = 1.542864
simulated = 1.544651
deviation = -0.001157103
tolerance = 0.05
