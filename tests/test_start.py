"""The starting point from the fit and the equations (trodequad size --start)."""
import re

import pytest
from misses import check

from trodequad import ROOT
from trodequad.cli import main
from trodequad.corners import Corner, corners
from trodequad.fit import FitError, read_fit
from trodequad.sizes import GRID_UM, SizesError, parse_sizes, read_sizes
from trodequad.sizing.start import (
    GM_HIGH_S, GM_LOW_S, GM_TARGET_S, VDS_HIGH_V, VDS_LOW_V, StartError, check_request, start_point, sizes_text,
    write_start,
)

SIZES = ROOT / "design" / "tq_integrator.start.sizes.toml"
OFF = ROOT / "tests" / "cases" / "tq_quad_off_optimum.sizes.toml"
FIT = ROOT / "design" / "sg13g2_lv_fit_vcm0.6.toml"
CORNERS = corners()


@pytest.fixture(scope="module")
def fit():
    return read_fit(FIT)


def body(text):
    """The sizes text after its first comment line, which carries the date."""
    return text.split("\n", 1)[1]


@pytest.mark.parametrize("path, options", [(SIZES, []), (OFF, ["--n", "2", "--l1", "4", "--cell", "tq_quad"])])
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
    """M2 one grid step narrower, with M1 n times it, and 40 uS no longer fits below the VDS ceiling
    at the weakest corner."""
    from trodequad.sizing.start import Start, vds_for

    start = start_point(fit, CORNERS)
    # n = 3: 1.23/0.41 um goes to 1.20/0.40 um, and ss_hot needs 200.9 mV
    finger2 = round(start.finger2_um - GRID_UM, 6)
    narrower = Start(start.n, start.l1_um, start.l2_um, start.units, round(start.n * finger2, 6), finger2, {})
    worst = max(vds_for(fit, corner.name, narrower, GM_HIGH_S) for corner in CORNERS)
    assert worst > VDS_HIGH_V


def test_hand_calculation_of_the_tuning_voltage(fit):
    """VDS for 20 uS at tt by eqn 2a with the fitted muCox at W = 2 um, against the start point (the
    width correction of muCox, -0.5 % for M1 and -2.3 % for M2, moves VDS by 0.3 % here)."""
    start = start_point(fit, CORNERS)
    # muCox in 1/L between the table's lengths: 410.3 + (2/3)(413.7 - 410.3) = 412.5 uA/V2 at 3 um,
    # 414.9 + (5/9)(415.0 - 414.9) = 414.9 uA/V2 at 9 um;
    # 20 uS / (2 (1.23/3 * 412.5 - 0.41/9 * 414.9) uA/V2) = 20 / (2 * 150.2) V = 66.6 mV
    mu3, mu9 = 412.5e-6, 414.9e-6
    hand = GM_TARGET_S / (start.units * (start.finger1_um / 3 * mu3 - start.finger2_um / 9 * mu9))
    assert start.vds_v["tt"][GM_TARGET_S] == pytest.approx(hand, rel=0.02)


def test_n_just_below_one_and_at_one_refused(fit):
    for n in (0.999, 1.0):
        with pytest.raises(StartError, match="must be above 1"):
            start_point(fit, CORNERS, n=n)


@pytest.mark.parametrize("units, message", [(-2, "at least 2"), (0, "at least 2"), (3, "even for the common centroid")])
def test_units_below_two_or_odd_refused(units, message):
    with pytest.raises(StartError, match=f"units = {units} must be .*{message}"):
        check_request(2.0, 4.0, units)


def test_two_units_accepted():
    assert check_request(2.0, 4.0, 2) == 8.0


