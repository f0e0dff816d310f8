import math

import pytest

from misses import check
from trodequad import ROOT
from trodequad.breakdown import BreakdownError, breakdown, group_of, simulate
from trodequad.corners import corners
from trodequad.predict import simulate_quad
from trodequad.spice import cells_include

CELLS = [ROOT / "cells" / "tq_quad.spice", ROOT / "cells" / "tq_integrator.spice"]
FF_COLD = next(corner for corner in corners() if corner.name == "ff_cold")

LOG = """\
onoise_spectrum = 5.000000e-12
onoise_n.xdut.xquad.xm1a_1.nsg13_lv_nmos = 3.000000e-12
onoise_n.xdut.xquad.xm1a_1.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_n.xdut.xquad.xm1a_1.nsg13_lv_nmos_idid = 2.900000e-12
onoise_n.xdut.xbooster_a.xpair_x_1.nsg13_lv_pmos = 4.000000e-12
onoise_n.xdut.xbooster_a.xpair_x_1.nsg13_lv_pmos_igig = 1.000000e-13
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("breakdown")
    return simulate(cells_include(folder, [path.read_text() for path in CELLS]), FF_COLD, folder / "run")


def test_groups_add_to_the_bench_figure(measured):
    vn, groups = measured
    assert math.sqrt(sum(value**2 for value in groups.values())) == pytest.approx(vn, rel=1e-3)
    # quad, boosters and loads hold nearly all of it; the common-mode paths cancel
    assert groups["load bias"] < 1 and groups["cmfb"] < 2 and groups["capacitors"] < 1
    assert min(groups["quad"], groups["boosters"], groups["loads"]) > 50


def test_quad_share_against_the_bare_quad(measured, tmp_path):
    # the quad's own noise reaches the outputs through the cascodes, so its share in the cell equals the
    # input noise of the bare quad with its drains held at the same Gm
    _, groups = measured
    bare = simulate_quad(ROOT / "cells" / "tq_quad.spice", FF_COLD, tmp_path, probe=False)
    bare_nv = bare["noise_v_per_rthz"] * 1e9
    check("breakdown_quad_share", groups["quad"] == pytest.approx(bare_nv, rel=0.05),
          f"quad share {groups['quad']:.1f} nV/sqrt(Hz) in the cell at ff_cold against {bare_nv:.1f} for the bare quad")


def test_hand_breakdown():
    # 3 and 4 add to 5 in power; the input noise of 250 nV sets the gain 20 uS
    groups = breakdown(LOG, 250.0)
    assert groups["quad"] == pytest.approx(150.0)
    assert groups["boosters"] == pytest.approx(200.0)
    assert groups["loads"] == 0


@pytest.mark.parametrize("log, message", [
    (LOG.replace("onoise_spectrum = 5.000000e-12\n", ""), "no onoise_spectrum"),
    (LOG.replace("5.000000e-12", "5.100000e-12"), "the devices add to"),
    (LOG.replace("4.000000e-12", "4.0e-12x"), "cannot read"),
    (LOG.replace("4.000000e-12", "nan"), "is not a noise density"),
    (LOG + "onoise_n.xdut.xmystery_1.nsg13_lv_nmos = 0\n", "belongs to no group"),
    ("onoise_spectrum = 1e-12\n", "no device contributions"),
])
def test_garbled_logs_refused(log, message):
    with pytest.raises(BreakdownError, match=message):
        breakdown(log, 250.0)


@pytest.mark.parametrize("vn", [0.0, -1.0, float("nan")])
def test_input_noise_must_be_positive(vn):
    with pytest.raises(BreakdownError, match="must be positive"):
        breakdown(LOG, vn)


def test_groups_by_instance_path():
    assert group_of("n.xdut.xcascode_a_1.nsg13_lv_nmos") == "cascodes"
    assert group_of("n.xdut.xload_cascode_b_1.nsg13_lv_pmos") == "loads"
    assert group_of("n.xdut.xload_bias_follower_1.nsg13_lv_nmos") == "load bias"
    assert group_of("n.xdut.xbias_tail_p_1.nsg13_lv_nmos") == "bias"
