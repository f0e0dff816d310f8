"""The starting point from the fit and the equations (trodequad size --start)."""
import re

import pytest
from misses import check

from trodequad.calibrate import CalibrationError, read_fit
from trodequad.cli import main
from trodequad.corners import corners
from trodequad.sizes import GRID_UM, SizesError, parse_sizes, read_sizes
from trodequad.sizing.start import (
    GM_HIGH_S, GM_LOW_S, GM_TARGET_S, VDS_HIGH_V, VDS_LOW_V, StartError, start_point, sizes_text, write_start,
)
from trodequad.spice import ROOT

SIZES = ROOT / "design" / "tq_quad.sizes.toml"
OFF = ROOT / "tests" / "cases" / "tq_quad_off_optimum.sizes.toml"
FIT = ROOT / "design" / "sg13g2_lv_fit.toml"
CORNERS = corners()


@pytest.fixture(scope="module")
def fit():
    return read_fit()


def body(text):
    """The sizes text after its first comment line, which carries the date."""
    return text.split("\n", 1)[1]


@pytest.mark.parametrize("path, options", [(SIZES, []), (OFF, ["--n", "3", "--l1", "2"])])
def test_committed_sizes_are_what_the_command_writes(tmp_path, path, options):
    out = tmp_path / "start.toml"
    assert main(["size", "--start", *options, "--out", str(out)]) == 0
    assert body(out.read_text()) == body(path.read_text())


def test_started_quad_follows_the_letter_rule_and_keeps_the_range_in_triode(fit):
    start = start_point(fit, CORNERS)
    assert start.l2_um == pytest.approx(start.n * start.l1_um)
    assert start.finger2_um == pytest.approx(start.finger1_um / start.n)
    for corner in CORNERS:
        device = fit.device(corner.name, "nmos")
        points = start.vds_v[corner.name]
        assert points[GM_LOW_S] >= VDS_LOW_V
        assert points[GM_HIGH_S] <= min(VDS_HIGH_V, device.vdssat(start.l1_um, max(start.finger1_um, 0.3)))
        assert points[GM_LOW_S] < points[GM_TARGET_S] < points[GM_HIGH_S]


def test_started_quad_is_the_narrowest_on_the_grid(fit):
    """One grid step narrower and 40 uS no longer fits below the VDS ceiling at the weakest corner."""
    from trodequad.sizing.start import Start, vds_for

    start = start_point(fit, CORNERS)
    narrower = Start(start.n, start.l1_um, start.l2_um, start.units,
                     round(start.finger1_um - 0.02, 6), round(start.finger2_um - 0.01, 6), {})
    worst = max(vds_for(fit, corner.name, narrower, GM_HIGH_S) for corner in CORNERS)
    assert worst > VDS_HIGH_V


def test_hand_calculation_of_the_tuning_voltage(fit):
    """VDS for 20 uS at tt by eqn 2a with the fitted muCox at W = 2 um, against the start point (the
    width correction of muCox is under 1 % here)."""
    start = start_point(fit, CORNERS)
    mu4, mu8 = 389.7e-6, 388.8e-6
    hand = GM_TARGET_S / (start.units * (start.finger1_um / 4 * mu4 - start.finger2_um / 8 * mu8))
    assert start.vds_v["tt"][GM_TARGET_S] == pytest.approx(hand, rel=0.02)


def test_n_just_below_one_and_at_one_refused(fit):
    for n in (0.999, 1.0):
        with pytest.raises(StartError, match="must be above 1"):
            start_point(fit, CORNERS, n=n)


def test_odd_units_refused(fit):
    with pytest.raises(StartError, match="even"):
        start_point(fit, CORNERS, units=3)


def test_ten_microsiemens_inside_the_tuning_range_at_fourteen_units(fit):
    start = start_point(fit, CORNERS, units=14)
    assert start.vds_v["ff_cold"][GM_LOW_S] >= VDS_LOW_V


@pytest.mark.parametrize("units", [16, 20])
def test_ten_microsiemens_below_the_tuning_range_refused(fit, units):
    # wider quads tune 10 uS below 10 mV at ff_cold first
    with pytest.raises(StartError, match="ff_cold: 10 uS needs VDS = .* mV, below the tuning range"):
        start_point(fit, CORNERS, units=units)


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def test_n_off_the_grid_gives_grid_fingers_or_a_refusal(fit):
    # M1 = M2*n with n = 2.2 can land between grid steps
    try:
        start = start_point(fit, CORNERS, n=2.2)
    except (StartError, SizesError) as error:
        assert re.search("grid|10 nm", str(error))
        return
    off = [f"{name} {finger} um" for name, finger in (("M1", start.finger1_um), ("M2", start.finger2_um))
           if not on_grid(finger)]
    check("start_off_grid_finger", not off, f"n = 2.2 returns fingers off the 10 nm grid: {', '.join(off)}")


def test_n_off_the_grid_not_written(tmp_path):
    out = tmp_path / "out.toml"
    with pytest.raises(StartError, match="10 nm"):
        write_start(out, n=2.2)
    assert not out.exists()


def test_l2_at_10_um_accepted_and_just_past_refused(fit):
    start = start_point(fit, CORNERS, n=2.5, l1_um=4.0)
    assert start.l2_um == 10.0
    parse_sizes(sizes_text(start, "fit", "test"))
    with pytest.raises(StartError, match="above 10.0 um"):
        start_point(fit, CORNERS, n=2.5, l1_um=4.004)


def test_reader_refuses_l2_just_past_10_um(tmp_path):
    text = SIZES.read_text()
    longest = re.sub(r"(\[m2\]\nw_um = \S+\nl_um = )\S+", r"\g<1>10.00", text)
    assert read_sizes_text(tmp_path, longest).m2.l_um == 10.0
    past = re.sub(r"(\[m2\]\nw_um = \S+\nl_um = )\S+", r"\g<1>10.01", text)
    with pytest.raises(SizesError, match="l_um = 10.01 is above 10.0 um"):
        read_sizes_text(tmp_path, past)


def read_sizes_text(folder, text):
    path = folder / "sizes.toml"
    path.write_text(text)
    return read_sizes(path)


def test_no_corner_refused(fit):
    with pytest.raises(StartError, match="no corner"):
        start_point(fit, [])


def test_garbled_fit_refused(tmp_path):
    garbled = tmp_path / "fit.toml"
    garbled.write_text(FIT.read_text().replace("cox_f_per_m2 = ", "cox_f_per_m2 = [", 1))
    with pytest.raises(CalibrationError):
        write_start(tmp_path / "out.toml", garbled)
    assert not (tmp_path / "out.toml").exists()


def test_missing_fit_refused(tmp_path, capsys):
    assert main(["size", "--start", "--fit", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out.toml")]) == 1
    assert "trodequad:" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_size_without_start_refused(tmp_path, capsys):
    assert main(["size", "--out", str(tmp_path / "out.toml")]) == 1
    assert "--start" in capsys.readouterr().err
