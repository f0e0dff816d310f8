import pytest

from trodequad import ROOT
from trodequad.spice import deck_text, run

STUDY = ROOT / "studies" / "pmos_load.sp"

# small-signal gds of the same load at its operating point, as a second measure
SECOND = "let gds_op_l4_us = @n.x4.xload1.nsg13_lv_pmos[gds] * 1e6\nprint gds_op_l4_us\n"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    title, body = STUDY.read_text().split("\n", 1)
    body = body.replace("print gds_l05_us", SECOND + "print gds_l05_us", 1)
    assert SECOND in body
    return run(deck_text(title, body, "tt", 27, 1.2), tmp_path_factory.mktemp("study_load"))


def test_load_gds_agrees_with_the_operating_point(study):
    # the difference quotient spans 0.75 to 0.76 V, so it reads a little above the point value
    assert study["gds_l4_us"] == pytest.approx(study["gds_op_l4_us"], rel=0.10)
    assert study["id_l4_ua"] == pytest.approx(17.0, rel=0.05)


def test_longer_load_has_less_gds(study):
    values = [study[f"gds_l{name}_us"] for name in ("05", "1", "2", "4")]
    assert values == sorted(values, reverse=True)


def test_plain_load_leaves_the_dc_gain_under_100(study):
    # the finding of the second review, case 1, that made the loads of the cell cascoded
    gain = 20.0 / study["gds_l4_us"]
    assert gain < 100, (f"a plain PMOS load of 8/4 um at 17 uA gives {study['gds_l4_us']:.2f} uS, a DC gain of "
                        f"{gain:.1f} at 20 uS")
    assert gain == pytest.approx(8.7, rel=0.05)
