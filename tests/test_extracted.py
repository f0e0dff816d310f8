import pytest

from trodequad import ROOT
from trodequad.extracted import ExtractedError, quad_couplings_f, read_wiring, variant, wiring_f

WIRING = ROOT / "tests" / "cases" / "extracted_quad_wiring.spice"
DEVICES = (
    "X0 xa inp vss vss sg13_lv_nmos ad=0.6664p pd=4.6u as=0.6664p ps=4.6u w=1.96u l=4u pre_layout=0\n"
    "X1 xb inn vss vss sg13_lv_nmos ad=0.6664p pd=4.6u as=0.6664p ps=4.6u w=1.96u l=4u pre_layout=0\n"
)


def test_couplings_by_hand():
    # M1: (xa to inp 0.19229 fF + xb to inn 0.13906 fF)/2 = 0.165675 fF
    # M2: (xa to inn 0.10369 fF + xb to inp 0.11338 fF)/2 = 0.108535 fF
    couplings = quad_couplings_f(read_wiring(WIRING))
    assert couplings["m1"] == pytest.approx(0.165675e-15, rel=1e-6, abs=0)
    assert couplings["m2"] == pytest.approx(0.108535e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("dropped, phrase", [("Cw5", "xa to inp"), ("Cw3", "xb to inn"), ("Cw2", "xa to inn")])
def test_missing_coupling_fails(dropped, phrase):
    text = "".join(line + "\n" for line in WIRING.read_text().splitlines() if not line.startswith(dropped + " "))
    with pytest.raises(ExtractedError, match=f"no wiring capacitance {phrase}"):
        quad_couplings_f(wiring_f(text))


def test_repeated_pair_adds_up():
    wiring = wiring_f("Cw0 xa inp 1e-16\nCw1 inp xa 2e-16\n")
    assert wiring[frozenset(("xa", "inp"))] == pytest.approx(3e-16, rel=1e-9, abs=0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractedError, match="cannot be read"):
        read_wiring(tmp_path / "absent.spice")


def test_variant_sets_the_flag_and_drops_the_wiring():
    text = DEVICES + WIRING.read_text()
    schematic = variant(text, pre_layout=1, wiring=False)
    assert schematic.count("pre_layout=1") == 2 and "pre_layout=0" not in schematic
    assert not any(line.startswith("Cw") for line in schematic.splitlines())
    kept = variant(text)
    assert kept.count("pre_layout=0") == 2 and sum(line.startswith("Cw") for line in kept.splitlines()) == 10


def test_variant_of_a_device_without_the_flag_fails():
    with pytest.raises(ExtractedError, match="device line without a pre_layout flag"):
        variant("X0 xa inp vss vss sg13_lv_nmos w=1.96u l=4u\n", pre_layout=1)
