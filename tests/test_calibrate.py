import math
import re

import numpy as np

import pytest

from misses import check
from trodequad import ROOT, calibrate
from trodequad.calibrate import CalibrationError, Sweep, split_noise, worst_spot
from trodequad.cli import main
from trodequad.corners import corners
from trodequad.equations import triode_noise_factor
from trodequad.fit import ABSOLUTE_SPOTS, PER_VDS, TOLERANCES, Spot, read_fit
from trodequad.fit import START_FIT as FIT

TEXT = FIT.read_text()
TT = corners()[0]


@pytest.fixture(scope="module")
def fit():
    return read_fit(FIT)


# committed fit

def test_committed_fit_names_its_command_and_covers_every_corner(fit):
    first = TEXT.splitlines()[0]
    assert first.startswith(f"# written by {calibrate.COMMAND} --vcm 0.6 on ")
    assert re.search(r"on \d{4}-\d{2}-\d{2}", first)
    assert sorted(fit.corners) == sorted(corner.name for corner in corners())


def test_committed_fit_reproduces_the_first_operating_point(fit):
    # an ngspice 45 operating point of the probe's M1 unit, 1.15/3 um at VGS = 0.6 V and VDS = 100 mV,
    # tt and 27 C (2026-12-25), gave Vth = 0.222 V and VDSSAT = 0.318 V
    nmos = fit.device("tt", "nmos")
    assert nmos.vth(3.0, 1.15) == pytest.approx(0.222, abs=0.005)
    assert nmos.vdssat(3.0, 1.15) == pytest.approx(0.318, abs=0.005)


def test_nmos_noise_factor_follows_the_triode_formula(fit):
    nmos = fit.device("tt", "nmos")
    rows = nmos["noise_factor_gds0"]
    row = rows[list(nmos.lengths_um).index(4.0)]
    for vds_mv, measured in zip(nmos.noise_vds_mv, row):
        expected = triode_noise_factor(vds_mv * 1e-3, nmos.vdssat(4.0))
        assert measured == pytest.approx(expected, rel=0.06, abs=0), f"VDS = {vds_mv} mV"


def test_pmos_white_noise_carries_the_kit_thermal_noise_factor(fit):
    # the kit's pmos card sets FNTO = 1.85, the nmos card 1.0; near VDS = 0 the channel is a plain resistor
    for polarity, factor in (("nmos", 1.0), ("pmos", 1.85)):
        device = fit.device("tt", polarity)
        measured = device["noise_factor_gds0"][0][0]
        expected = factor * triode_noise_factor(device.noise_vds_mv[0] * 1e-3, device.vdssat(device.lengths_um[0]))
        assert measured == pytest.approx(expected, rel=0.05, abs=0), polarity


def test_reduced_calibration_matches_the_committed_fit(fit, tmp_path):
    sweep = Sweep(lengths_um=(2.0, 4.0), widths_um=(2.0, 4.4), cgd_widths_um=(2.0, 4.4), cgd_lengths_um=(2.0, 4.0),
                  cgd_vds_mv=(0.0, 50.0, 100.0))
    raw = calibrate.measure_device(TT, "nmos", sweep.check(), tmp_path)
    fields = calibrate.fit_device(TT, "nmos", sweep, raw)
    committed = fit.device("tt", "nmos")
    full = list(committed.lengths_um).index(4.0)
    reduced = list(sweep.lengths_um).index(4.0)
    for name in ("mu_cox_a_per_v2", "vth_v", "vdssat_v", "vov_v", "gamma_saturation", "saturation_vds_v"):
        assert fields[name][reduced] == pytest.approx(committed[name][full], rel=1e-5, abs=0), name
    for name in ("noise_factor", "flicker_kf_v2_m2"):
        assert fields[name][reduced] == pytest.approx(committed[name][full], rel=1e-5, abs=0), name
    for name in PER_VDS:
        assert fields[name] == pytest.approx(committed[name], rel=1e-5, abs=0), name
    assert fields["cov_f_per_m"] == pytest.approx(committed["cov_f_per_m"], rel=1e-5, abs=0)

    # the kit model's cdg + cgdol at W = 2 um, L = 4 um and VDS = 50 mV, as both tables hold it;
    # the ratios differ in their eqn 2b forms only, since the reduced sweep fits VDSSAT of cdg on two lengths
    reduced_form = calibrate.DeviceFit("tt", "nmos", TT.temp, sweep.lengths_um, sweep.vds_mv, sweep.widths_um, fields)
    for table in calibrate.CGD_TABLES:
        reduced = fields[table][0][1][1] * reduced_form.cgd_model_f(2.0, 4.0, 0.05)
        full = committed.cgd_f(2.0, 4.0, 0.05, post_layout=table == "cgd_ratio_post")
        assert reduced == pytest.approx(full, rel=1e-5, abs=0), table


# spot checks: direct simulations at L = 3 um, W = 5 um, VDS = 120 mV, none of them fitted

@pytest.fixture(scope="module", params=calibrate.POLARITIES)
def spots(request, fit, tmp_path_factory):
    device = fit.device("tt", request.param)
    raw = calibrate.measure_spot(TT, request.param, tmp_path_factory.mktemp(f"spot_{request.param}"), device,
                               fit.vgs_v[request.param])
    checks = calibrate.spot_checks(device, raw, TT.temp)
    return request.param, {check.name: check for check in checks}


