import re

import pytest

from misses import check
from trodequad import ROOT
from trodequad.corners import corners
from trodequad.fit import CONDITIONS, SPOT_ROUNDING, TOLERANCES, FitError, parse_fit, read_fit
from trodequad.fit import START_FIT as FIT

TEXT = FIT.read_text()
TT = corners()[0]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def fit():
    return read_fit(FIT)


def refused(read):
    try:
        read()
    except FitError:
        return True
    return False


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


# range of the fit

def test_fit_is_not_extrapolated(fit):
    nmos = fit.device("tt", "nmos")
    assert nmos.mu_cox(10.0) > 0 and nmos.mu_cox(1.0) > 0
    with pytest.raises(FitError, match="outside the fitted range"):
        nmos.mu_cox(10.01)
    with pytest.raises(FitError, match="outside the fitted range"):
        nmos.mu_cox(0.99)
    with pytest.raises(FitError, match="outside the fitted range"):
        nmos.vth(4.0, 10.01)
    # at |VGS| = 0.6 V the width table holds 0.15 % more Cox at 10 um than at 4.4 um
    # (11.756 against 11.738 fF/um2, tt), so the narrow-gate rise is held up to 4.4 um
    assert nmos.cox(0.3) > nmos.cox(2.0) > nmos.cox(4.4)
    assert nmos.cox(10.0) > nmos.cox(4.4)
    with pytest.raises(FitError, match="outside the fitted range"):
        nmos.cox(0.29)
    nmos.junction(0.2)
    with pytest.raises(FitError, match="outside the fitted range"):
        nmos.junction(0.201)
    nmos.noise_factor(4.0, 0.01)
    with pytest.raises(FitError, match="outside the fitted range"):
        nmos.noise_factor(4.0, 0.0099)


# garbled and missing inputs

def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot be read"):
        read_fit(tmp_path / "absent.toml")


