import math
import re
import tomllib

import pytest

from misses import check
from trodequad import calibrate
from trodequad.calibrate import (
    FIT, TOLERANCES, CalibrationError, Spot, Sweep, parse_fit, read_fit, split_noise, worst_spot,
)
from trodequad.cli import main
from trodequad.corners import corners
from trodequad.equations import triode_noise_factor

TEXT = FIT.read_text()
TT = corners()[0]


def device_block(text, corner, polarity):
    """Start and end of the [corner.NAME.POLARITY] table, up to its first spot table."""
    start = text.index(f"[corner.{corner}.{polarity}]\n")
    end = text.index("[[", start)
    return start, end


def without_line(text, corner, polarity, field):
    start, end = device_block(text, corner, polarity)
    block, count = re.subn(rf"^{field} = (\[\n(.*\n)*?\]|.*)\n", "", text[start:end], count=1, flags=re.MULTILINE)
    assert count == 1
    return text[:start] + block + text[end:]


def replaced(text, corner, polarity, field, value):
    start, end = device_block(text, corner, polarity)
    block, count = re.subn(rf"^{field} = .*$", f"{field} = {value}", text[start:end], count=1, flags=re.MULTILINE)
    assert count == 1
    return text[:start] + block + text[end:]


@pytest.fixture(scope="module")
def fit():
    return read_fit()


# committed fit

def test_committed_fit_names_its_command_and_covers_every_corner(fit):
    first = TEXT.splitlines()[0]
    assert first.startswith(f"# written by {calibrate.COMMAND} on ")
    assert re.search(r"on \d{4}-\d{2}-\d{2}", first)
    assert sorted(fit.corners) == sorted(corner.name for corner in corners())


def test_committed_fit_reproduces_the_first_operating_point(fit):
    # PSP gave Vth = 0.20 V and VDSSAT = 0.44 V for W/L = 1.1 at L = 4 um, tt
    nmos = fit.device("tt", "nmos")
    assert nmos.vth(4.0, 4.4) == pytest.approx(0.20, abs=0.005)
    assert nmos.vdssat(4.0, 4.4) == pytest.approx(0.44, abs=0.005)


def test_nmos_noise_factor_follows_the_triode_formula(fit):
    nmos = fit.device("tt", "nmos")
    rows = nmos["noise_factor_gds0"]
    row = rows[list(nmos.lengths_um).index(4.0)]
    for vds_mv, measured in zip(nmos.noise_vds_mv, row):
        expected = triode_noise_factor(vds_mv * 1e-3, nmos.vdssat(4.0))
        assert measured == pytest.approx(expected, rel=0.06), f"VDS = {vds_mv} mV"


def test_pmos_white_noise_carries_the_kit_thermal_noise_factor(fit):
    # the kit's pmos card sets FNTO = 1.85, the nmos card 1.0; near VDS = 0 the channel is a plain resistor
    for polarity, factor in (("nmos", 1.0), ("pmos", 1.85)):
        device = fit.device("tt", polarity)
        measured = device["noise_factor_gds0"][0][0]
        expected = factor * triode_noise_factor(device.noise_vds_mv[0] * 1e-3, device.vdssat(device.lengths_um[0]))
        assert measured == pytest.approx(expected, rel=0.05), polarity


def test_reduced_calibration_matches_the_committed_fit(fit, tmp_path):
    sweep = Sweep(lengths_um=(2.0, 4.0), widths_um=(2.0, 4.4))
    raw = calibrate.measure_device(TT, "nmos", sweep.check(), tmp_path)
    fields = calibrate.fit_device(TT, "nmos", sweep, raw)
    committed = fit.device("tt", "nmos")
    full = list(committed.lengths_um).index(4.0)
    reduced = list(sweep.lengths_um).index(4.0)
    for name in ("mu_cox_a_per_v2", "vth_v", "vdssat_v", "vov_v", "gamma_saturation"):
        assert fields[name][reduced] == pytest.approx(committed[name][full], rel=1e-5), name
    for name in ("noise_factor", "flicker_kf_v2_m2"):
        assert fields[name][reduced] == pytest.approx(committed[name][full], rel=1e-5), name
    for name in calibrate.PER_VDS:
        assert fields[name] == pytest.approx(committed[name], rel=1e-5), name
    assert fields["cov_f_per_m"] == pytest.approx(committed["cov_f_per_m"], rel=1e-5)


# spot checks: direct simulations at L = 3 um, W = 5 um, VDS = 120 mV, none of them fitted