@pytest.mark.parametrize("name", sorted(TOLERANCES))
def test_spot_check(spots, name):
    polarity, checks = spots
    check = checks[name]
    assert check.passed, (
        f"tt {polarity} {name}: fit gives {check.predicted:.4g}, direct simulation {check.simulated:.4g}, "
        f"deviation {check.deviation:+.4g} against a tolerance of {check.tolerance:g}"
    )


@pytest.mark.parametrize("name", sorted(TOLERANCES))
def test_spot_check_catches_a_factor_of_two(spots, name):
    polarity, checks = spots
    check = checks[name]
    for factor in (2.0, 0.5):
        scaled = Spot(name, check.predicted * factor, check.simulated, check.tolerance, check.absolute)
        assert not scaled.passed, f"tt {polarity} {name}: a fit {factor:g} times off still passes"


def test_committed_spot_checks_match_a_fresh_run(fit, spots):
    polarity, checks = spots
    committed = {spot.name: spot for spot in fit.spots("tt", polarity)}
    assert sorted(committed) == sorted(checks)
    for name, check in checks.items():
        assert check.simulated == pytest.approx(committed[name].simulated, rel=1e-5, abs=0), name


# spot judgement

def test_spot_just_inside_and_just_past_its_tolerance():
    assert Spot("cov", 1.0 + 0.99 * TOLERANCES["cov"], 1.0, TOLERANCES["cov"]).passed
    assert not Spot("cov", 1.0 + 1.01 * TOLERANCES["cov"], 1.0, TOLERANCES["cov"]).passed
    assert Spot("cov", 1.0 - 0.99 * TOLERANCES["cov"], 1.0, TOLERANCES["cov"]).passed
    assert not Spot("cov", 1.0 - 1.01 * TOLERANCES["cov"], 1.0, TOLERANCES["cov"]).passed


def test_vth_spot_is_judged_in_volts():
    tolerance = TOLERANCES["vth"]
    assert Spot("vth", 0.2 + 0.99 * tolerance, 0.2, tolerance, absolute=True).passed
    assert not Spot("vth", 0.2 + 1.01 * tolerance, 0.2, tolerance, absolute=True).passed
    assert not Spot("vth", 0.2 - 1.01 * tolerance, 0.2, tolerance, absolute=True).passed


def test_worst_spot_in_either_order():
    small = Spot("cox", 1.01, 1.0, 0.03)
    large = Spot("gds", 1.04, 1.0, 0.05)
    assert worst_spot([small, large]) is large
    assert worst_spot([large, small]) is large


def test_worst_spot_of_nothing_fails():
    with pytest.raises(CalibrationError, match="no spot checks"):
        worst_spot([])


def test_unusable_spot_value_fails():
    with pytest.raises(CalibrationError, match="not usable"):
        calibrate._spot("cox", float("nan"), 1.0)
    with pytest.raises(CalibrationError, match="not usable"):
        calibrate._spot("cox", 1.0, 0.0)


# noise split

def test_split_noise_recovers_flicker_and_white():
    frequencies = calibrate.NOISE_HZ
    spectrum = [3e-20 / f**0.9 + 2e-24 for f in frequencies]
    white, level, exponent = split_noise(frequencies, spectrum)
    assert white == pytest.approx(2e-24, rel=1e-9, abs=0)
    assert level == pytest.approx(3e-20, rel=1e-6, abs=0)
    assert exponent == pytest.approx(0.9, rel=1e-6, abs=0)


def test_split_noise_refuses_a_flat_spectrum():
    with pytest.raises(CalibrationError, match="no flicker noise"):
        split_noise(calibrate.NOISE_HZ, [1e-24] * len(calibrate.NOISE_HZ))


def test_split_noise_refuses_a_missing_point():
    spectrum = [1e-21, 1e-22, float("nan"), 1e-24]
    with pytest.raises(CalibrationError, match="not positive"):
        split_noise(calibrate.NOISE_HZ, spectrum)


# sweep and range limits

def test_sweep_length_limits():
    Sweep(lengths_um=(1.0, 4.0, 10.0)).check()
    with pytest.raises(CalibrationError, match="above 10 um"):
        Sweep(lengths_um=(1.0, 4.0, 10.01)).check()
    with pytest.raises(CalibrationError, match="below 1 um"):
        Sweep(lengths_um=(0.99, 4.0, 10.0)).check()


def test_sweep_width_limit():
    Sweep(widths_um=(2.0, 10.0), cgd_widths_um=(2.0, 10.0)).check()
    with pytest.raises(CalibrationError, match="above 10 um"):
        Sweep(widths_um=(2.0, 10.01)).check()


def test_sweep_needs_the_base_point():
    with pytest.raises(CalibrationError, match="must hold"):
        Sweep(lengths_um=(2.0, 6.0)).check()
    with pytest.raises(CalibrationError, match="must rise"):
        Sweep(vds_mv=(0.0, 10.0, 25.0, 50.0, 150.0)).check()


def test_jobs_limit():
    with pytest.raises(CalibrationError, match="jobs = 4"):
        calibrate.run_calibration([TT], jobs=4)
    with pytest.raises(CalibrationError, match="jobs = 0"):
        calibrate.run_calibration([TT], jobs=0)


def test_silent_figure_fails(monkeypatch, tmp_path):
    def silent(circuit, sets, measure, folder, name):
        return [{"op_gm": 1e-5} for _ in sets]

    monkeypatch.setattr(calibrate, "run_batch", silent)
    with pytest.raises(CalibrationError, match="printed no op_gds"):
        calibrate.measure_device(TT, "nmos", Sweep().check(), tmp_path)