def test_garbled_fit_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TEXT[: len(TEXT) // 3] + "\n[corner.tt\nmu_cox = [1, 2\n")
    with pytest.raises(FitError, match="not valid TOML"):
        read_fit(path)


def test_missing_corner_fails():
    start = TEXT.index("[corner.ss_hot]")
    end = TEXT.index("[corner.ff_cold]")
    with pytest.raises(FitError, match="no fit for corner 'ss_hot'"):
        parse_fit(TEXT[:start] + TEXT[end:])


@pytest.mark.parametrize("field", [
    "cov_f_per_m", "mu_cox_a_per_v2", "junction_area_f_per_m2", "noise_factor", "saturation_vds_v",
])
def test_missing_field_fails(field):
    with pytest.raises(FitError, match=rf"\[corner.ff_cold.pmos\]: missing field '{field}'"):
        parse_fit(without_line(TEXT, "ff_cold", "pmos", field))


def test_short_table_fails():
    with pytest.raises(FitError, match="vth_v has shape"):
        parse_fit(replaced(TEXT, "tt", "nmos", "vth_v", "[0.25, 0.23]"))


def test_value_that_is_not_finite_fails():
    with pytest.raises(FitError, match="not finite"):
        parse_fit(replaced(TEXT, "tt", "nmos", "cov_f_per_m", "nan"))


def test_value_that_is_not_positive_fails():
    with pytest.raises(FitError, match="not positive"):
        parse_fit(replaced(TEXT, "tt", "pmos", "cox_f_per_m2", "-0.012"))


def test_unknown_kit_fails():
    with pytest.raises(FitError, match="nokit"):
        parse_fit(TEXT.replace('kit = "ihp-sg13g2"', 'kit = "nokit"', 1))


def test_fit_of_another_temperature_fails():
    text = TEXT.replace("[corner.ss_hot]\nprocess = \"ss\"\ntemp_c = 85.0", "[corner.ss_hot]\nprocess = \"ss\"\ntemp_c = 25.0", 1)
    assert text != TEXT
    with pytest.raises(FitError, match="ss_hot.*25.0 C.*85 C"):
        parse_fit(text)


def test_length_above_the_model_range_fails():
    text = TEXT.replace("lengths_um = [1.0, 2.0, 4.0, 6.0, 8.0, 10.0]", "lengths_um = [1.0, 2.0, 4.0, 6.0, 8.0, 12.0]", 1)
    assert text != TEXT
    with pytest.raises(FitError, match="above 10 um"):
        parse_fit(text)


# fit file checks

def test_fit_of_another_process_fails():
    text = TEXT.replace('[corner.ss_hot]\nprocess = "ss"', '[corner.ss_hot]\nprocess = "ff"', 1)
    assert text != TEXT
    with pytest.raises(FitError, match="ss_hot.*fitted at ff.*corner is ss"):
        parse_fit(text)


def test_fit_of_another_supply_fails():
    text = TEXT.replace("[corner.ff_cold]\nprocess = \"ff\"\ntemp_c = -40.0\nvdd_v = 1.2", "[corner.ff_cold]\nprocess = \"ff\"\ntemp_c = -40.0\nvdd_v = 1.08", 1)
    assert text != TEXT
    with pytest.raises(FitError, match="ff_cold.*1.08 V.*1.2 V"):
        parse_fit(text)


@pytest.mark.parametrize("axis, value", [("widths_um", "[2.0]"), ("lengths_um", "4.0"), ("vds_mv", "[]")])
def test_axis_of_fewer_than_two_points_fails(axis, value):
    text = re.sub(rf"^{axis} = .*$", f"{axis} = {value}", TEXT, count=1, flags=re.MULTILINE)
    with pytest.raises(FitError, match=f"{axis} must be a list of at least two numbers"):
        parse_fit(text)


@pytest.mark.parametrize("axis, old, new", [
    ("vds_mv", "100.0, 125.0", "125.0, 100.0"),
    ("lengths_um", "4.0, 6.0", "4.0, 4.0"),
    ("widths_um", "0.3, 0.5", "0.5, 0.3"),
])
def test_axis_that_does_not_rise_fails(axis, old, new):
    line = re.search(rf"^{axis} = .*$", TEXT, flags=re.MULTILINE).group(0)
    text = TEXT.replace(line, line.replace(old, new), 1)
    assert text != TEXT
    with pytest.raises(FitError, match=f"{axis} must rise"):
        parse_fit(text)


@pytest.mark.parametrize("axis", ["lengths_um", "widths_um"])
def test_fit_size_limit(axis):
    line = re.search(rf"^{axis} = .*$", TEXT, flags=re.MULTILINE).group(0)
    assert line.endswith("10.0]")
    parse_fit(TEXT.replace(line, line.replace("10.0]", "9.99]"), 1))
    with pytest.raises(FitError, match="above 10 um"):
        parse_fit(TEXT.replace(line, line.replace("10.0]", "10.01]"), 1))


def test_fit_refuses_a_length_not_positive():
    text = TEXT.replace("lengths_um = [1.0, 2.0,", "lengths_um = [0.0, 2.0,", 1)
    assert text != TEXT
    check("fit_length_positive", refused(lambda: parse_fit(text)),
          "a fit file with lengths_um from 0 um (0, 2, 4, 6, 8, 10) is read without an error")


def test_fit_without_the_base_width_fails():
    text = TEXT.replace("widths_um = [0.3, 0.5, 1.0, 2.0, 4.4,", "widths_um = [0.3, 0.5, 1.0, 2.1, 4.4,", 1)
    assert text != TEXT
    with pytest.raises(FitError, match="base width 2 um"):
        parse_fit(text)


def test_fit_without_corner_tables_fails():
    head = TEXT[: TEXT.index("[corner.tt]\n")]
    with pytest.raises(FitError, match="missing field 'corner'"):
        parse_fit(head)
    with pytest.raises(FitError, match=r"no \[corner\] tables"):
        parse_fit(head + "corner = {}\n")
    with pytest.raises(FitError, match=r"no \[corner\] tables"):
        parse_fit(head + "corner = 3\n")


def test_fit_device_of_an_unknown_kind_fails(fit):
    with pytest.raises(FitError, match="device 'cmos' is not one of nmos, pmos"):
        fit.device("tt", "cmos")
    with pytest.raises(FitError, match="no fit for corner 'nocorner'"):
        fit.device("nocorner", "nmos")


@pytest.mark.parametrize("key, value", [("nmos_vgs_v", "0.6"), ("pmos_vgs_v", "0.75")])
def test_vgs_that_is_not_a_number_fails(key, value):
    with pytest.raises(FitError, match=f"^fit: {key} holds a value that is not finite"):
        parse_fit(TEXT.replace(f"\n{key} = {value}\n", f"\n{key} = nan\n", 1))
    with pytest.raises(FitError, match=f"^fit: {key} = 'abc' is not a number"):
        parse_fit(TEXT.replace(f"\n{key} = {value}\n", f'\n{key} = "abc"\n', 1))


def test_number_that_is_not_a_number_fails():
    with pytest.raises(FitError, match="vds_mv holds a value that is not finite"):
        parse_fit(TEXT.replace("vds_mv = [0.0, 10.0,", "vds_mv = [0.0, nan,", 1))
    with pytest.raises(FitError, match=r"\[corner.ss_hot.pmos\]: vth_v holds a value that is not finite"):
        parse_fit(replaced(TEXT, "ss_hot", "pmos", "vth_v", "[0.3, 0.3, nan, 0.3, 0.3, 0.3]"))


# saturation points

def saturation_row(text, corner, polarity, shift_v, last=None):
    """The fit with saturation_vds_v set to vdssat_v plus shift_v, and its last entry replaced by last."""
    device = parse_fit(text).device(corner, polarity)
    row = [vdssat + shift_v for vdssat in device["vdssat_v"]]
    if last is not None:
        row[-1] = last
    return replaced(text, corner, polarity, "saturation_vds_v", "[" + ", ".join(f"{value:.7g}" for value in row) + "]")


def test_fit_saturation_point_margin():
    parse_fit(saturation_row(TEXT, "ss_hot", "nmos", 0.150))
    with pytest.raises(FitError, match=r"\[corner.ss_hot.nmos\]: saturation_vds_v at L = 1 um is 148.9 mV above"):
        parse_fit(saturation_row(TEXT, "ss_hot", "nmos", 0.1489))


def test_fit_saturation_point_ceiling():
    parse_fit(saturation_row(TEXT, "tt", "pmos", 0.2, last=1.1))
    with pytest.raises(FitError, match=r"\[corner.tt.pmos\]: saturation_vds_v at L = 10 um is 1.1011 V, above vdd"):
        parse_fit(saturation_row(TEXT, "tt", "pmos", 0.2, last=1.1011))


# kit minimum sizes

def axis_from(text, axis, first):
    line = re.search(rf"^{axis} = \[[0-9.]+,", text, flags=re.MULTILINE).group(0)
    return text.replace(line, f"{axis} = [{first},", 1)


def test_fit_length_kit_minimum():
    parse_fit(axis_from(TEXT, "lengths_um", "0.13"))
    for first in ("0.129", "-1.0"):
        with pytest.raises(FitError, match=r"length .* um is below 0.13 um, the kit minimum"):
            parse_fit(axis_from(TEXT, "lengths_um", first))


def test_fit_width_kit_minimum():
    parse_fit(axis_from(TEXT, "widths_um", "0.15"))
    for first in ("0.149", "0.0"):
        with pytest.raises(FitError, match=r"width .* um is below 0.15 um, the kit minimum"):
            parse_fit(axis_from(TEXT, "widths_um", first))


# sweep conditions stated in the file

def test_width_one_digit_off_fails():
    path = CASES / "fit_width_um_changed.toml"
    with pytest.raises(FitError, match=r"fit_width_um_changed.toml: width_um = 2.000001, but the readers of the fit are built for 2$"):
        read_fit(path, [TT])
    restored = path.read_text().replace("\nwidth_um = 2.000001\n", "\nwidth_um = 2.0\n", 1)
    assert sorted(parse_fit(restored, "restored", [TT]).corners) == ["tt"]


@pytest.mark.parametrize("key, changed", [("width_length_um", "3.999999"), ("point_vds_mv", "100.0001")])
def test_sweep_condition_one_digit_off_fails(key, changed):
    text, count = re.subn(rf"^{key} = .*$", f"{key} = {changed}", TEXT, count=1, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(FitError, match=rf"^fit: {key} = {changed}, but the readers of the fit are built for "):
        parse_fit(text)


@pytest.mark.parametrize("key", [key for key, _ in CONDITIONS])
def test_missing_sweep_condition_fails(key):
    text, count = re.subn(rf"^{key} = .*\n", "", TEXT, count=1, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(FitError, match=f"^fit: missing field '{key}'$"):
        parse_fit(text)


# spot records

def spot_record(text, corner, polarity, name):
    match = re.search(rf"\[\[corner\.{corner}\.{polarity}\.spot\]\]\nname = \"{name}\"\n(?:\w+ = .*\n)*", text)
    assert match, f"{corner} {polarity} {name}"
    return match


def spot_value(text, corner, polarity, name, key):
    return float(re.search(rf"^{key} = (\S+)$", spot_record(text, corner, polarity, name).group(0), flags=re.MULTILINE).group(1))


def with_spot(text, corner, polarity, spot, **values):
    match = spot_record(text, corner, polarity, spot)
    record = match.group(0)
    for key, value in values.items():
        record, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", record, count=1, flags=re.MULTILINE)
        assert count == 1, key
    return text[:match.start()] + record + text[match.end():]


def spot_at(text, polarity, name, deviation):
    """The tt spot record moved to a deviation, with predicted kept to seven digits and the deviation it gives."""
    simulated = spot_value(text, "tt", polarity, name, "simulated")
    absolute = name == "vth"
    predicted = float(f"{simulated + deviation if absolute else simulated * (1 + deviation):.7g}")
    written = predicted - simulated if absolute else predicted / simulated - 1
    return with_spot(text, "tt", polarity, name, predicted=f"{predicted:.7g}", deviation=f"{written:.10g}")


def test_spot_deviation_by_hand(fit):
    # tt nmos mu_cox, gm/VDS at the spot's 120 mV: 8.358438e-05 / 8.377648e-05 - 1 = 0.99770697 - 1 = -0.0022930
    # tt nmos vth in volts: 0.2044173 - 0.2047555 = -0.0003382
    spots = {spot.name: spot for spot in fit.spots("tt", "nmos")}
    assert sorted(spots) == sorted(TOLERANCES)
    assert spots["mu_cox"].deviation == pytest.approx(-0.0022930, rel=1e-4, abs=0)
    assert spots["vth"].deviation == pytest.approx(-0.0003382, rel=1e-4, abs=0)


def test_missing_spot_record_fails():
    with pytest.raises(FitError, match=r"fit_spot_missing.toml \[corner.tt.pmos\]: no record of spot check flicker$"):
        read_fit(CASES / "fit_spot_missing.toml", [TT])


def test_repeated_spot_record_fails():
    with pytest.raises(FitError, match=r"fit_spot_repeated.toml \[corner.tt.nmos\]: spot check cgd is recorded more than once$"):
        read_fit(CASES / "fit_spot_repeated.toml", [TT])


def test_spot_just_past_its_tolerance_fails():
    path = CASES / "fit_spot_out_of_tolerance.toml"
    # cov predicted 3.2455e-15 F against 3.15094e-15 F simulated: 3.2455 / 3.15094 - 1 = 0.03001009
    with pytest.raises(FitError, match=r"\[corner.tt.nmos\] spot cov: deviation 0.03001009 is beyond the tolerance 0.03, "):
        read_fit(path, [TT])
    parse_fit(spot_at(path.read_text(), "nmos", "cov", 0.02999), "cov just inside", [TT])


@pytest.mark.parametrize("name, inside, past", [("cov", -0.02999, -0.03001), ("vth", 0.00999, 0.01001), ("vth", -0.00999, -0.01001)])
def test_spot_on_either_side_of_its_tolerance(name, inside, past):
    parse_fit(spot_at(TEXT, "pmos", name, inside))
    with pytest.raises(FitError, match=rf"\[corner.tt.pmos\] spot {name}: deviation \S+ is beyond the tolerance"):
        parse_fit(spot_at(TEXT, "pmos", name, past))


def test_spot_deviation_that_disagrees_with_its_values_fails():
    path = CASES / "fit_spot_deviation_disagrees.toml"
    # gds predicted 1.59993e-04 against 1.598582e-04 simulated gives 0.0008432473, and the case
    # writes 1.1e-5 of their ratio more
    with pytest.raises(FitError, match=r"\[corner.tt.nmos\] spot gds: deviation 0.0008542566 disagrees with the 0.0008432473 of predicted "):
        read_fit(path, [TT])
    predicted, simulated = (spot_value(path.read_text(), "tt", "nmos", "gds", key) for key in ("predicted", "simulated"))
    inside = predicted / simulated - 1 + 0.9 * SPOT_ROUNDING * predicted / simulated
    parse_fit(with_spot(path.read_text(), "tt", "nmos", "gds", deviation=f"{inside:.10g}"), "gds just inside", [TT])


@pytest.mark.parametrize("name, share", [("gds", -1.1), ("gds", 0.9), ("gds", -0.9), ("vth", 1.1), ("vth", -1.1), ("vth", 0.9)])
def test_spot_deviation_on_either_side_of_the_rounding(name, share):
    predicted, simulated = (spot_value(TEXT, "tt", "pmos", name, key) for key in ("predicted", "simulated"))
    if name == "vth":
        deviation = predicted - simulated + share * SPOT_ROUNDING * max(abs(predicted), abs(simulated))
    else:
        deviation = predicted / simulated - 1 + share * SPOT_ROUNDING * predicted / simulated
    text = with_spot(TEXT, "tt", "pmos", name, deviation=f"{deviation:.10g}")
    if abs(share) < 1:
        parse_fit(text)
    else:
        with pytest.raises(FitError, match=rf"\[corner.tt.pmos\] spot {name}: deviation \S+ disagrees with the"):
            parse_fit(text)


def test_spot_tolerance_other_than_the_code_fails():
    with pytest.raises(FitError, match=r"\[corner.tt.nmos\] spot cox: tolerance 0.0300001, but the spot check's tolerance is 0.03$"):
        parse_fit(with_spot(TEXT, "tt", "nmos", "cox", tolerance="0.0300001"))


def test_unknown_spot_check_fails():
    with pytest.raises(FitError, match=r"\[corner.ss_hot.pmos\]: spot check 'cdg' is not one of mu_cox, "):
        parse_fit(with_spot(TEXT, "ss_hot", "pmos", "cgd", name='"cdg"'))
    with pytest.raises(FitError, match=r"\[corner.ss_hot.pmos\]: spot check 3 is not one of mu_cox, "):
        parse_fit(with_spot(TEXT, "ss_hot", "pmos", "cgd", name="3"))


@pytest.mark.parametrize("key, value, message", [
    ("predicted", "nan", "predicted holds a value that is not finite"),
    ("simulated", "inf", "simulated holds a value that is not finite"),
    ("deviation", '"small"', "deviation = 'small' is not a number"),
    ("simulated", "0.0", "predicted 2.592577e-15 and simulated 0 must be positive"),
    ("predicted", "-2.592577e-15", "predicted -2.592577e-15 and simulated 2.59662e-15 must be positive"),
])
def test_garbled_spot_value_fails(key, value, message):
    with pytest.raises(FitError, match=rf"\[corner.tt.pmos\] spot cov: {re.escape(message)}"):
        parse_fit(with_spot(TEXT, "tt", "pmos", "cov", **{key: value}))


def test_spot_record_without_a_value_fails():
    match = spot_record(TEXT, "ff_cold", "nmos", "flicker")
    record, count = re.subn(r"^simulated = .*\n", "", match.group(0), flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(FitError, match=r"\[corner.ff_cold.nmos\] spot flicker: missing field 'simulated'$"):
        parse_fit(TEXT[:match.start()] + record + TEXT[match.end():])


def test_device_without_spot_records_fails():
    start = TEXT.index("[[corner.ff_cold.pmos.spot]]")
    with pytest.raises(FitError, match=r"\[corner.ff_cold.pmos\]: missing field 'spot'$"):
        parse_fit(TEXT[:start])


def test_fit_that_is_not_text_fails():
    with pytest.raises(FitError, match="sizes_not_text.toml: not a text file$"):
        read_fit(CASES / "sizes_not_text.toml")


def test_start_refuses_a_fit_that_failed_a_spot_check_in_one_line(tmp_path, capsys):
    from trodequad.cli import main

    path = tmp_path / "fit.toml"
    path.write_text(spot_at(TEXT, "nmos", "cgd", 0.00501))
    out = tmp_path / "start.toml"
    assert main(["size", "--start", "--fit", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    # 8.202767e-14 F * 1.00501 to seven digits is 8.243863e-14 F, 0.0050100 above the simulation
    assert re.search(r"fit.toml \[corner.tt.nmos\] spot cgd: deviation 0.0050100\d* is beyond the tolerance 0.005, ", error)
    assert not out.exists()


# one fit file a common mode: the nmos |VGS| of the file is the quad's vcm

def test_fit_file_is_named_by_its_common_mode():
    from trodequad.fit import fit_file

    assert fit_file(0.5).name == "sg13g2_lv_fit_vcm0.5.toml"
    assert fit_file(0.6).name == "sg13g2_lv_fit_vcm0.6.toml"
    assert fit_file(0.55).name == "sg13g2_lv_fit_vcm0.55.toml"


@pytest.mark.parametrize("vgs, phrase", [
    (0.39, "nmos |VGS| = 0.39 V is outside the common-mode range 0.4 to 0.8 V"),
    (0.81, "nmos |VGS| = 0.81 V is outside the common-mode range 0.4 to 0.8 V"),
    (0.555, "nmos |VGS| = 0.555 V is not on the 10 mV step of the common mode"),
    (float("nan"), "|VGS| nan is not a finite number"),
    (True, "|VGS| True is not a finite number"),
])
def test_vgs_past_its_range_or_off_its_step_fails(vgs, phrase):
    from trodequad.fit import check_vgs

    with pytest.raises(FitError, match=re.escape(phrase)):
        check_vgs(vgs)


@pytest.mark.parametrize("vgs", [0.4, 0.8, 0.5])
def test_vgs_at_its_limits_is_taken(vgs):
    from trodequad.fit import check_vgs

    assert check_vgs(vgs) == vgs


def test_fit_at_another_common_mode_than_asked_fails():
    with pytest.raises(FitError, match=r"the nmos is fitted at \|VGS\| = 0.6 V, but the quad's common mode is 0.5 V$"):
        read_fit(FIT, vcm_v=0.5)
    assert read_fit(FIT, vcm_v=0.6).vgs_v == {"nmos": 0.6, "pmos": 0.75}


def test_fit_of_a_common_mode_without_a_file_names_the_command():
    with pytest.raises(FitError, match=r"no device fit at vcm = 0.55 V: \S*sg13g2_lv_fit_vcm0.55.toml is missing; "
                                       r"python -m trodequad calibrate --vcm 0.55 writes it$"):
        read_fit(vcm_v=0.55)
    with pytest.raises(FitError, match="no fit file and no common mode to choose one by"):
        read_fit()


def test_vgs_of_the_file_past_its_range_fails():
    text = TEXT.replace("\nnmos_vgs_v = 0.6\n", "\nnmos_vgs_v = 0.85\n", 1)
    assert text != TEXT
    with pytest.raises(FitError, match=r"^fit: nmos \|VGS\| = 0.85 V is outside the common-mode range"):
        parse_fit(text)


def test_committed_fits_hold_the_common_mode_of_their_names():
    from trodequad.fit import fit_file

    for vcm in (0.5, 0.6, 0.7):
        assert read_fit(fit_file(vcm), vcm_v=vcm).vgs_v["nmos"] == vcm


def test_gds_is_its_line_times_the_table(fit):
    # gds is (W/L) mu cox (vov - slope VDS), fitted over the sweep, times the table of the simulated gds
    # over that line; at the sweep point L = 4 um, VDS = 200 mV the product is the simulation's gds
    device = fit.device("tt", "nmos")
    ratio = device["gds_ratio"][device.lengths_um.index(4.0)][device.vds_mv.index(200.0)]
    line = 2.0 / 4.0 * device.mu_cox(4.0) * (device.vov(4.0) - device._along_length("gds_slope", 4.0) * 0.2)
    assert device.gds_s(2.0, 4.0, 0.2) == pytest.approx(line * ratio, rel=1e-9)


def test_gds_departs_further_from_its_line_at_the_lower_common_mode():
    # at 0.5 V the overdrive is about 0.1 V lower, so 200 mV lies nearer VDSSAT and gds bends more
    from trodequad.fit import fit_file

    departures = {}
    for vcm in (0.5, 0.6):
        device = read_fit(fit_file(vcm), vcm_v=vcm).device("tt", "nmos")
        departures[vcm] = max(abs(value - 1) for row in device["gds_ratio"] for value in row)
    assert departures[0.5] > 2 * departures[0.6]


def test_mu_cox_at_a_vds_is_the_mean_times_its_table(fit):
    # at L = 4 um, W = 2 um and the sweep point 50 mV the product is the simulation's gm/((W/L) VDS);
    # below 10 mV and above 200 mV the end columns hold
    device = fit.device("tt", "nmos")
    row = device["mu_cox_ratio"][device.lengths_um.index(4.0)]
    column = device.noise_vds_mv.index(50.0)
    assert device.mu_cox_at(4.0, 2.0, 0.05) == pytest.approx(device.mu_cox(4.0) * row[column], rel=1e-9)
    assert device.mu_cox_at(4.0, 2.0, 0.001) == pytest.approx(device.mu_cox(4.0) * row[0], rel=1e-9)
    assert device.mu_cox_at(4.0, 2.0, 0.3) == pytest.approx(device.mu_cox(4.0) * row[-1], rel=1e-9)
    # gm/VDS falls with VDS in triode, more at the lower common mode
    from trodequad.fit import fit_file

    low = read_fit(fit_file(0.5), vcm_v=0.5).device("tt", "nmos")["mu_cox_ratio"][device.lengths_um.index(1.0)]
    assert low[0] > 1.05 > 0.95 > low[-1]


def test_fit_without_its_nmos_vgs_fails():
    text, count = re.subn(r"^nmos_vgs_v = .*\n", "", TEXT, count=1, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(FitError, match="^fit: missing field 'nmos_vgs_v'$"):
        parse_fit(text)


@pytest.mark.parametrize("field, shape", [("gds_ratio", r"\(5, 10\)"), ("mu_cox_ratio", r"\(5, 9\)")])
def test_vds_table_with_a_length_row_missing_fails(field, shape):
    # the tt nmos table loses its first row, one length of six
    start, end = device_block(TEXT, "tt", "nmos")
    block, count = re.subn(rf"(^{field} = \[\n)  \[[^\n]*\],\n", r"\1", TEXT[start:end], count=1, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(FitError, match=rf"\[corner.tt.nmos\]: {field} has shape {shape}, expected \({6}, "):
        parse_fit(TEXT[:start] + block + TEXT[end:])