@pytest.fixture(scope="module", params=calibrate.POLARITIES)
def spots(request, fit, tmp_path_factory):
    raw = calibrate.measure_spot(TT, request.param, tmp_path_factory.mktemp(f"spot_{request.param}"))
    checks = calibrate.spot_checks(fit.device("tt", request.param), raw, TT.temp)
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
    committed = {
        entry["name"]: entry for entry in tomllib.loads(TEXT)["corner"]["tt"][polarity]["spot"]
    }
    assert sorted(committed) == sorted(checks)
    for name, check in checks.items():
        assert check.simulated == pytest.approx(committed[name]["simulated"], rel=1e-5), name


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
    assert white == pytest.approx(2e-24, rel=1e-9)
    assert level == pytest.approx(3e-20, rel=1e-6)
    assert exponent == pytest.approx(0.9, rel=1e-6)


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
    Sweep(widths_um=(2.0, 10.0)).check()
    with pytest.raises(CalibrationError, match="above 10 um"):
        Sweep(widths_um=(2.0, 10.01)).check()


def test_sweep_needs_the_base_point():
    with pytest.raises(CalibrationError, match="must hold"):
        Sweep(lengths_um=(2.0, 6.0)).check()
    with pytest.raises(CalibrationError, match="must rise"):
        Sweep(vds_mv=(0.0, 10.0, 25.0, 50.0, 150.0)).check()


def test_fit_is_not_extrapolated(fit):
    nmos = fit.device("tt", "nmos")
    assert nmos.mu_cox(10.0) > 0 and nmos.mu_cox(1.0) > 0
    with pytest.raises(CalibrationError, match="outside the fitted range"):
        nmos.mu_cox(10.01)
    with pytest.raises(CalibrationError, match="outside the fitted range"):
        nmos.mu_cox(0.99)
    with pytest.raises(CalibrationError, match="outside the fitted range"):
        nmos.vth(4.0, 10.01)
    assert nmos.cox(0.3) > nmos.cox(2.0) > nmos.cox(10.0)
    with pytest.raises(CalibrationError, match="outside the fitted range"):
        nmos.cox(0.29)
    nmos.junction(0.25)
    with pytest.raises(CalibrationError, match="outside the fitted range"):
        nmos.junction(0.251)
    nmos.noise_factor(4.0, 0.01)
    with pytest.raises(CalibrationError, match="outside the fitted range"):
        nmos.noise_factor(4.0, 0.0099)


def test_jobs_limit():
    with pytest.raises(CalibrationError, match="jobs = 4"):
        calibrate.run_calibration([TT], jobs=4)
    with pytest.raises(CalibrationError, match="jobs = 0"):
        calibrate.run_calibration([TT], jobs=0)


# garbled and missing inputs

def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(CalibrationError, match="cannot be read"):
        read_fit(tmp_path / "absent.toml")


