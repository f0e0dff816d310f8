import math

import pytest
import sympy
from misses import check

from trodequad import equations
from trodequad.equations import EquationError

# letter, Table 1: M1 of the simulations
W, L, LD, WD, TOX, KP, CGDO = 50e-6, 10e-6, 227e-9, 696e-9, 25e-9, 69.3e-6, 120e-12


def test_eqn1_is_derived_from_the_small_signal_circuit():
    transfer, symbols = equations.quad_small_signal()
    assert sympy.simplify(transfer - equations.eqn1_letter(symbols)) == 0
    assert "C_gd1 - C_gd2" in equations.derived_eqn1_text()


def test_eqn1_at_one_point():
    transfer, symbols = equations.quad_small_signal()
    values = {symbols["gm1"]: 25e-6, symbols["gm2"]: 5e-6, symbols["cgd1"]: 60e-15,
              symbols["cgd2"]: 50e-15, symbols["s"]: 2j * math.pi * 1e6}
    value = complex(transfer.subs(values))
    assert value.real == pytest.approx(20e-6)
    assert value.imag == pytest.approx(-2 * math.pi * 1e6 * 10e-15)


def test_sn_loss_beside_the_letter():
    assert equations.sn_loss_db(2) == pytest.approx(3.5, abs=0.05)
    assert equations.sn_loss_db(10) == pytest.approx(0.13, abs=0.05)


def test_letter_uncompensated_case_against_hand_calculation():
    # hand calculation: Weff = 48.608 um, Leff = 9.546 um, Cox = 1.381 mF/m2,
    # gm = 35.29 uS at VDS = 0.1 V; VDSSAT = 2.5 - 0.627 V gives alpha = 0.9465 and
    # Cgd = 314.5 fF intrinsic plus 6.0 fF overlap, so f1deg = 0.306 MHz
    weff, leff = W - 2 * WD, L - 2 * LD
    cox = equations.cox_f_per_m2(TOX)
    gm = equations.gm_triode_s(weff, leff, KP, 0.1)
    cgd = equations.cgd_triode_f(weff, leff, cox, 0.1, 2.5 - 0.627) + equations.cgd_overlap_f(CGDO, W)
    assert gm == pytest.approx(35.29e-6, rel=0.005)
    assert cgd == pytest.approx(320.5e-15, rel=0.005, abs=0)
    frequency, sense = equations.quad_f1deg_hz(gm, 0.0, cgd, 0.0)
    assert frequency / 1e6 == pytest.approx(0.30, rel=0.05)
    assert sense == "lag"


def test_triode_limit():
    cox = equations.cox_f_per_m2(TOX)
    assert equations.cgd_triode_f(1e-6, 1e-6, cox, 0.4995, 0.5) > 0
    with pytest.raises(EquationError, match="not below VDSSAT"):
        equations.cgd_triode_f(1e-6, 1e-6, cox, 0.5005, 0.5)
    with pytest.raises(EquationError, match="not below VDSSAT"):
        equations.alpha(0.5, 0.5)


def test_cgd_from_half_the_gate_to_zero_at_saturation():
    cox = equations.cox_f_per_m2(TOX)
    gate = 1e-6 * 1e-6 * cox
    assert equations.cgd_triode_f(1e-6, 1e-6, cox, 0.0, 0.5) == pytest.approx(gate / 2, rel=1e-6, abs=0)
    assert equations.cgd_triode_f(1e-6, 1e-6, cox, 0.49999, 0.5) == pytest.approx(0.0, abs=gate * 1e-4)


def test_n_limit():
    assert equations.letter_rule_m(1, 4.4, 4.0) == (4.4, 4.0)
    assert equations.letter_rule_m(2, 4.4, 4.0) == (2.2, 8.0)
    assert equations.bias_current_factor(1) == 2
    assert equations.bias_current_factor(2) == 1.25
    for call in (lambda: equations.letter_rule_m(0.999, 4.4, 4.0),
                 lambda: equations.bias_current_factor(0.999),
                 lambda: equations.sn_loss_db(0.999)):
        with pytest.raises(EquationError, match="below 1"):
            call()
    with pytest.raises(EquationError, match="unbounded"):
        equations.sn_loss_db(1)


