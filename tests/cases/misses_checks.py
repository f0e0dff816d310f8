import pytest

from misses import check


def test_fixed():
    check("fixed_case", True, "gm_us = 20.0, within 1 %")


def test_still_failing():
    check("failing_case", False, "gm_us = 28.0, off by 40 %")


@pytest.mark.parametrize("gm_us", [20.0, 28.0])
def test_failing_at_one_point(gm_us):
    check("mixed_case", gm_us < 21.0, f"gm_us = {gm_us}")


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_formatted_name(corner):
    check(f"formatted_{corner}", corner == "ss_hot", f"corner {corner}")
