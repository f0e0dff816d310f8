import math

import numpy as np
import sympy

BOLTZMANN = 1.380649e-23
EPSILON_OX = 3.9 * 8.8541878128e-12


class EquationError(ValueError):
    pass


def _finite(name, value, positive=True, allow_zero=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise EquationError(f"{name} = {value!r} is not a number") from None
    if not np.all(np.isfinite(array)):
        raise EquationError(f"{name} = {value!r} is not finite")
    if positive and (np.any(array < 0) or (not allow_zero and np.any(array == 0))):
        raise EquationError(f"{name} = {value!r} must be {'at least 0' if allow_zero else 'positive'}")
    return array if array.ndim else float(array)


# eqn 1, derived from the small-signal circuit of Fig. 2

def quad_small_signal():
    """Solve Fig. 2 by nodal analysis and return (i_out1 - i_out2)/v_in and its symbols.

    Every transistor is a gm from its gate to its drain and a Cgd between them. The
    drains are held at AC ground by sources whose currents are the outputs, and the
    gates are driven by +v_in/2 and -v_in/2.
    """
    s, v_in = sympy.symbols("s v_in")
    gm1, gm2, cgd1, cgd2 = sympy.symbols("g_m1 g_m2 C_gd1 C_gd2", positive=True)
    v_xa, v_xb, i_out1, i_out2 = sympy.symbols("v_xa v_xb i_out1 i_out2")
    gates = {"inp": v_in / 2, "inn": -v_in / 2}
    drains = {"xa": v_xa, "xb": v_xb}
    devices = [
        ("inp", "xa", gm1, cgd1),
        ("inn", "xb", gm1, cgd1),
        ("inn", "xa", gm2, cgd2),
        ("inp", "xb", gm2, cgd2),
    ]

    def leaving(node):
        # current from the node into every device drain and gate-drain capacitor
        total = 0
        for gate, drain, gm, cgd in devices:
            if drain == node:
                total += gm * gates[gate] + s * cgd * (drains[drain] - gates[gate])
        return total

    equations = [
        sympy.Eq(i_out1, leaving("xa")),
        sympy.Eq(i_out2, leaving("xb")),
        sympy.Eq(v_xa, 0),
        sympy.Eq(v_xb, 0),
    ]
    solution = sympy.solve(equations, [i_out1, i_out2, v_xa, v_xb], dict=True)[0]
    transfer = sympy.simplify((solution[i_out1] - solution[i_out2]) / v_in)
    return transfer, {"s": s, "gm1": gm1, "gm2": gm2, "cgd1": cgd1, "cgd2": cgd2}


def eqn1_letter(symbols):
    """Eqn 1 as the letter prints it, in the symbols of quad_small_signal (s = j*omega)."""
    gm1, gm2, cgd1, cgd2 = (symbols[name] for name in ("gm1", "gm2", "cgd1", "cgd2"))
    return (gm1 - gm2) * (1 - symbols["s"] * (cgd1 - cgd2) / (gm1 - gm2))


def derived_eqn1_text():
    transfer, symbols = quad_small_signal()
    omega = sympy.symbols("omega", positive=True)
    response = sympy.expand(transfer.subs(symbols["s"], sympy.I * omega))
    real = sympy.factor(sympy.re(response))
    imaginary = sympy.factor(sympy.im(response))
    return f"(i_out1 - i_out2)/v_in = {sympy.sstr(real)} + j*({sympy.sstr(imaginary)})"


# device equations 2a and 2b

def alpha(vds_v, vdssat_v):
    """alpha = 1 - VDS/VDSSAT, defined only in the triode region (0 <= VDS < VDSSAT)."""
    vds = np.asarray(_finite("vds_v", vds_v, allow_zero=True))
    vdssat = np.asarray(_finite("vdssat_v", vdssat_v))
    if np.any(vds >= vdssat):
        raise EquationError(f"VDS = {vds_v} V is not below VDSSAT = {vdssat_v} V, so the device is not in triode")
    result = 1 - vds / vdssat
    return result if result.ndim else float(result)


def cox_f_per_m2(tox_m):
    return EPSILON_OX / _finite("tox_m", tox_m)


def cgd_shape(a):
    """The alpha factor of eqn 2b, Cgd / (W L Cox): 1/2 at alpha = 1, 0 at alpha = 0."""
    return 2 / 3 * (a**2 + 2 * a) / (a + 1) ** 2


def cgd_triode_f(w_m, l_m, cox, vds_v, vdssat_v):
    """Intrinsic gate-drain capacitance in triode in F (eqn 2b); cox in F/m2."""
    w_m = _finite("w_m", w_m)
    l_m = _finite("l_m", l_m)
    cox = _finite("cox", cox)
    return w_m * l_m * cox * cgd_shape(alpha(vds_v, vdssat_v))


def gm_triode_s(w_m, l_m, mu_cox_a_per_v2, vds_v):
    """Transconductance in triode in S (eqn 2a)."""
    w_m = _finite("w_m", w_m)
    l_m = _finite("l_m", l_m)
    mu_cox_a_per_v2 = _finite("mu_cox_a_per_v2", mu_cox_a_per_v2)
    vds_v = _finite("vds_v", vds_v, allow_zero=True)
    return w_m / l_m * mu_cox_a_per_v2 * vds_v


def gds_triode_s(w_m, l_m, mu_cox_a_per_v2, vov_v, vds_v):
    """Channel conductance in triode in S, d(Id)/d(VDS) = (W/L) muCox (Vov - VDS)."""
    w_m = _finite("w_m", w_m)
    l_m = _finite("l_m", l_m)
    alpha(vds_v, vov_v)
    return w_m / l_m * _finite("mu_cox_a_per_v2", mu_cox_a_per_v2) * (vov_v - vds_v)


# sizing rule and its costs (eqns 3 and 4)

def check_n(n):
    n = _finite("n", n)
    if n < 1:
        raise EquationError(f"n = {n} is below 1; M2 must not be wider or shorter than M1")
    return n


def letter_rule_m(n, w1_m, l1_m):
    """W2 and L2 by eqn 3: W2 = W1/n, L2 = n*L1 (any length unit, returned in the same)."""
    n = check_n(n)
    return _finite("w1_m", w1_m) / n, n * _finite("l1_m", l1_m)


def bias_current_factor(n):
    """Bias current of the compensated quad over the uncompensated one, 1 + 1/n^2."""
    n = check_n(n)
    return 1 + 1 / n**2


def sn_ratio(n):
    """S/N of the compensated quad over the uncompensated one, (n^2-1)^2/((n^2+1)n^2) (eqn 4)."""
    n = check_n(n)
    return (n**2 - 1) ** 2 / ((n**2 + 1) * n**2)


def sn_loss_db(n):
    """Loss of S/N in dB by eqn 4; n = 1 loses all signal and is refused."""
    n = check_n(n)
    if n == 1:
        raise EquationError("n = 1 gives gm1 = gm2 and no output, so the S/N loss is unbounded")
    return -10 * math.log10(sn_ratio(n))


# gate-drain overlap and fringe

def cgd_overlap_f(cov_f_per_m, w_m):
    """Overlap and fringe part of Cgd in F, Cov' * W."""
    return _finite("cov_f_per_m", cov_f_per_m, allow_zero=True) * _finite("w_m", w_m)


def delta_cgd_overlap_f(cov_f_per_m, w1_m, w2_m):
    """Overlap share of Cgd1 - Cgd2 in F, Cov' * (W1 - W2); positive when M1 is wider."""
    return cgd_overlap_f(cov_f_per_m, w1_m) - cgd_overlap_f(cov_f_per_m, w2_m)


def l2_cancelling_overlap_m(w1_m, l1_m, w2_m, cox, cov_f_per_m, vds_v, vdssat_v):
    """L2 in m for which Cgd2 with its overlap equals Cgd1 with its overlap, for a given W2.

    The letter's rule (L2 = n*L1) equalises the intrinsic parts only; the wider M1 keeps
    Cov' * (W1 - W2) more, which a longer M2 takes up.
    """
    cgd1 = cgd_triode_f(w1_m, l1_m, cox, vds_v, vdssat_v) + cgd_overlap_f(cov_f_per_m, w1_m)
    per_length = cgd_triode_f(w2_m, 1.0, cox, vds_v, vdssat_v)
    l2 = (cgd1 - cgd_overlap_f(cov_f_per_m, w2_m)) / per_length
    if l2 <= 0:
        raise EquationError("no positive L2 cancels the overlap for these sizes")
    return l2


# phase of the quad's output current

def quad_phase_deg(frequency_hz, gm1_s, gm2_s, cgd1_f, cgd2_f):
    """Signed phase of (i_out1 - i_out2)/v_in in degrees from eqn 1; a lag is negative."""
    frequency_hz = _finite("frequency_hz", frequency_hz, allow_zero=True)
    gm1_s, gm2_s = _finite("gm1_s", gm1_s), _finite("gm2_s", gm2_s, allow_zero=True)
    cgd1_f = _finite("cgd1_f", cgd1_f, allow_zero=True)
    cgd2_f = _finite("cgd2_f", cgd2_f, allow_zero=True)
    if np.any(np.asarray(gm1_s) <= np.asarray(gm2_s)):
        raise EquationError("gm1 must exceed gm2, or the quad has no output")
    omega = 2 * math.pi * np.asarray(frequency_hz)
    response = (gm1_s - gm2_s) - 1j * omega * (cgd1_f - cgd2_f)
    phase = np.degrees(np.angle(response))
    return phase if np.ndim(phase) else float(phase)


def quad_f1deg_hz(gm1_s, gm2_s, cgd1_f, cgd2_f):
    """Frequency where the signed phase reaches 1 degree, and whether it is a lag or a lead.

    Returns (frequency in Hz, "lag" or "lead"); the frequency is infinite and the sense
    "none" when Cgd1 equals Cgd2.
    """
    # the phase at DC checks every input, gm1 above gm2 included, before the frequency is formed
    quad_phase_deg(0.0, gm1_s, gm2_s, cgd1_f, cgd2_f)
    delta = _finite("cgd1_f", cgd1_f, allow_zero=True) - _finite("cgd2_f", cgd2_f, allow_zero=True)
    if delta == 0:
        return math.inf, "none"
    frequency = (gm1_s - gm2_s) * math.tan(math.radians(1)) / (2 * math.pi * abs(delta))
    phase = quad_phase_deg(frequency, gm1_s, gm2_s, cgd1_f, cgd2_f)
    return frequency, "lag" if phase < 0 else "lead"


# cell terms of the integrator

def booster_lag_deg(frequency_hz, booster_unity_hz, g_side_s, gm_cascode_s):
    """Lag from a booster of finite bandwidth, (f/fu)(g_side/gm_cas), in degrees (positive)."""
    frequency_hz = _finite("frequency_hz", frequency_hz, allow_zero=True)
    ratio = frequency_hz / _finite("booster_unity_hz", booster_unity_hz)
    return math.degrees(ratio * _finite("g_side_s", g_side_s) / _finite("gm_cascode_s", gm_cascode_s))


def drain_node_loss_deg(frequency_hz, drain_node_f, gm_cascode_s, g_side_s):
    """Phase lost at the drain node, omega*Cx/(gm_cas + g_side), in degrees (positive)."""
    omega = 2 * math.pi * _finite("frequency_hz", frequency_hz, allow_zero=True)
    conductance = _finite("gm_cascode_s", gm_cascode_s) + _finite("g_side_s", g_side_s)
    return math.degrees(omega * _finite("drain_node_f", drain_node_f, allow_zero=True) / conductance)


def noise_gain(n, vov_v, vds_v):
    """g_side/Gm = ((n^2+1)/(n^2-1)) (Vov - VDS)/VDS, the gain from a booster input to the input."""
    n = check_n(n)
    if n == 1:
        raise EquationError("n = 1 gives Gm = 0, so the noise gain is unbounded")
    alpha(vds_v, vov_v)
    return (n**2 + 1) / (n**2 - 1) * (vov_v - vds_v) / _finite("vds_v", vds_v)


def triode_noise_factor(vds_v, vdssat_v):
    """Channel noise over 4kT*gds0 in triode, (2/3)(1 + a + a^2)/(1 + a); 1 at VDS = 0."""
    a = alpha(vds_v, vdssat_v)
    return 2 / 3 * (1 + a + a**2) / (1 + a)


def to_kelvin(temp_c):
    value = _finite("temp_c", temp_c, positive=False) + 273.15
    if value <= 0:
        raise EquationError(f"temp_c = {temp_c!r} is not above absolute zero")
    return value


def channel_noise_a2_per_hz(conductance_s, factor, temp_c=27.0):
    """White channel noise current in A2/Hz, 4kT*g*factor.

    The factor must be the one made for the conductance given: the fit's noise_factor is the
    noise over 4kT*gds and goes with gds at the operating point, while triode_noise_factor and
    the fit's noise_factor_gds0 are the noise over 4kT*gds0 and go with gds0, the conductance
    at VDS = 0. The two differ by gds0/gds, which is well above 1 near VDSSAT.
    """
    kelvin = to_kelvin(temp_c)
    return 4 * BOLTZMANN * kelvin * _finite("conductance_s", conductance_s) * _finite("factor", factor)


def quad_noise_v_per_rthz(gm_s, side_thermal_a2_per_hz, side_flicker_a2_per_hz=0.0):
    """Input-referred noise of the quad in V/sqrt(Hz) from the noise current of one side in A2/Hz.

    Each side sums its devices, the white part from channel_noise_a2_per_hz, and the two sides
    add in power before they are referred to the input through Gm.
    """
    side = _finite("side_thermal_a2_per_hz", side_thermal_a2_per_hz) + _finite(
        "side_flicker_a2_per_hz", side_flicker_a2_per_hz, allow_zero=True
    )
    return math.sqrt(2 * side) / _finite("gm_s", gm_s)


def booster_noise_v_per_rthz(gm_s, g_side_s, booster_v_per_rthz):
    """Input-referred noise of the two boosters in V/sqrt(Hz), each scaled by g_side/Gm."""
    gain = _finite("g_side_s", g_side_s) / _finite("gm_s", gm_s)
    return math.sqrt(2) * gain * _finite("booster_v_per_rthz", booster_v_per_rthz, allow_zero=True)


def load_noise_v_per_rthz(gm_s, gm_load_s, gamma=2 / 3, temp_c=27.0):
    """Input-referred noise of the two current-source loads in V/sqrt(Hz)."""
    kelvin = to_kelvin(temp_c)
    side = 4 * BOLTZMANN * kelvin * _finite("gamma", gamma) * _finite("gm_load_s", gm_load_s, allow_zero=True)
    return math.sqrt(2 * side) / _finite("gm_s", gm_s)


def total_noise_v_per_rthz(*parts):
    return math.sqrt(sum(_finite("noise part", part, allow_zero=True) ** 2 for part in parts))


# integrator cell: bias currents, devices in saturation, the booster loop and its noise

ELEMENTARY_CHARGE = 1.602176634e-19


def thermal_voltage_v(temp_c):
    """kT/q in V."""
    return BOLTZMANN * to_kelvin(temp_c) / ELEMENTARY_CHARGE


def triode_current_a(w_m, l_m, mu_cox_a_per_v2, vov_v, slope, vds_v):
    """Drain current in triode in A, (W/L) muCox (Vov VDS - n VDS^2/2), the integral of the fit's gds over VDS."""
    w_m, l_m = _finite("w_m", w_m), _finite("l_m", l_m)
    vds_v = _finite("vds_v", vds_v, allow_zero=True)
    alpha(slope * vds_v, _finite("vov_v", vov_v))
    return w_m / l_m * _finite("mu_cox_a_per_v2", mu_cox_a_per_v2) * (vov_v * vds_v - slope * vds_v**2 / 2)


def mirror_current_a(reference_a, w_over_l_copy, w_over_l_reference):
    """Current of a mirror copy in A, I_ref (W/L)_copy / (W/L)_ref; channel-length modulation is left out."""
    ratio = _finite("w_over_l_copy", w_over_l_copy) / _finite("w_over_l_reference", w_over_l_reference)
    return _finite("reference_a", reference_a, allow_zero=True) * ratio


def series_w_over_l(*ratios):
    """W/L of devices in series with one gate, 1 / sum(L/W), as a self-cascoded mirror is."""
    return 1 / sum(1 / _finite("w_over_l", ratio) for ratio in ratios)


def inversion_coefficient(current_a, slope, mu_cox_a_per_v2, w_over_l, temp_c):
    """IC = I_D / I_spec with I_spec = 2 n muCox (W/L) UT^2; below 0.1 weak, above 10 strong inversion."""
    spec = 2 * _finite("slope", slope) * _finite("mu_cox_a_per_v2", mu_cox_a_per_v2) * _finite("w_over_l", w_over_l)
    return _finite("current_a", current_a) / (spec * thermal_voltage_v(temp_c) ** 2)


def saturation_gm_s(current_a, slope, mu_cox_a_per_v2, w_over_l, temp_c):
    """gm in saturation in S by the EKV interpolation, I_D/(n UT) * 2/(1 + sqrt(1 + 4 IC)).

    It gives I_D/(n UT) in weak inversion and sqrt(2 muCox (W/L) I_D / n) in strong inversion."""
    ic = inversion_coefficient(current_a, slope, mu_cox_a_per_v2, w_over_l, temp_c)
    return current_a / (slope * thermal_voltage_v(temp_c)) * 2 / (1 + math.sqrt(1 + 4 * ic))


def saturation_noise_factor(strong_factor, ic):
    """White noise over 4kT gm in saturation, gamma_strong (3/4 + IC)/(1 + IC).

    The long-channel factor is n/2 in weak inversion and 2n/3 in strong inversion, so a factor
    known in strong inversion (the fit's gamma_saturation) falls to 3/4 of it in weak inversion."""
    ic = _finite("ic", ic, allow_zero=True)
    return _finite("strong_factor", strong_factor) * (0.75 + ic) / (1 + ic)


def saturation_noise_a2_per_hz(gm_s, factor, kf_v2_m2, area_m2, frequency_hz, exponent=1.0, temp_c=27.0):
    """Drain noise current in A2/Hz of a saturated device, 4kT gamma gm + gm^2 KF/(W L f^ef)."""
    gm_s = _finite("gm_s", gm_s)
    flicker = _finite("kf_v2_m2", kf_v2_m2, allow_zero=True) / (
        _finite("area_m2", area_m2) * _finite("frequency_hz", frequency_hz) ** _finite("exponent", exponent))
    return channel_noise_a2_per_hz(gm_s, factor, temp_c) + gm_s**2 * flicker


def booster_unity_hz(gm_pair_s, output_node_f):
    """Unity-gain frequency of the booster as an integrator, fu = gm_pair/(2 pi C), C all of its output node."""
    return _finite("gm_pair_s", gm_pair_s) / (2 * math.pi * _finite("output_node_f", output_node_f))


def mirror_pole_hz(gm_mirror_s, mirror_node_f):
    """Pole of the booster's current mirror, gm/(2 pi C) at its diode node."""
    return _finite("gm_mirror_s", gm_mirror_s) / (2 * math.pi * _finite("mirror_node_f", mirror_node_f))


def booster_gain(frequency_hz, gm_pair_s, output_f, compensation_f, zero_ohm, mirror_hz):
    """Complex gain of the booster from its x input to its output at one frequency.

    A = G Z, with G = gm_pair (1 + 1/(1 + j f/f_m))/2, as half the pair's current reaches the
    output directly and half through the mirror, and Z the compensation (C in series with the
    zero's resistance) beside the rest of the output node. The booster's output resistance is
    left out, so A is an integrator well below f_m."""
    omega = 2 * math.pi * _finite("frequency_hz", frequency_hz)
    mirrored = 1 / (1 + 1j * _finite("frequency_hz", frequency_hz) / _finite("mirror_hz", mirror_hz))
    transconductance = _finite("gm_pair_s", gm_pair_s) * (1 + mirrored) / 2
    branch = _finite("zero_ohm", zero_ohm, allow_zero=True) + 1 / (1j * omega * _finite("compensation_f", compensation_f))
    admittance = 1j * omega * _finite("output_f", output_f, allow_zero=True) + 1 / branch
    return transconductance / admittance


def boosted_cascode_lag_deg(gain, gm_cascode_s, gmb_cascode_s, g_side_s, drain_node_f, frequency_hz, cgs_f=0.0,
                            cgd_f=0.0):
    """Lag in degrees of the current out of a boosted cascode's drain against the current that the quad draws.

    H = (B - j w Cgd A)/(B + j w Cgs (1 + A) + g_side + j w Cx), with B = gm_cas (1 + A) + gmb_cas,
    A the booster gain, Cgs and Cgd the cascode's own and Cx the rest of the drain node. For a large
    A the lag is (f/fu)(g_side/gm_cas) (booster_lag_deg) and w (Cgs + Cgd)/gm_cas, the cascode's
    f/fT, because the booster moves the gate by the quad's current over gm_cas. The drain-node loss
    w Cx/(gm_cas + g_side) of a plain cascode (drain_node_loss_deg) is divided by |A|."""
    gain = complex(gain)
    if not math.isfinite(abs(gain)):
        raise EquationError(f"booster gain = {gain!r} is not finite")
    omega = 2 * math.pi * _finite("frequency_hz", frequency_hz, allow_zero=True)
    gmb_cascode_s = _finite("gmb_cascode_s", gmb_cascode_s, allow_zero=True)
    boosted = _finite("gm_cascode_s", gm_cascode_s) * (1 + gain) + gmb_cascode_s
    cgs_f = _finite("cgs_f", cgs_f, allow_zero=True)
    cgd_f = _finite("cgd_f", cgd_f, allow_zero=True)
    load = _finite("g_side_s", g_side_s) + 1j * omega * _finite("drain_node_f", drain_node_f, allow_zero=True)
    response = (boosted - 1j * omega * cgd_f * gain) / (boosted + 1j * omega * cgs_f * (1 + gain) + load)
    return -math.degrees(np.angle(response))


def booster_input_noise_v_per_rthz(gm_pair_s, pair_a2_per_hz, sink_a2_per_hz, mirror_a2_per_hz):
    """Input-referred noise of one folded-cascode booster in V/sqrt(Hz), sqrt(2 (S_pair + S_sink + S_mirror))/gm_pair.

    Each pair device, folding sink and mirror device reaches the output as the pair's own current
    does. The tail and the cascodes are left out, and the sinks' bias line is
    bias_line_noise_a_per_rthz."""
    total = sum(_finite(name, value, allow_zero=True) for name, value in (
        ("pair_a2_per_hz", pair_a2_per_hz), ("sink_a2_per_hz", sink_a2_per_hz), ("mirror_a2_per_hz", mirror_a2_per_hz)))
    return math.sqrt(2 * total) / _finite("gm_pair_s", gm_pair_s)


def mirror_leak(frequency_hz, mirror_hz):
    """Share of a current common to both folding legs that reaches the booster output, |j x/(1 + j x)| with
    x = f/f_m: the mirror returns it late, so it no longer cancels the direct path."""
    x = _finite("frequency_hz", frequency_hz, allow_zero=True) / _finite("mirror_hz", mirror_hz)
    return x / math.sqrt(1 + x**2)


def bias_line_noise_a_per_rthz(line_a2_per_hz, gm_diode_s, line_f, gm_copy_s, frequency_hz, mirror_hz):
    """Booster output noise in A/sqrt(Hz) from the bias line of its sinks.

    The line's noise current over the diode's gm, low-passed by the line's capacitance, moves both
    sinks alike, gm_copy v_line, and mirror_leak of that reaches the output."""
    gm_diode_s = _finite("gm_diode_s", gm_diode_s)
    corner_hz = gm_diode_s / (2 * math.pi * _finite("line_f", line_f))
    line_v = math.sqrt(_finite("line_a2_per_hz", line_a2_per_hz, allow_zero=True)) / gm_diode_s
    line_v /= math.sqrt(1 + (_finite("frequency_hz", frequency_hz) / corner_hz) ** 2)
    return _finite("gm_copy_s", gm_copy_s) * line_v * mirror_leak(frequency_hz, mirror_hz)


def output_noise_v_per_rthz(gm_s, output_a2_per_hz):
    """Input-referred noise in V/sqrt(Hz) of a noise current that each output carries on its own, sqrt(2 S)/Gm."""
    return math.sqrt(2 * _finite("output_a2_per_hz", output_a2_per_hz, allow_zero=True)) / _finite("gm_s", gm_s)


def booster_supply_a(reference_a, leg_a, sink_a, tail_a):
    """Current of one booster from vdd in A, I_ref + 2 I_leg + 2 I_sink.

    The tail returns to ground through the two sinks, so it is counted in them; each folding leg
    carries I_sink - I_tail/2, which must be positive."""
    if _finite("sink_a", sink_a) <= _finite("tail_a", tail_a) / 2:
        raise EquationError(f"the sinks' {sink_a * 1e6:.3g} uA do not exceed half the tail's {tail_a * 1e6:.3g} uA, so "
                            "the booster's folding legs carry no current")
    return _finite("reference_a", reference_a) + 2 * _finite("leg_a", leg_a) + 2 * sink_a


def cell_supply_a(reference_a, booster_a, load_diode_a, cmfb_tail_a, follower_a):
    """Supply current of the integrator in A: the reference, two boosters, the load diode and its two copies,
    both CMFB tails (each through the CMFB diode and its copy) and the load-bias follower."""
    parts = (("reference_a", reference_a), ("booster_a", booster_a), ("load_diode_a", load_diode_a),
             ("cmfb_tail_a", cmfb_tail_a), ("follower_a", follower_a))
    reference_a, booster_a, load_diode_a, cmfb_tail_a, follower_a = (_finite(name, value, allow_zero=True)
                                                                     for name, value in parts)
    return reference_a + 2 * booster_a + 3 * load_diode_a + 2 * cmfb_tail_a + follower_a