def test_noise_gain_n_limit():
    assert equations.noise_gain(1.001, 0.55, 0.062) > 1000
    with pytest.raises(EquationError, match="n = 1 gives Gm = 0"):
        equations.noise_gain(1, 0.55, 0.062)
    with pytest.raises(EquationError, match="below 1"):
        equations.noise_gain(0.999, 0.55, 0.062)


def test_phase_sign_both_orders():
    lag = equations.quad_phase_deg(10e6, 25e-6, 5e-6, 60e-15, 50e-15)
    lead = equations.quad_phase_deg(10e6, 25e-6, 5e-6, 50e-15, 60e-15)
    assert lag < 0 < lead
    assert lag == pytest.approx(-math.degrees(math.atan(2 * math.pi * 10e6 * 10e-15 / 20e-6)))
    assert equations.quad_f1deg_hz(25e-6, 5e-6, 60e-15, 50e-15)[1] == "lag"
    assert equations.quad_f1deg_hz(25e-6, 5e-6, 50e-15, 60e-15)[1] == "lead"
    frequency, _ = equations.quad_f1deg_hz(25e-6, 5e-6, 60e-15, 50e-15)
    assert abs(equations.quad_phase_deg(frequency, 25e-6, 5e-6, 60e-15, 50e-15)) == pytest.approx(1.0)
    assert equations.quad_f1deg_hz(25e-6, 5e-6, 50e-15, 50e-15) == (math.inf, "none")


def test_quad_needs_gm1_above_gm2():
    with pytest.raises(EquationError, match="gm1 must exceed gm2"):
        equations.quad_phase_deg(1e6, 5e-6, 5e-6, 60e-15, 50e-15)


def test_gm1_just_above_gm2_accepted_and_just_below_refused():
    assert equations.quad_phase_deg(1e6, 5.001e-6, 5e-6, 60e-15, 50e-15) < 0
    with pytest.raises(EquationError, match="gm1 must exceed gm2"):
        equations.quad_phase_deg(1e6, 4.999e-6, 5e-6, 60e-15, 50e-15)


@pytest.mark.parametrize("cgd1, cgd2", [(60e-15, 50e-15), (50e-15, 60e-15), (50e-15, 50e-15)],
                         ids=["lag", "lead", "none"])
def test_f1deg_with_gm1_below_gm2_blames_gm(cgd1, cgd2):
    with pytest.raises(EquationError) as error:
        equations.quad_f1deg_hz(5e-6, 25e-6, cgd1, cgd2)
    check("f1deg_gm_order", "gm1 must exceed gm2" in str(error.value),
          f"gm1 = 5 uS below gm2 = 25 uS is refused as {str(error.value)!r}")


def test_f1deg_with_gm1_just_above_gm2_accepted_and_equal_refused():
    # 1 nS of gm over 10 fF of Cgd1 - Cgd2 gives tan(1 degree)*1e-9/(2*pi*10e-15) = 277.8 kHz
    frequency, sense = equations.quad_f1deg_hz(5.001e-6, 5e-6, 60e-15, 50e-15)
    assert frequency == pytest.approx(math.tan(math.radians(1)) * 1e-9 / (2 * math.pi * 10e-15), rel=1e-6)
    assert sense == "lag"
    with pytest.raises(EquationError, match="gm1 must exceed gm2"):
        equations.quad_f1deg_hz(5e-6, 5e-6, 60e-15, 50e-15)


@pytest.mark.parametrize("gm1, gm2, cgd1, cgd2, name", [
    (float("nan"), 5e-6, 60e-15, 50e-15, "gm1_s"),
    (25e-6, None, 60e-15, 50e-15, "gm2_s"),
    (25e-6, 5e-6, "wide", 50e-15, "cgd1_f"),
    (25e-6, 5e-6, 60e-15, -1e-15, "cgd2_f"),
], ids=["nan_gm1", "missing_gm2", "text_cgd1", "negative_cgd2"])
def test_f1deg_of_a_garbled_input_names_it(gm1, gm2, cgd1, cgd2, name):
    with pytest.raises(EquationError, match=name):
        equations.quad_f1deg_hz(gm1, gm2, cgd1, cgd2)