def exit_status(argv):
    try:
        return main(argv)
    except SystemExit as exit:
        return exit.code


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    assert exit_status(["calibrate", "--corner", "nokit_corner", "--out", str(tmp_path / "fit.toml")]) == 1
    assert "nokit_corner" in capsys.readouterr().err
    assert not (tmp_path / "fit.toml").exists()


def test_tolerances_catch_a_factor_of_two():
    for name, tolerance in TOLERANCES.items():
        assert 0 < tolerance < (0.1 if name == "vth" else 0.5), name
    assert not math.isclose(TOLERANCES["vth"], 0)


# sweep checks

def test_sweep_sizes_must_rise():
    Sweep(widths_um=(1.0, 2.0), cgd_widths_um=(1.0, 2.0)).check()
    for widths in ((2.0, 1.0), (1.0, 2.0, 2.0), (2.0,)):
        with pytest.raises(CalibrationError, match="widths .* must be at least two, rising"):
            Sweep(widths_um=widths).check()
    with pytest.raises(CalibrationError, match="lengths .* must be at least two, rising"):
        Sweep(lengths_um=(1.0, 4.0, 2.0)).check()


def test_sweep_needs_the_base_width():
    with pytest.raises(CalibrationError, match="W = 2 um"):
        Sweep(widths_um=(1.0, 4.4)).check()


def test_sweep_vds_must_rise_from_zero():
    with pytest.raises(CalibrationError, match="hold 0 and 100 mV"):
        Sweep(vds_mv=(10.0, 25.0, 50.0, 100.0)).check()
    with pytest.raises(CalibrationError, match="hold 0 and 100 mV"):
        Sweep(vds_mv=(0.0, 10.0, 10.0, 100.0)).check()


def test_sweep_vds_count_limit():
    Sweep(vds_mv=(0.0, 10.0, 50.0, 100.0)).check()
    with pytest.raises(CalibrationError, match="must rise"):
        Sweep(vds_mv=(0.0, 50.0, 100.0)).check()


def refused(read):
    try:
        read()
    except CalibrationError:
        return True
    return False


def test_sweep_refuses_a_width_not_positive():
    passed = refused(lambda: Sweep(widths_um=(0.0, 2.0)).check())
    check("sweep_width_positive", passed, "a sweep with W = 0 um (widths 0 and 2 um) passes Sweep.check")


# saturation noise point

def test_saturation_noise_point_is_in_saturation(fit):
    inside = []
    for corner in corners():
        for polarity in calibrate.POLARITIES:
            device = fit.device(corner.name, polarity)
            points = [
                (length, calibrate.WIDTH_UM, vdssat, drain)
                for length, vdssat, drain in zip(device.lengths_um, device["vdssat_v"], device["saturation_vds_v"])
            ]
            spot = device.vdssat(calibrate.SPOT_LENGTH_UM, calibrate.SPOT_WIDTH_UM)
            drain = calibrate.saturation_vds_mv(spot, corner.vdd, "spot") * 1e-3
            points.append((calibrate.SPOT_LENGTH_UM, calibrate.SPOT_WIDTH_UM, spot, drain))
            inside += [
                f"{corner.name} {polarity} L = {length:g} um, W = {width:g} um: VDSSAT {vdssat:.4f} V, VDS {drain:.4f} V"
                for length, width, vdssat, drain in points if drain - vdssat < 0.1
            ]
    check("saturation_noise_point", not inside, "saturation noise point less than 100 mV above VDSSAT at " + "; ".join(inside))


# spot-check guard of the command

def every_spot(changed=None):
    """A spot of every check at no deviation, with the changed one in its place."""
    spots = [Spot(name, 1.0, 1.0, tolerance, name in ABSOLUTE_SPOTS) for name, tolerance in TOLERANCES.items()]
    return [changed if changed and spot.name == changed.name else spot for spot in spots]


def command_with_spots(monkeypatch, tmp_path, fit, nmos_share, pmos_share):
    cox, cov = TOLERANCES["cox"], TOLERANCES["cov"]
    results = [(TT, {
        "nmos": (fit.device("tt", "nmos"), every_spot(Spot("cox", 1.0 + nmos_share * cox, 1.0, cox))),
        "pmos": (fit.device("tt", "pmos"), every_spot(Spot("cov", 1.0 + pmos_share * cov, 1.0, cov))),
    })]
    monkeypatch.setattr(calibrate, "run_calibration", lambda selected, sweep, jobs: results)
    out = tmp_path / "fit.toml"
    return out, lambda: calibrate.command(out, ["tt"], 1)


@pytest.mark.parametrize("nmos_share, pmos_share", [(1.01, 0.5), (0.5, 1.01)])
def test_command_writes_no_fit_past_a_spot_tolerance(monkeypatch, tmp_path, fit, nmos_share, pmos_share):
    out, run = command_with_spots(monkeypatch, tmp_path, fit, nmos_share, pmos_share)
    failed = "tt nmos cox" if nmos_share > 1 else "tt pmos cov"
    with pytest.raises(CalibrationError, match=f"fit not written: {failed}$"):
        run()
    assert not out.exists()