def test_garbled_fit_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TEXT[: len(TEXT) // 3] + "\n[corner.tt\nmu_cox = [1, 2\n")
    with pytest.raises(CalibrationError, match="not valid TOML"):
        read_fit(path)


def test_missing_corner_fails():
    start = TEXT.index("[corner.ss_hot]")
    end = TEXT.index("[corner.ff_cold]")
    with pytest.raises(CalibrationError, match="no fit for corner 'ss_hot'"):
        parse_fit(TEXT[:start] + TEXT[end:])


@pytest.mark.parametrize("field", ["cov_f_per_m", "mu_cox_a_per_v2", "junction_area_f_per_m2", "noise_factor"])
def test_missing_field_fails(field):
    with pytest.raises(CalibrationError, match=rf"\[corner.ff_cold.pmos\]: missing field '{field}'"):
        parse_fit(without_line(TEXT, "ff_cold", "pmos", field))


def test_short_table_fails():
    with pytest.raises(CalibrationError, match="vth_v has shape"):
        parse_fit(replaced(TEXT, "tt", "nmos", "vth_v", "[0.25, 0.23]"))


def test_value_that_is_not_finite_fails():
    with pytest.raises(CalibrationError, match="not finite"):
        parse_fit(replaced(TEXT, "tt", "nmos", "cov_f_per_m", "nan"))


def test_value_that_is_not_positive_fails():
    with pytest.raises(CalibrationError, match="not positive"):
        parse_fit(replaced(TEXT, "tt", "pmos", "cox_f_per_m2", "-0.012"))


def test_unknown_kit_fails():
    with pytest.raises(CalibrationError, match="nokit"):
        parse_fit(TEXT.replace('kit = "ihp-sg13g2"', 'kit = "nokit"', 1))


def test_fit_of_another_temperature_fails():
    text = TEXT.replace("[corner.ss_hot]\nprocess = \"ss\"\ntemp_c = 85.0", "[corner.ss_hot]\nprocess = \"ss\"\ntemp_c = 25.0", 1)
    assert text != TEXT
    with pytest.raises(CalibrationError, match="ss_hot.*25.0 C.*85 C"):
        parse_fit(text)


def test_length_above_the_model_range_fails():
    text = TEXT.replace("lengths_um = [1.0, 2.0, 4.0, 6.0, 8.0, 10.0]", "lengths_um = [1.0, 2.0, 4.0, 6.0, 8.0, 12.0]", 1)
    assert text != TEXT
    with pytest.raises(CalibrationError, match="above 10 um"):
        parse_fit(text)


def test_silent_figure_fails(monkeypatch, tmp_path):
    def silent(circuit, sets, measure, folder, name):
        return [{"op_gm": 1e-5} for _ in sets]

    monkeypatch.setattr(calibrate, "run_batch", silent)
    with pytest.raises(CalibrationError, match="printed no op_gds"):
        calibrate.measure_device(TT, "nmos", Sweep().check(), tmp_path)


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        main(["calibrate", "--corner", "nokit_corner", "--out", str(tmp_path / "fit.toml")])
    assert exit.value.code == 1
    assert "nokit_corner" in capsys.readouterr().err
    assert not (tmp_path / "fit.toml").exists()


def test_tolerances_catch_a_factor_of_two():
    for name, tolerance in TOLERANCES.items():
        assert 0 < tolerance < (0.1 if name == "vth" else 0.5), name
    assert not math.isclose(TOLERANCES["vth"], 0)


# sweep checks

def test_sweep_sizes_must_rise():
    Sweep(widths_um=(1.0, 2.0)).check()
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


def test_sweep_refuses_a_width_not_positive():
    try:
        Sweep(widths_um=(0.0, 2.0)).check()
    except CalibrationError:
        return
    check("sweep_width_positive", False, "a sweep with W = 0 um (widths 0 and 2 um) passes Sweep.check")


# fit file checks

def test_fit_of_another_process_fails():
    text = TEXT.replace('[corner.ss_hot]\nprocess = "ss"', '[corner.ss_hot]\nprocess = "ff"', 1)
    assert text != TEXT
    with pytest.raises(CalibrationError, match="ss_hot.*fitted at ff.*corner is ss"):
        parse_fit(text)


def test_fit_of_another_supply_fails():
    text = TEXT.replace("[corner.ff_cold]\nprocess = \"ff\"\ntemp_c = -40.0\nvdd_v = 1.2", "[corner.ff_cold]\nprocess = \"ff\"\ntemp_c = -40.0\nvdd_v = 1.08", 1)
    assert text != TEXT
    with pytest.raises(CalibrationError, match="ff_cold.*1.08 V.*1.2 V"):
        parse_fit(text)


@pytest.mark.parametrize("axis, value", [("widths_um", "[2.0]"), ("lengths_um", "4.0"), ("vds_mv", "[]")])
def test_axis_of_fewer_than_two_points_fails(axis, value):
    text = re.sub(rf"^{axis} = .*$", f"{axis} = {value}", TEXT, count=1, flags=re.MULTILINE)
    with pytest.raises(CalibrationError, match=f"{axis} must be a list of at least two numbers"):
        parse_fit(text)


@pytest.mark.parametrize("axis, old, new", [
    ("vds_mv", "100.0, 150.0", "150.0, 100.0"),
    ("lengths_um", "4.0, 6.0", "4.0, 4.0"),
    ("widths_um", "0.3, 0.5", "0.5, 0.3"),
])
def test_axis_that_does_not_rise_fails(axis, old, new):
    line = re.search(rf"^{axis} = .*$", TEXT, flags=re.MULTILINE).group(0)
    text = TEXT.replace(line, line.replace(old, new), 1)
    assert text != TEXT
    with pytest.raises(CalibrationError, match=f"{axis} must rise"):
        parse_fit(text)


@pytest.mark.parametrize("axis", ["lengths_um", "widths_um"])
def test_fit_size_limit(axis):
    line = re.search(rf"^{axis} = .*$", TEXT, flags=re.MULTILINE).group(0)
    assert line.endswith("10.0]")
    parse_fit(TEXT.replace(line, line.replace("10.0]", "9.99]"), 1))
    with pytest.raises(CalibrationError, match="above 10 um"):
        parse_fit(TEXT.replace(line, line.replace("10.0]", "10.01]"), 1))


def test_fit_refuses_a_length_not_positive():
    text = TEXT.replace("lengths_um = [1.0, 2.0,", "lengths_um = [0.0, 2.0,", 1)
    assert text != TEXT
    try:
        parse_fit(text)
    except CalibrationError:
        return
    check("fit_length_positive", False, "a fit file with lengths_um from 0 um (0, 2, 4, 6, 8, 10) is read without an error")


def test_fit_without_the_base_width_fails():
    text = TEXT.replace("widths_um = [0.3, 0.5, 1.0, 2.0, 4.4,", "widths_um = [0.3, 0.5, 1.0, 2.1, 4.4,", 1)
    assert text != TEXT
    with pytest.raises(CalibrationError, match="base width 2 um"):
        parse_fit(text)


def test_fit_without_corner_tables_fails():
    head = TEXT[: TEXT.index("[corner.tt]\n")]
    with pytest.raises(CalibrationError, match="missing field 'corner'"):
        parse_fit(head)
    with pytest.raises(CalibrationError, match=r"no \[corner\] tables"):
        parse_fit(head + "corner = {}\n")
    with pytest.raises(CalibrationError, match=r"no \[corner\] tables"):
        parse_fit(head + "corner = 3\n")


def test_fit_device_of_an_unknown_kind_fails(fit):
    with pytest.raises(CalibrationError, match="device 'cmos' is not one of nmos, pmos"):
        fit.device("tt", "cmos")
    with pytest.raises(CalibrationError, match="no fit for corner 'nocorner'"):
        fit.device("nocorner", "nmos")


def test_number_that_is_not_a_number_fails():
    with pytest.raises(CalibrationError, match="vgs_v holds a value that is not finite"):
        parse_fit(TEXT.replace("vgs_v = 0.75", "vgs_v = nan", 1))
    with pytest.raises(CalibrationError, match="vds_mv holds a value that is not finite"):
        parse_fit(TEXT.replace("vds_mv = [0.0, 10.0,", "vds_mv = [0.0, nan,", 1))
    with pytest.raises(CalibrationError, match=r"\[corner.ss_hot.pmos\]: vth_v holds a value that is not finite"):
        parse_fit(replaced(TEXT, "ss_hot", "pmos", "vth_v", "[0.3, 0.3, nan, 0.3, 0.3, 0.3]"))
    with pytest.raises(CalibrationError, match="vgs_v = 'abc' is not a number"):
        parse_fit(TEXT.replace("vgs_v = 0.75", 'vgs_v = "abc"', 1))


# saturation noise point

def test_saturation_noise_point_is_in_saturation(fit):
    saturation_v = calibrate.SATURATION_VDS_MV * 1e-3
    inside = []
    for corner in sorted(fit.corners):
        for polarity in calibrate.POLARITIES:
            device = fit.device(corner, polarity)
            points = [(length, calibrate.WIDTH_UM, value) for length, value in zip(device.lengths_um, device["vdssat_v"])]
            spot = device.vdssat(calibrate.SPOT_LENGTH_UM, calibrate.SPOT_WIDTH_UM)
            points.append((calibrate.SPOT_LENGTH_UM, calibrate.SPOT_WIDTH_UM, spot))
            inside += [
                f"{corner} {polarity} L = {length:g} um, W = {width:g} um: VDSSAT {value:.4f} V"
                for length, width, value in points if value >= saturation_v
            ]
    check("saturation_noise_point", not inside, f"VDSSAT not below the saturation VDS {saturation_v:g} V at " + "; ".join(inside))


# spot-check guard of the command

def command_with_spots(monkeypatch, tmp_path, fit, nmos_share, pmos_share):
    cox, cov = TOLERANCES["cox"], TOLERANCES["cov"]
    results = [(TT, {
        "nmos": (fit.device("tt", "nmos"), [Spot("cox", 1.0 + nmos_share * cox, 1.0, cox)]),
        "pmos": (fit.device("tt", "pmos"), [Spot("cov", 1.0 + pmos_share * cov, 1.0, cov)]),
    })]
    monkeypatch.setattr(calibrate, "run_calibration", lambda selected, jobs: results)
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