@pytest.mark.parametrize("bad", [-1e-6, float("nan"), "wide", None])
def test_garbled_width_refused(bad):
    cox = equations.cox_f_per_m2(TOX)
    with pytest.raises(EquationError):
        equations.cgd_triode_f(bad, 1e-6, cox, 0.1, 0.5)
    with pytest.raises(EquationError):
        equations.gm_triode_s(bad, 1e-6, KP, 0.1)


def test_overlap_share_and_cancelling_length():
    assert equations.delta_cgd_overlap_f(0.3e-9, 4.4e-6, 2.2e-6) == pytest.approx(0.66e-15, rel=1e-6, abs=0)
    assert equations.delta_cgd_overlap_f(0.3e-9, 2.2e-6, 4.4e-6) == pytest.approx(-0.66e-15, rel=1e-6, abs=0)
    cox = equations.cox_f_per_m2(3e-9)
    rule = equations.l2_cancelling_overlap_m(4.4e-6, 4e-6, 2.2e-6, cox, 0.0, 0.06, 0.44)
    assert rule == pytest.approx(8e-6)
    longer = equations.l2_cancelling_overlap_m(4.4e-6, 4e-6, 2.2e-6, cox, 0.3e-9, 0.06, 0.44)
    total1 = equations.cgd_triode_f(4.4e-6, 4e-6, cox, 0.06, 0.44) + equations.cgd_overlap_f(0.3e-9, 4.4e-6)
    total2 = equations.cgd_triode_f(2.2e-6, longer, cox, 0.06, 0.44) + equations.cgd_overlap_f(0.3e-9, 2.2e-6)
    assert longer > 8e-6
    assert total2 == pytest.approx(total1, rel=1e-6, abs=0)


def test_no_positive_cancelling_length_refused():
    # M2 twice as wide, so its overlap alone can exceed Cgd1
    cox = equations.cox_f_per_m2(3e-9)
    intrinsic1 = equations.cgd_triode_f(2.2e-6, 4e-6, cox, 0.06, 0.44)
    edge = intrinsic1 / 2.2e-6
    assert equations.l2_cancelling_overlap_m(2.2e-6, 4e-6, 4.4e-6, cox, 0.99 * edge, 0.06, 0.44) > 0
    with pytest.raises(EquationError, match="no positive L2"):
        equations.l2_cancelling_overlap_m(2.2e-6, 4e-6, 4.4e-6, cox, 1.01 * edge, 0.06, 0.44)


def test_booster_lag_against_the_review_points():
    # simulated in the design review at 2 MHz, g_side = 257 uS, gm_cas = 387 uS
    assert equations.booster_lag_deg(2e6, 100e6, 257e-6, 387e-6) == pytest.approx(0.81, rel=0.15)
    assert equations.booster_lag_deg(2e6, 200e6, 257e-6, 387e-6) == pytest.approx(0.44, rel=0.15)


def test_booster_lag_against_the_review_r1_points():
    # the design review, R1: 20 MHz and 50 MHz boosters at 2 MHz, g_side = 257 uS, gm_cas = 387 uS
    assert equations.booster_lag_deg(2e6, 20e6, 257e-6, 387e-6) == pytest.approx(3.7, rel=0.15)
    assert equations.booster_lag_deg(2e6, 50e6, 257e-6, 387e-6) == pytest.approx(1.54, rel=0.15)