@pytest.mark.parametrize("nmos_share, pmos_share", [(0.99, 0.5), (0.5, 0.99)])
def test_command_writes_the_fit_inside_every_tolerance(monkeypatch, tmp_path, capsys, fit, nmos_share, pmos_share):
    out, run = command_with_spots(monkeypatch, tmp_path, fit, nmos_share, pmos_share)
    run()
    closest = "tt nmos cox" if nmos_share > pmos_share else "tt pmos cov"
    assert f"closest spot check: {closest}, 99 % of its tolerance" in capsys.readouterr().out
    assert sorted(read_fit(out, [TT]).corners) == ["tt"]


# saturation points

def test_saturation_point_sits_a_margin_above_vdssat():
    assert calibrate.saturation_vds_mv(0.43, 1.2, "tt nmos") == pytest.approx(580.0, abs=1e-9)
    assert calibrate.saturation_vds_mv(0.95, 1.2, "tt nmos") == pytest.approx(1100.0, abs=1e-9)
    with pytest.raises(CalibrationError, match="tt nmos: no saturation point, VDSSAT 0.9501 V"):
        calibrate.saturation_vds_mv(0.9501, 1.2, "tt nmos")
    for vdssat in (0.0, -0.4, float("nan")):
        with pytest.raises(CalibrationError, match="not usable for a saturation point"):
            calibrate.saturation_vds_mv(vdssat, 1.2, "tt nmos")


def fake_batch(vdssat_of_length, signs=None):
    """A run_batch that records its sets and prints every figure, with VDSSAT set by the length."""
    calls = {}
    figures = (
        [f"op_{name}" for name in calibrate.OP_QUANTITIES + calibrate.JUNCTION_QUANTITIES]
        + list(calibrate.SPOT_FIGURES)
    )

    def run(circuit, sets, measure, folder, name):
        calls[name] = sets
        results = []
        for values in sets:
            result = {figure: 1e-3 for figure in figures}
            result["op_vdss"] = vdssat_of_length(values["l"] * 1e6)
            result.update({f"hz_{index}": hz for index, hz in enumerate(calibrate.NOISE_HZ)})
            result.update(signs or {})
            results.append(result)
        return results

    return calls, run


def test_sweep_saturation_points_follow_vdssat_of_each_length(monkeypatch, tmp_path):
    ss_hot = corners()[1]
    calls, run = fake_batch(lambda length: 0.40 + 0.006 * length)
    monkeypatch.setattr(calibrate, "run_batch", run)
    sweep = Sweep().check()
    raw = calibrate.measure_device(ss_hot, "nmos", sweep, tmp_path)
    expected = [400.0 + 6.0 * length + 150.0 for length in sweep.lengths_um]
    assert raw["saturation_vds_mv"] == pytest.approx(expected, abs=1e-9)
    start = len(sweep.lengths_um) * len(sweep.noise_vds_mv)
    saturation_sets = calls["noise"][start:start + len(sweep.lengths_um)]
    assert [values["l"] * 1e6 for values in saturation_sets] == pytest.approx(sweep.lengths_um)
    assert [values["vds"] * 1e3 for values in saturation_sets] == pytest.approx(expected)


def test_sweep_without_a_saturation_point_fails_before_the_noise_run(monkeypatch, tmp_path):
    calls, run = fake_batch(lambda length: 0.96 if length == 10.0 else 0.45)
    monkeypatch.setattr(calibrate, "run_batch", run)
    with pytest.raises(CalibrationError, match="ss_hot nmos at L = 10 um: no saturation point, VDSSAT 0.9600 V"):
        calibrate.measure_device(corners()[1], "nmos", Sweep().check(), tmp_path)
    assert "noise" not in calls


def test_spot_saturation_point_follows_the_fitted_vdssat(monkeypatch, tmp_path, fit):
    device = fit.device("tt", "pmos")
    calls, run = fake_batch(lambda length: 0.3)
    monkeypatch.setattr(calibrate, "run_batch", run)
    raw = calibrate.measure_spot(TT, "pmos", tmp_path, device, fit.vgs_v["pmos"])
    expected = device.vdssat(calibrate.SPOT_LENGTH_UM, calibrate.SPOT_WIDTH_UM) * 1e3 + 150.0
    assert raw["saturation_vds_mv"] == pytest.approx(expected, abs=1e-9)
    assert calls["spot"][2]["vds"] * 1e3 == pytest.approx(expected, abs=1e-9)


# kit minimum sizes

def test_sweep_width_kit_minimum():
    Sweep(widths_um=(0.15, 2.0), cgd_widths_um=(0.15, 2.0)).check()
    for widths in ((0.149, 2.0), (-1.0, 2.0)):
        with pytest.raises(CalibrationError, match=r"below 0.15 um, the kit minimum"):
            Sweep(widths_um=widths).check()


@pytest.mark.parametrize("axes, phrase", [
    (dict(cgd_widths_um=(0.29, 2.0)), "widths .* within 0.3 to 10"),
    (dict(cgd_widths_um=(2.0, 10.01)), "widths .* within 0.3 to 10"),
    (dict(cgd_lengths_um=(0.99, 4.0)), "lengths .* within 1 to 10"),
    (dict(cgd_vds_mv=(-0.01, 100.0)), "VDSs .* within 0 to 300"),
    (dict(cgd_vds_mv=(0.0, 300.01)), "VDSs .* within 0 to 300"),
    (dict(cgd_vds_mv=(50.0, 10.0)), "VDSs .* rising"),
    (dict(cgd_widths_um=(2.0,)), "widths .* at least two"),
])
def test_cgd_table_outside_the_sweep_refused(axes, phrase):
    with pytest.raises(CalibrationError, match=f"gate-drain capacitance {phrase}"):
        Sweep(**axes).check()