@pytest.mark.parametrize("units, message", [("-2", "at least 2"), ("0", "at least 2"), ("3", "even")])
def test_size_command_refuses_units_in_one_line(tmp_path, capsys, units, message):
    out = tmp_path / "out.toml"
    assert main(["size", "--start", "--units", units, "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error
    assert not out.exists()


def test_ten_microsiemens_inside_the_tuning_range_at_four_units(fit):
    # at n = 3 four units already sit at the 0.3 um finger of M2, so more units only widen the quad
    start = start_point(fit, CORNERS, units=4)
    assert start.vds_v["ff_cold"][GM_LOW_S] >= VDS_LOW_V


@pytest.mark.parametrize("units", [6, 8])
def test_ten_microsiemens_below_the_tuning_range_refused(fit, units):
    # wider quads tune 10 uS below 10 mV at ff_cold first (9.6 and 7.2 mV)
    with pytest.raises(StartError, match="ff_cold: 10 uS needs VDS = .* mV, below the tuning range"):
        start_point(fit, CORNERS, units=units)


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def test_n_off_the_grid_gives_grid_fingers_or_a_refusal(fit):
    # M1 = M2*n with n = 2.2 can land between grid steps
    try:
        start = start_point(fit, CORNERS, n=2.2)
    except (StartError, SizesError) as error:
        check("start_off_grid_finger", bool(re.search("grid|10 nm", str(error))), f"n = 2.2 is refused as {str(error)!r}")
        return
    sizes = (("M1", start.finger1_um), ("M2", start.finger2_um), ("L2", start.l2_um))
    off = [f"{name} {size} um" for name, size in sizes if not on_grid(size)]
    check("start_off_grid_finger", not off, f"n = 2.2 returns sizes off the 10 nm grid: {', '.join(off)}")


@pytest.mark.parametrize("n, l1", [(2.2, 4.0), (2.3, 4.0), (2.7, 3.1), (1.7, 2.01)])
def test_n_off_the_grid_keeps_the_letter_rule_within_half_a_step(fit, n, l1):
    start = start_point(fit, CORNERS, n=n, l1_um=l1)
    assert all(on_grid(size) for size in (start.finger1_um, start.finger2_um, start.l1_um, start.l2_um))
    assert abs(start.finger2_um - start.finger1_um / n) <= GRID_UM / 2 + 1e-9
    assert abs(start.l2_um - n * l1) <= GRID_UM / 2 + 1e-9
    assert max(points[GM_HIGH_S] for points in start.vds_v.values()) <= VDS_HIGH_V


def test_n_off_the_grid_written_and_read_back(tmp_path):
    out = tmp_path / "out.toml"
    start = write_start(out, n=2.2)
    sizes = read_sizes(out)
    assert (sizes.m1.finger_um, sizes.m2.finger_um) == (start.finger1_um, start.finger2_um)
    # the default L1 = 3 um, so L2 = 2.2 * 3 = 6.6 um
    assert (sizes.m1.l_um, sizes.m2.l_um) == (3.0, 6.6)


def test_l1_off_the_grid_refused(tmp_path):
    assert check_request(2.0, 4.01, 2) == 8.02
    with pytest.raises(StartError, match="L1 = 4.005 um is off the 10 nm grid"):
        check_request(2.0, 4.005, 2)
    # at the default n = 3, L2 = 9.015 um stays inside the lv model's range
    with pytest.raises(StartError, match="10 nm grid"):
        write_start(tmp_path / "out.toml", l1_um=3.005)
    assert not (tmp_path / "out.toml").exists()


def test_l1_below_the_minimum_length_refused():
    assert check_request(2.0, 0.13, 2) == 0.26
    with pytest.raises(StartError, match="L1 = 0.12 um is below the minimum length 0.13 um"):
        check_request(2.0, 0.12, 2)


@pytest.mark.parametrize("n", [float("nan"), float("inf")])
def test_n_not_finite_refused(n):
    with pytest.raises(StartError, match="must be above 1"):
        check_request(n, 4.0, 2)


class KinkedDevice:
    """VDSSAT drops only from 2.016 to 2.03 um. The width search starts at 2n = 4 um and settles at 2.015 um,
    both outside the drop, so only the check at the 2.02 um grid finger sees the lower ceiling."""

    widths_um = (0.3, 10.0)

    def __init__(self, mu_cox_a_per_v2, kink_v):
        self.mu_cox_a_per_v2 = mu_cox_a_per_v2
        self.kink_v = kink_v

    def mu_cox(self, l_um, w_um):
        return self.mu_cox_a_per_v2

    def vdssat(self, l_um, w_um):
        return self.kink_v if 2.016 <= w_um < 2.03 else 1.0


class KinkedFit:
    def __init__(self, kink_v):
        # muCox for which 40 uS at 0.2 V needs W1 = 2.015 um: 2*muCox*(2.015/4 - 1.0075/8)*0.2 V = 40 uS
        self.kinked = KinkedDevice(GM_HIGH_S / (2 * (2.015 / 4 - 1.0075 / 8) * VDS_HIGH_V), kink_v)

    def device(self, corner, polarity):
        return self.kinked


def kinked_vds_v():
    # the same muCox at the 2.02/1.01 um grid fingers: 0.2 V * 2.015/2.02 = 199.505 mV
    return VDS_HIGH_V * 2.015 / 2.02


def test_vds_just_past_the_ceiling_refused():
    kinked = [Corner("kinked", "tt", 1.2, 27.0)]
    with pytest.raises(StartError, match=r"kinked: 40 uS needs VDS = 199\.5 mV, above 199\.5 mV"):
        start_point(KinkedFit(kinked_vds_v() / (1 + 1e-6)), kinked, n=2.0, l1_um=4.0)


def test_vds_just_inside_the_ceiling_accepted():
    kinked = [Corner("kinked", "tt", 1.2, 27.0)]
    start = start_point(KinkedFit(kinked_vds_v() * (1 + 1e-6)), kinked, n=2.0, l1_um=4.0)
    assert (start.finger1_um, start.finger2_um) == (2.02, 1.01)
    assert start.vds_v["kinked"][GM_HIGH_S] == pytest.approx(kinked_vds_v(), rel=1e-9)


def test_l2_at_10_um_accepted_and_just_past_refused(fit):
    start = start_point(fit, CORNERS, n=2.5, l1_um=4.0)
    assert start.l2_um == 10.0
    parse_sizes(sizes_text(start, "fit", "test"))
    with pytest.raises(StartError, match="above 10.0 um"):
        start_point(fit, CORNERS, n=2.5, l1_um=4.004)


def test_reader_refuses_l2_just_past_10_um(tmp_path):
    # the off-optimum quad has n = 2, so L1 = 5 um keeps L2 = n*L1 at the 10 um limit
    text = re.sub(r"(\[m1\]\nw_um = \S+\nl_um = )\S+", r"\g<1>5", OFF.read_text())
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
    with pytest.raises(FitError):
        write_start(tmp_path / "out.toml", garbled)
    assert not (tmp_path / "out.toml").exists()


def test_missing_fit_refused(tmp_path, capsys):
    assert main(["size", "--start", "--fit", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out.toml")]) == 1
    assert "trodequad:" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_size_without_start_refused(tmp_path, capsys):
    assert main(["size", "--out", str(tmp_path / "out.toml")]) == 1
    assert "--start" in capsys.readouterr().err


def test_tuned_vds_meets_its_gm_with_mu_cox_at_that_vds(fit):
    """The prediction's VDS for 20 uS gives 20 uS by eqn 2a with muCox taken at that VDS; the start point's own
    rule, with the mean muCox, lies within a few % of it."""
    from trodequad.sizing.start import Start, gm_per_volt, tuned_vds, vds_for

    start = start_point(fit, CORNERS)
    for corner in CORNERS:
        vds = tuned_vds(fit, corner.name, start, GM_TARGET_S)
        slope = gm_per_volt(fit, corner.name, start.n, start.l1_um, start.finger1_um, start.finger2_um, start.l2_um,
                            vds_v=vds)
        assert slope * start.units * vds == pytest.approx(GM_TARGET_S, rel=1e-6)
        assert vds == pytest.approx(vds_for(fit, corner.name, start, GM_TARGET_S), rel=0.05)
    assert isinstance(start, Start)