def test_drain_node_loss_against_hand_value():
    # omega*Cx = 2*pi * 1 MHz * 50 fF = 0.314 uS; over 400 + 100 uS is 0.628 mrad,
    # atan(0.628e-3) = 0.0360 degree
    hand = math.degrees(math.atan(2 * math.pi * 1e6 * 50e-15 / (400e-6 + 100e-6)))
    loss = equations.drain_node_loss_deg(1e6, 50e-15, 400e-6, 100e-6)
    assert hand == pytest.approx(0.0360, rel=1e-3)
    assert loss == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("call", [
    lambda: equations.drain_node_loss_deg(1e6, "wide", 400e-6, 100e-6),
    lambda: equations.drain_node_loss_deg(1e6, 50e-15, 0.0, 100e-6),
    lambda: equations.booster_lag_deg(2e6, 0.0, 257e-6, 387e-6),
    lambda: equations.booster_lag_deg(2e6, 20e6, float("nan"), 387e-6),
], ids=["text_node", "no_cascode", "no_booster", "nan_side"])
def test_garbled_cell_terms_refused(call):
    with pytest.raises(EquationError, match="is not a number|must be positive|is not finite"):
        call()


def test_noise_gain_from_the_device_equations():
    n, vov, vds, w1, l1 = 2, 0.55, 0.062, 4.4e-6, 4e-6
    w2, l2 = equations.letter_rule_m(n, w1, l1)
    g_side = equations.gds_triode_s(w1, l1, KP, vov, vds) + equations.gds_triode_s(w2, l2, KP, vov, vds)
    gm = equations.gm_triode_s(w1, l1, KP, vds) - equations.gm_triode_s(w2, l2, KP, vds)
    assert equations.noise_gain(n, vov, vds) == pytest.approx(g_side / gm)
    assert equations.noise_gain(n, vov, vds) == pytest.approx(13, rel=0.03)
    with pytest.raises(EquationError, match="not below VDSSAT"):
        equations.noise_gain(n, 0.05, 0.062)


def review_side_a2_per_hz():
    # the review's g_side of 257 uS is gds at VDS = 62 mV, and the triode factor belongs to
    # gds0 = gds/alpha
    gds0 = 257e-6 / equations.alpha(0.062, 0.44)
    return equations.channel_noise_a2_per_hz(gds0, equations.triode_noise_factor(0.062, 0.44))


def test_quad_noise_near_the_review_figure():
    # the review's figure, 155 nV/sqrt(Hz) for the quad with its cascodes at the first point
    noise = equations.quad_noise_v_per_rthz(20e-6, review_side_a2_per_hz())
    assert noise * 1e9 == pytest.approx(155, rel=0.15)
    assert noise < 155e-9


def test_quad_thermal_noise_by_hand():
    # one side of gds0 = 300 uS at VDS = 62 mV, VDSSAT = 0.44 V and 27 C:
    # a = 1 - 0.062/0.44 = 0.859091
    # factor over 4kT*gds0 = (2/3)(1 + a + a^2)/(1 + a) = (2/3)(2.597128/1.859091) = 0.931325
    # 4kT = 4 * 1.380649e-23 * 300.15 = 1.657607e-20 J
    # side = 4kT * gds0 * factor = 1.657607e-20 * 300e-6 * 0.931325 = 4.631315e-24 A2/Hz
    # two sides over Gm: sqrt(2 * 4.631315e-24) / 20e-6 = 3.043457e-12 / 20e-6 = 152.173 nV/sqrt(Hz)
    factor = equations.triode_noise_factor(0.062, 0.44)
    assert factor == pytest.approx(0.931325, rel=1e-6, abs=0)
    side = equations.channel_noise_a2_per_hz(300e-6, factor)
    assert side == pytest.approx(4.631315e-24, rel=1e-6, abs=0)
    assert equations.quad_noise_v_per_rthz(20e-6, side) == pytest.approx(152.173e-9, rel=1e-5, abs=0)

    # with 1e-24 A2/Hz of flicker a side: sqrt(2 * 5.631315e-24) / 20e-6 = 167.799 nV/sqrt(Hz)
    assert equations.quad_noise_v_per_rthz(20e-6, side, 1e-24) == pytest.approx(167.799e-9, rel=1e-5, abs=0)