def test_cgd_table_at_the_edges_of_the_sweep_accepted():
    Sweep(cgd_widths_um=(0.3, 10.0), cgd_lengths_um=(1.0, 10.0), cgd_vds_mv=(0.0, 300.0)).check()


def test_sweep_refuses_a_length_not_positive():
    for lengths in ((0.0, 4.0), (-4.0, 4.0)):
        with pytest.raises(CalibrationError, match="below 1 um"):
            Sweep(lengths_um=lengths).check()


# sense of the AC readings

HEALTHY = {"ac_gm": 7.9e-5, "ac_gds": 2.6e-4, "ac_cdg": 8.7e-14, "ac_cdd": 1.9e-13, "ac_cgg": 1.8e-13}


def ac_record(swapped_run=None, swapped_name=None):
    def result(run):
        values = dict(HEALTHY)
        if run == swapped_run:
            values[swapped_name] = -values[swapped_name]
        return values
    drains = [result("drains") for _ in range(3)]
    return {"zero": result("zero"), "triode": result("triode"), "saturation": result("saturation"),
            "post_layout": result("post_layout"), "drains": drains}


def test_ac_readings_of_a_healthy_device_pass():
    calibrate.check_ac_signs(ac_record(), "tt nmos spot")


@pytest.mark.parametrize("run, name", [(run, name) for run, names in calibrate.AC_READINGS.items() for name in names])
def test_swapped_ac_reading_fails(run, name):
    with pytest.raises(CalibrationError, match=rf"^tt nmos spot: {name} = -\S+ in the {run} run has the wrong sign"):
        calibrate.check_ac_signs(ac_record(run, name), "tt nmos spot")


def test_spot_measure_reads_the_signed_sense():
    measure = calibrate.spot_measure("nmos")
    for line in ("let ac_gm = -real(i(vdrain))", "let ac_gds = -real(i(vdrain))"):
        assert line in measure.splitlines()
    assert "abs(" not in measure


def test_deck_with_the_gm_sense_swapped_fails(monkeypatch, tmp_path, fit):
    healthy = calibrate.spot_measure

    def swapped(polarity):
        text = healthy(polarity)
        assert "let ac_gm = -real(i(vdrain))" in text
        return text.replace("let ac_gm = -real(i(vdrain))", "let ac_gm = real(i(vdrain))")

    monkeypatch.setattr(calibrate, "spot_measure", swapped)
    # the fit's tt nmos mu_cox spot simulated gm = 8.377648e-05 S
    with pytest.raises(CalibrationError, match=r"tt nmos spot: ac_gm = -8.\d+e-05 in the triode run has the wrong sign"):
        calibrate.measure_spot(TT, "nmos", tmp_path, fit.device("tt", "nmos"), fit.vgs_v["nmos"])


# partial fits

def test_command_refuses_a_partial_fit_over_the_committed_one(monkeypatch, capsys):
    def never(selected, sweep, jobs):
        raise AssertionError("the calibration ran")

    monkeypatch.setattr(calibrate, "run_calibration", never)
    monkeypatch.chdir(ROOT)
    before = FIT.read_text()
    for out in ([], ["--out", "design/sg13g2_lv_fit_vcm0.6.toml"], ["--out", str(FIT)]):
        assert exit_status(["calibrate", "--vcm", "0.6", "--corner", "tt", *out]) == 1
        error = capsys.readouterr().err
        assert error.count("\n") == 1
        assert re.search(r"1 of 3 corners would overwrite the committed fit \S*design/sg13g2_lv_fit_vcm0.6.toml; give --out",
                         error)
    assert FIT.read_text() == before


def test_command_writes_a_partial_fit_elsewhere_and_a_full_one_over_the_committed_one(monkeypatch, tmp_path, fit):
    committed = tmp_path / "committed.toml"
    monkeypatch.setattr(calibrate, "fit_file", lambda vcm: committed)
    every = corners()

    def stub(selected, sweep, jobs):
        return [
            (corner, {polarity: (fit.device(corner.name, polarity), every_spot()) for polarity in calibrate.POLARITIES})
            for corner in selected
        ]

    monkeypatch.setattr(calibrate, "run_calibration", stub)
    with pytest.raises(CalibrationError, match="give --out"):
        calibrate.command(committed, ["tt", "ff_cold"], 1)
    assert not committed.exists()
    calibrate.command(tmp_path / "partial.toml", ["tt"], 1)
    assert sorted(read_fit(tmp_path / "partial.toml", [TT]).corners) == ["tt"]
    calibrate.command(committed, [corner.name for corner in every], 1)
    assert sorted(read_fit(committed).corners) == sorted(corner.name for corner in every)
    assert read_fit(committed).vgs_v["nmos"] == 0.6


def test_command_refuses_a_repeated_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "run_calibration", lambda selected, jobs: pytest.fail("the calibration ran"))
    with pytest.raises(CalibrationError, match="^corner tt is given more than once$"):
        calibrate.command(tmp_path / "fit.toml", ["tt", "ss_hot", "tt"], 1)


# tolerances of the spot checks, as given in the calibration report

