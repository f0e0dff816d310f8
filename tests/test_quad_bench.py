import math
import re

import pytest

from trodequad import ROOT
from trodequad.spice import SpiceError, deck_text, run

CASES = ROOT / "tests" / "cases"
UNCOMPENSATED = CASES / "tq_quad_uncompensated.spice"
BENCH_BODY = (ROOT / "benches" / "quad.sp").read_text().split("\n", 1)[1]

# the drain current sees -dQd/dVg (cdg) plus the overlap (cgdol), which PSP keeps apart
OPERATING_POINT = """
.control
set num_threads=1
op
let gm_unit = @n.xdut.xm1a_1.nsg13_lv_nmos[gm]
let cgd_unit = @n.xdut.xm1a_1.nsg13_lv_nmos[cdg] + @n.xdut.xm1a_1.nsg13_lv_nmos[cgdol]
print gm_unit cgd_unit
.endc

.end
"""


def bench_deck(cell, title):
    return deck_text(title, BENCH_BODY, "tt", 27, 1.2, include=cell)


def operating_point_deck(cell, vds):
    circuit = BENCH_BODY.split(".control")[0]
    circuit, count = re.subn(r"^\.param vds=\S+$", f".param vds={vds:.7g}", circuit, flags=re.MULTILINE)
    assert count == 1
    return deck_text("quad operating point at the tuned vds", circuit + OPERATING_POINT, "tt", 27, 1.2, include=cell)


@pytest.fixture(scope="module")
def uncompensated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return run(bench_deck(UNCOMPENSATED, "quad bench on the uncompensated pair"), folder)


def test_bench_tunes_gm(uncompensated):
    assert uncompensated["converged"] == 1
    assert uncompensated["gm_us"] == pytest.approx(20.0, rel=1e-3)
    assert 5 < uncompensated["vds_mv"] < 300


def test_f1deg_matches_hand_value(uncompensated, tmp_path):
    point = run(operating_point_deck(UNCOMPENSATED, uncompensated["vds_mv"] / 1000), tmp_path)
    assert point["gm_unit"] > 0
    assert point["cgd_unit"] > 0

    units = len(re.findall(r"^XM1a_\d+ ", UNCOMPENSATED.read_text(), flags=re.MULTILINE))
    gm_side = units * point["gm_unit"]
    cgd_side = units * point["cgd_unit"]
    assert gm_side * 1e6 == pytest.approx(uncompensated["gm_us"], rel=0.02)

    hand_mhz = gm_side * math.tan(math.radians(1)) / (2 * math.pi * cgd_side) / 1e6
    assert uncompensated["f1deg_mhz"] == pytest.approx(hand_mhz, rel=0.10)


def test_weak_quad_reports_no_convergence(tmp_path):
    figures = run(bench_deck(CASES / "tq_quad_weak.spice", "quad bench on a weak quad"), tmp_path)
    assert figures["converged"] == 0


def test_missing_cell_refused(tmp_path):
    with pytest.raises(SpiceError, match="Could not find include file"):
        run(bench_deck(tmp_path / "absent.spice", "quad bench without its cell"), tmp_path)