def test_noise_factor_goes_with_its_own_conductance():
    # gds = a * gds0 = 257.727 uS, so the factor over 4kT*gds is 0.931325/0.859091 = 1.084083 and
    # gives the same noise; the gds0 factor with gds reads a = 14 % low
    a = equations.alpha(0.062, 0.44)
    factor = equations.triode_noise_factor(0.062, 0.44)
    over_gds0 = equations.channel_noise_a2_per_hz(300e-6, factor)
    assert equations.channel_noise_a2_per_hz(300e-6 * a, factor / a) == pytest.approx(over_gds0, rel=1e-12, abs=0)
    assert equations.channel_noise_a2_per_hz(300e-6 * a, factor) == pytest.approx(0.859091 * over_gds0, rel=1e-6, abs=0)


def test_noise_parts_add_in_power():
    quad = equations.quad_noise_v_per_rthz(20e-6, review_side_a2_per_hz())
    boosters = equations.booster_noise_v_per_rthz(20e-6, 257e-6, 10e-9)
    assert boosters == pytest.approx(math.sqrt(2) * 12.85 * 10e-9)
    loads = equations.load_noise_v_per_rthz(20e-6, 60e-6)
    total = equations.total_noise_v_per_rthz(quad, boosters, loads)
    assert total == pytest.approx(math.sqrt(quad**2 + boosters**2 + loads**2))
    with pytest.raises(EquationError):
        equations.total_noise_v_per_rthz(quad, float("nan"))


def test_load_noise_against_hand_value():
    # 4kT at 27 C = 4 * 1.380649e-23 * 300.15 = 1.65761e-20 J
    # one side 4kT * gamma * gm_load = 1.65761e-20 * 2/3 * 10e-6 = 1.10507e-25 A2/Hz
    # two sides over Gm: sqrt(2 * 1.10507e-25) / 20e-6 = 4.70122e-13 / 20e-6 = 23.506 nV/sqrt(Hz)
    assert equations.load_noise_v_per_rthz(20e-6, 10e-6) == pytest.approx(23.506e-9, rel=1e-4)
    assert equations.load_noise_v_per_rthz(20e-6, 10e-6, gamma=1.0, temp_c=-40.0) == pytest.approx(
        math.sqrt(2 * 4 * 1.380649e-23 * 233.15 * 10e-6) / 20e-6, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: equations.load_noise_v_per_rthz(0.0, 10e-6),
    lambda: equations.load_noise_v_per_rthz(20e-6, -1e-6),
    lambda: equations.load_noise_v_per_rthz(20e-6, 10e-6, gamma=float("nan")),
    lambda: equations.load_noise_v_per_rthz(20e-6, None),
], ids=["no_gm", "negative_load", "nan_gamma", "missing_load"])
def test_garbled_load_noise_refused(call):
    with pytest.raises(EquationError, match="is not a number|must be positive|must be at least 0|is not finite"):
        call()


@pytest.mark.parametrize("temp_c", [float("nan"), -273.15, "warm"])
def test_noise_at_a_garbled_temperature_refused(temp_c):
    with pytest.raises(EquationError, match="temp_c"):
        equations.load_noise_v_per_rthz(20e-6, 10e-6, temp_c=temp_c)
    with pytest.raises(EquationError, match="temp_c"):
        equations.channel_noise_a2_per_hz(257e-6, 1.08, temp_c=temp_c)


@pytest.mark.parametrize("call", [
    lambda: equations.channel_noise_a2_per_hz(-1e-6, 1.08),
    lambda: equations.channel_noise_a2_per_hz(257e-6, float("nan")),
    lambda: equations.channel_noise_a2_per_hz(257e-6, None),
    lambda: equations.quad_noise_v_per_rthz(0.0, 4.6e-24),
    lambda: equations.quad_noise_v_per_rthz(20e-6, 0.0),
    lambda: equations.quad_noise_v_per_rthz(20e-6, 4.6e-24, -1e-24),
    lambda: equations.quad_noise_v_per_rthz(20e-6, float("inf")),
], ids=["negative_conductance", "nan_factor", "missing_factor", "no_gm", "no_thermal", "negative_flicker", "inf_thermal"])
def test_garbled_quad_noise_refused(call):
    with pytest.raises(EquationError, match="is not a number|must be positive|must be at least 0|is not finite"):
        call()