@pytest.mark.parametrize("name, inside, outside", [
    ("mu_cox", 0.04, 0.06),
    ("gds", 0.04, 0.06),
    ("vth", 0.008, 0.012),
    ("vdssat", 0.02, 0.04),
    ("cox", 0.02, 0.04),
    ("cgd", 0.004, 0.006),
    ("cgd_post", 0.004, 0.006),
    ("cov", 0.02, 0.04),
    ("junction_area", 0.02, 0.04),
    ("junction_sidewall", 0.04, 0.06),
    ("junction_total", 0.02, 0.04),
    ("noise_factor", 0.04, 0.06),
    ("flicker", 0.12, 0.18),
    ("gamma_saturation", 0.04, 0.06),
])
def test_spot_tolerance_in_literal_figures(name, inside, outside):
    base = 0.2 if name == "vth" else 1.0
    for sign in (1, -1):
        predicted = base + sign * inside if name == "vth" else base * (1 + sign * inside)
        assert calibrate._spot(name, predicted, base).passed, f"{name} {sign * inside:+g}"
        predicted = base + sign * outside if name == "vth" else base * (1 + sign * outside)
        assert not calibrate._spot(name, predicted, base).passed, f"{name} {sign * outside:+g}"


def test_every_spot_tolerance_has_a_literal_case():
    cases = test_spot_tolerance_in_literal_figures.pytestmark[0].args[1]
    assert sorted(name for name, _, _ in cases) == sorted(TOLERANCES)


# fit of a synthetic device with known parameters

KNOWN = {
    "cox": 0.0121, "dl_um": 0.087, "cov": 6.3e-10, "slope": 1.19, "exponent": 0.93,
    "junction": (9.5e-4, 2.5e-11, 3.0e-11),
    "cgd_ratio": {"cgd_ratio": 0.987, "cgd_ratio_post": 0.961},
}


def known_per_length(length):
    return {
        "mu_cox": 3.9e-4 * (1 + 0.002 * length), "vov": 0.49 + 0.007 * length, "vth": 0.25 - 0.005 * length,
        "vdssat": 0.40 + 0.004 * length, "vdssat_cdg": 0.80 + 0.016 * length, "gamma": 0.82 + 0.003 * length,
    }


def known_per_width(width):
    return {
        "mu_cox": 3.8e-4 * (1 + 0.01 * width), "vth": 0.20 + 0.002 * width, "vdssat": 0.43 + 0.002 * width,
        "cov": 6.4e-10 * (1 - 0.001 * width), "cox": 0.0121 * (1 + 0.004 / width), "kf": 4.0e-22 * (1 + 0.01 * width),
    }


def known_noise(length, vds_v):
    return {"factor": 1.03 + 0.9 * vds_v, "kf": 4.6e-22 * (1 - 0.4 * vds_v) * (1 + 0.01 * length)}


def spectrum(white, kf, gm, width_um, length_um):
    level = kf * gm**2 / (width_um * length_um * 1e-12)
    values = [level / hz ** KNOWN["exponent"] + white for hz in calibrate.NOISE_HZ]
    result = {f"noise_{index}": value for index, value in enumerate(values)}
    result.update({f"hz_{index}": hz for index, hz in enumerate(calibrate.NOISE_HZ)})
    return result


def synthetic_raw(sweep, kt4):
    width, point = calibrate.WIDTH_UM, calibrate.POINT_VDS_MV * 1e-3
    cox, dl, cov = KNOWN["cox"], KNOWN["dl_um"], KNOWN["cov"]

    def triode_op(length, vds_v):
        known = known_per_length(length)
        effective = (length - dl) * 1e-6
        return {
            "op_gm": known["mu_cox"] * width / length * vds_v,
            "op_gds": known["mu_cox"] * width / length * (known["vov"] - KNOWN["slope"] * vds_v),
            "op_vth": known["vth"], "op_vdss": known["vdssat"],
            "op_cgg": cox * width * 1e-6 * effective,
            "op_cdg": calibrate.equations.cgd_triode_f(width * 1e-6, effective, cox, vds_v, known["vdssat_cdg"]),
            "op_cgd": calibrate.equations.cgd_triode_f(width * 1e-6, effective, cox, vds_v, known["vdssat"]),
            "op_cgdol": cov * width * 1e-6, "op_ids": 1e-5,
        }

    triode = [triode_op(length, vds * 1e-3) for length in sweep.lengths_um for vds in sweep.vds_mv]

    widths = []
    for w in sweep.widths_um:
        known = known_per_width(w)
        widths.append({"op_cgg": known["cox"] * w * 1e-6 * (calibrate.WIDTH_LENGTH_UM - dl) * 1e-6})
        widths.append({
            "op_gm": known["mu_cox"] * w / calibrate.WIDTH_LENGTH_UM * point, "op_vth": known["vth"],
            "op_vdss": known["vdssat"], "op_cgdol": known["cov"] * w * 1e-6,
        })

    area, sidewall, gate = KNOWN["junction"]
    junction = [
        {
            "op_cjd": (area * a * 1e-12 + sidewall * (p - width) * 1e-6 + gate * width * 1e-6) / (1 + vds * 1e-3),
            "op_cjdgat": gate * width * 1e-6 / (1 + vds * 1e-3),
        }
        for a, p in calibrate.JUNCTIONS for vds in sweep.vds_mv
    ]

    noise = []
    for length in sweep.lengths_um:
        for vds in sweep.noise_vds_mv:
            op = triode_op(length, vds * 1e-3)
            known = known_noise(length, vds * 1e-3)
            white = known["factor"] * kt4 * op["op_gds"]
            noise.append({**op, **spectrum(white, known["kf"], op["op_gm"], width, length)})
    for length in sweep.lengths_um:
        gm = 1.5e-4 / length
        noise.append({"op_gm": gm, "op_gds": 1e-6, **spectrum(known_per_length(length)["gamma"] * kt4 * gm, 4e-22, gm, width, length)})
    for w in sweep.widths_um:
        gm = known_per_width(w)["mu_cox"] * w / calibrate.WIDTH_LENGTH_UM * point
        white = 1.3 * kt4 * 2.6e-4
        noise.append({"op_gm": gm, "op_gds": 2.6e-4, **spectrum(white, known_per_width(w)["kf"], gm, w, calibrate.WIDTH_LENGTH_UM)})

    saturation = [known_per_length(length)["vdssat"] * 1e3 + 150.0 for length in sweep.lengths_um]

    # the kit model's cgd as the eqn 2b form of the known device times a known ratio of each setting
    form = calibrate.DeviceFit("tt", "nmos", 27.0, sweep.lengths_um, sweep.vds_mv, sweep.widths_um, known_fields(sweep))
    cgd = {
        table: np.array([[[KNOWN["cgd_ratio"][table] * form.cgd_model_f(w, l, v * 1e-3) for v in sweep.cgd_vds_mv]
                          for l in sweep.cgd_lengths_um] for w in sweep.cgd_widths_um])
        for table in calibrate.CGD_TABLES
    }
    return {"triode": triode, "width": widths, "junction": junction, "noise": noise, "saturation_vds_mv": saturation,
            "cgd": cgd}


