import math
import re
import tomllib

import pytest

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