def known_fields(sweep):
    """The fields of the known device that the eqn 2b form of its gate-drain capacitance reads."""
    per_length = [known_per_length(length) for length in sweep.lengths_um]
    per_width = [known_per_width(w) for w in sweep.widths_um]
    return {
        "cox_f_per_m2": KNOWN["cox"], "cox_dl_um": KNOWN["dl_um"], "cov_f_per_m": KNOWN["cov"],
        "vdssat_cdg_v": [known["vdssat_cdg"] for known in per_length],
        "width_vdssat_v": [known["vdssat"] for known in per_width],
        "width_cox_f_per_m2": [known["cox"] for known in per_width],
    }


def test_fit_device_recovers_a_known_device():
    sweep = Sweep(lengths_um=(1.0, 2.0, 4.0, 8.0), widths_um=(0.5, 2.0, 4.4), cgd_widths_um=(0.5, 1.0, 2.0, 4.4),
                  cgd_lengths_um=(1.0, 3.0, 8.0), cgd_vds_mv=(0.0, 40.0, 100.0)).check()
    kt4 = 4 * calibrate.BOLTZMANN * (TT.temp + 273.15)
    fields = calibrate.fit_device(TT, "nmos", sweep, synthetic_raw(sweep, kt4))
    # approx allows 1e-12 absolute unless abs is given, which would pass any capacitance or noise figure
    exact = {"rel": 1e-6, "abs": 0}

    assert fields["cox_f_per_m2"] == pytest.approx(KNOWN["cox"], **exact)
    assert fields["cox_dl_um"] == pytest.approx(KNOWN["dl_um"], **exact)
    assert fields["cov_f_per_m"] == pytest.approx(KNOWN["cov"], **exact)
    per_length = [known_per_length(length) for length in sweep.lengths_um]
    for field, key in (("mu_cox_a_per_v2", "mu_cox"), ("vov_v", "vov"), ("vth_v", "vth"), ("vdssat_v", "vdssat"),
                       ("gamma_saturation", "gamma")):
        assert fields[field] == pytest.approx([known[key] for known in per_length], **exact), field
    assert fields["vdssat_cdg_v"] == pytest.approx([known["vdssat_cdg"] for known in per_length], rel=1e-5, abs=0)
    assert fields["gds_slope"] == pytest.approx([KNOWN["slope"]] * len(per_length), **exact)
    assert fields["saturation_vds_v"] == pytest.approx([known["vdssat"] + 0.15 for known in per_length], **exact)

    per_width = [known_per_width(w) for w in sweep.widths_um]
    for field, key in (("width_mu_cox_a_per_v2", "mu_cox"), ("width_vth_v", "vth"), ("width_vdssat_v", "vdssat"),
                       ("width_cov_f_per_m", "cov"), ("width_cox_f_per_m2", "cox"), ("width_flicker_kf_v2_m2", "kf")):
        assert fields[field] == pytest.approx([known[key] for known in per_width], **exact), field

    scale = [1 / (1 + vds * 1e-3) for vds in sweep.vds_mv]
    for field, value in zip(PER_VDS, KNOWN["junction"]):
        assert fields[field] == pytest.approx([value * factor for factor in scale], **exact), field

    for row, length in enumerate(sweep.lengths_um):
        known = per_length[row]
        for column, vds_mv in enumerate(sweep.noise_vds_mv):
            vds = vds_mv * 1e-3
            noise = known_noise(length, vds)
            gds_ratio = (known["vov"] - KNOWN["slope"] * vds) / known["vov"]
            gm = known["mu_cox"] * calibrate.WIDTH_UM / length * vds
            white = noise["factor"] * kt4 * gm / vds * (known["vov"] - KNOWN["slope"] * vds)
            level = noise["kf"] * gm**2 / (calibrate.WIDTH_UM * length * 1e-12)
            place = f"L = {length:g} um, VDS = {vds_mv:g} mV"
            assert fields["noise_factor"][row][column] == pytest.approx(noise["factor"], **exact), place
            assert fields["noise_factor_gds0"][row][column] == pytest.approx(noise["factor"] * gds_ratio, **exact), place
            assert fields["flicker_kf_v2_m2"][row][column] == pytest.approx(noise["kf"], **exact), place
            assert fields["flicker_exponent"][row][column] == pytest.approx(KNOWN["exponent"], **exact), place
            corner_hz = (level / white) ** (1 / KNOWN["exponent"])
            assert fields["flicker_corner_hz"][row][column] == pytest.approx(corner_hz, **exact), place

    # the ratio tables come back as the known ratios, because the fit's eqn 2b form equals the known one
    for table in calibrate.CGD_TABLES:
        values = np.asarray(fields[table])
        assert values.shape == (4, 3, 3), table
        assert values == pytest.approx(np.full(values.shape, KNOWN["cgd_ratio"][table]), rel=1e-5, abs=0), table


def test_noise_factor_over_gds0_at_one_point_by_hand(fit):
    # tt nmos, L = 4 um, VDS = 100 mV: VDSSAT = 0.3250 V, so a = 1 - 0.1/0.3250 = 0.6923 and
    # (2/3)(1 + a + a^2)/(1 + a) = (2/3)(2.1717/1.6923) = 0.8555
    nmos = fit.device("tt", "nmos")
    row = list(nmos.lengths_um).index(4.0)
    column = list(nmos.noise_vds_mv).index(100.0)
    value = nmos["noise_factor_gds0"][row][column]
    assert 0.5 < value < 1.5
    assert value == pytest.approx(0.8555, rel=0.05, abs=0)


def test_committed_width_columns_meet_the_length_tables(fit):
    for corner in corners():
        for polarity in calibrate.POLARITIES:
            device = fit.device(corner.name, polarity)
            base = list(device.widths_um).index(calibrate.WIDTH_UM)
            row = list(device.lengths_um).index(calibrate.WIDTH_LENGTH_UM)
            column = list(device.noise_vds_mv).index(calibrate.POINT_VDS_MV)
            place = f"{corner.name} {polarity}"
            assert device["width_cox_f_per_m2"][base] == pytest.approx(device["cox_f_per_m2"], rel=0.03, abs=0), place
            assert device["width_flicker_kf_v2_m2"][base] == pytest.approx(device["flicker_kf_v2_m2"][row][column], rel=1e-3, abs=0), place
            assert device["width_mu_cox_a_per_v2"][base] == pytest.approx(device["mu_cox_a_per_v2"][row], rel=0.05, abs=0), place


# corners and jobs of the whole calibration

def test_every_corner_gets_its_own_fit(monkeypatch):
    every = corners()
    called = []

    def stub(corner, polarity, sweep):
        called.append((corner.name, polarity))
        return corner.name, polarity

    monkeypatch.setattr(calibrate, "calibrate_device", stub)
    results = calibrate.run_calibration(every, jobs=3)
    assert sorted(called) == sorted((corner.name, polarity) for corner in every for polarity in calibrate.POLARITIES)
    assert [corner for corner, _ in results] == every
    for corner, devices in results:
        assert devices == {polarity: (corner.name, polarity) for polarity in calibrate.POLARITIES}, corner.name
    calibrate.run_calibration(every, jobs=1)
    for jobs in (0, 4):
        with pytest.raises(CalibrationError, match=f"jobs = {jobs} must be 1 to 3"):
            calibrate.run_calibration(every, jobs=jobs)


def test_summary_holds_the_fit_and_the_spot_checks(fit):
    results = [(TT, {
        "nmos": (fit.device("tt", "nmos"), [Spot("cox", 1.01, 1.0, 0.03)]),
        "pmos": (fit.device("tt", "pmos"), [Spot("vth", 0.3467, 0.3468, 0.01, absolute=True)]),
    })]
    text = calibrate.summary(results)
    assert "| tt | nmos | 413.9 | 0.212 | 0.325 | 11.77 | 0.629 |" in text
    assert "| tt | nmos | cox | 1.01 | 1 | +1.00 % | 3 % |" in text
    assert "| tt | pmos | vth | 0.3467 V | 0.3468 V | -0.1 mV | 10 mV |" in text


@pytest.mark.parametrize("vcm, phrase", [("0.81", "outside the common-mode range 0.4 to 0.8 V"),
                                         ("0.555", "not on the 10 mV step")])
def test_calibration_at_a_common_mode_past_its_range_refused(capsys, tmp_path, vcm, phrase):
    assert exit_status(["calibrate", "--vcm", vcm, "--out", str(tmp_path / "fit.toml")]) == 1
    error = capsys.readouterr().err
    assert phrase in error and error.count("\n") == 1


def test_sweep_at_a_common_mode_past_its_range_refused():
    with pytest.raises(CalibrationError, match=re.escape("the sweep: nmos |VGS| = 0.39 V is outside")):
        Sweep(nmos_vgs_v=0.39).check()
    assert Sweep(nmos_vgs_v=0.4).check().vgs_v("nmos") == 0.4
    assert Sweep(nmos_vgs_v=0.4).vgs_v("pmos") == 0.75
