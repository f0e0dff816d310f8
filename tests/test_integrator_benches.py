import re

import pytest

from misses import check
from trodequad import ROOT
from trodequad.equations import booster_lag_deg
from trodequad.spice import cells_include, deck_text, run

CASES = ROOT / "tests" / "cases"
QUAD = ROOT / "cells" / "tq_quad.spice"
INTEGRATOR = ROOT / "cells" / "tq_integrator.spice"
OFFSET_BOOSTERS = CASES / "integrator_offset_boosters.spice"
SINGLE_POLE_BOOSTERS = CASES / "integrator_single_pole_boosters.spice"

# branch groups from vdd by instance prefix, the follower ahead of the other loads
GROUPS = (
    ("xbooster_a", "booster_a"),
    ("xbooster_b", "booster_b"),
    ("xload_bias_follower_", "follower"),
    ("xload_", "loads"),
    ("xcmfb_", "cmfb"),
)
BRANCHES = ("booster_a", "booster_b", "loads", "cmfb", "follower", "reference")

HAND_POINT = """
.control
set num_threads=1
set numdgt=10
op
let xa_mv = 1000 * v(xdut.xa)
let xb_mv = 1000 * v(xdut.xb)
let vtune_mv = 1000 * v(vtune)
print xa_mv xb_mv vtune_mv
.endc

.end
"""

# a g_side / gm_cascode of 0.5 puts f1deg near fu / 29, where the booster gain is still high enough for the
# first-order lag to hold within 1 %
G_SIDE_S = 50e-6
GM_CASCODE_S = 100e-6
UNITY_HZ = (100e6, 200e6)


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)


def cell_file(folder, integrator):
    """The quad and the integrator in one include, with the capacitor models that cap_cmim needs."""
    return cells_include(folder, [QUAD.read_text(), integrator])


def with_parameters(body, parameters, instance="xdut"):
    """Instance parameters on the one cell instance of that name in a bench."""
    text = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    body, count = re.subn(rf"^({instance} .* tq_integrator)$", lambda match: f"{match.group(1)} {text}", body,
                          flags=re.MULTILINE)
    assert count == 1
    return body


def split_supply(cell):
    """The integrator with each vdd instance moved to the net of its branch group, fed by its own 0 V source."""
    lines = cell.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt tq_integrator "))
    end = lines.index(".ends tq_integrator")
    found = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if "vdd" not in words:
            continue
        group = next((group for prefix, group in GROUPS if words[0].startswith(prefix)), None)
        assert group is not None, f"{words[0]} is on vdd but in no branch group"
        found.add(group)
        lines[index] = " ".join(f"vdd_{group}" if word == "vdd" else word for word in words)
    assert found == {group for _, group in GROUPS}
    sources = [f"vbranch_{group} vdd vdd_{group} 0" for _, group in GROUPS]
    return "\n".join(lines[:end] + sources + lines[end:])


def side_readings(side):
    """A reading of the summed drain currents of the quad devices on one drain net, in uA."""
    names = re.findall(rf"^(X\w+) {side} ", QUAD.read_text(), flags=re.MULTILINE)
    assert len(names) >= 2
    terms = " + ".join(f"@n.xdut.xquad.{name.lower()}.nsg13_lv_nmos[ids]" for name in names)
    return f"let quad_{side}_ua = ({terms}) * 1e6"


@pytest.fixture(scope="module")
def gm_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gm")
    title, body = bench("gm")
    return run(deck_text(title, body, "tt", 27, 1.2, include=cell_file(folder, INTEGRATOR.read_text())), folder, "gm")


@pytest.fixture(scope="module")
def supply_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    title, body = bench("supply")
    return run(deck_text(title, body, "tt", 27, 1.2, include=cell_file(folder, INTEGRATOR.read_text())), folder, "supply")


@pytest.fixture(scope="module")
def split(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply_split")
    title, body = bench("supply")

    body, count = re.subn(r"^iref vdd ibias ", "vbranch_reference vdd vdd_reference 0\niref vdd_reference ibias ",
                          body, flags=re.MULTILINE)
    assert count == 1
    readings = [f"let {group}_ua = i(v.xdut.vbranch_{group}) * 1e6" for _, group in GROUPS]
    readings += ["let reference_ua = i(vbranch_reference) * 1e6", side_readings("xa"), side_readings("xb"),
                 "let vtune_mv = 1000 * v(vtune)",
                 "print " + " ".join(f"{branch}_ua" for branch in BRANCHES) + " quad_xa_ua quad_xb_ua vtune_mv"]
    body, count = re.subn(r"^\.endc$", "\n".join(readings) + "\n.endc", body, flags=re.MULTILINE)
    assert count == 1

    cell = cell_file(folder, split_supply(INTEGRATOR.read_text()))
    return run(deck_text("supply bench with its branches from vdd apart", body, "tt", 27, 1.2, include=cell),
               folder, "split")


def test_branch_currents_add_to_idd(split, supply_bench, gm_bench):
    assert supply_bench["converged"] == 1
    assert split["converged"] == 1
    assert split["vtune_mv"] == pytest.approx(gm_bench["vtune_mv"], rel=1e-6)
    check("supply_split_idd", split["idd_ua"] == pytest.approx(supply_bench["idd_ua"], rel=1e-6),
          f"split supply bench reads idd = {split['idd_ua']:.5f} uA, the committed bench "
          f"{supply_bench['idd_ua']:.5f} uA at vtune = {split['vtune_mv']:.4f} mV")

    total = sum(split[f"{branch}_ua"] for branch in BRANCHES)
    check("supply_branch_sum", total == pytest.approx(split["idd_ua"], rel=1e-3),
          f"branches from vdd add to {total:.5f} uA against idd = {split['idd_ua']:.5f} uA")
    for branch in BRANCHES:
        check("supply_branch_sinks", split[f"{branch}_ua"] > 0,
              f"branch {branch} carries {split[f'{branch}_ua']:.5f} uA, which does not sink from vdd")


def test_branches_against_hand_values(split):
    reference_ua = float(re.search(r"^iref vdd ibias (\S+)u$", bench("supply")[1], flags=re.MULTILINE).group(1))
    assert reference_ua == 5
    check("supply_reference_branch", split["reference_ua"] == pytest.approx(reference_ua, rel=1e-6),
          f"reference branch carries {split['reference_ua']:.5f} uA against iref = {reference_ua:g} uA")

    # the load diode mirrors both replicas, each half a quad side, so the loads carry 3/2 of the two sides
    quad_ua = split["quad_xa_ua"] + split["quad_xb_ua"]
    assert split["quad_xa_ua"] == pytest.approx(split["quad_xb_ua"], rel=1e-3)
    check("supply_load_branches", split["loads_ua"] == pytest.approx(1.5 * quad_ua, rel=0.03),
          f"load branches carry {split['loads_ua']:.4f} uA against 3/2 of the quad's {quad_ua:.4f} uA")


def test_drain_error_against_hand_operating_point(gm_bench, tmp_path):
    assert gm_bench["converged"] == 1
    title, body = bench("gm")
    circuit, count = re.subn(r"^\.param vtune=\S+$", f".param vtune={gm_bench['vtune_mv'] / 1000:.9g}",
                             body.split(".control")[0], flags=re.MULTILINE)
    assert count == 1
    cell = cell_file(tmp_path, INTEGRATOR.read_text())
    point = run(deck_text("integrator operating point at the tuned vtune", circuit + HAND_POINT, "tt", 27, 1.2,
                          include=cell), tmp_path, "point")

    assert point["vtune_mv"] == pytest.approx(gm_bench["vtune_mv"], abs=1e-6)
    hand_mv = max(abs(point["xa_mv"] - point["vtune_mv"]), abs(point["xb_mv"] - point["vtune_mv"]))
    check("drain_error_by_hand", abs(gm_bench["drain_error_mv"] - hand_mv) < 1e-3,
          f"gm bench reads drain_error = {gm_bench['drain_error_mv']:.7f} mV, the operating point at "
          f"vtune = {point['vtune_mv']:.4f} mV gives {hand_mv:.7f} mV")


@pytest.mark.parametrize("offsets", [(1.5e-3, -0.7e-3), (0.7e-3, -1.5e-3)], ids=["a_larger", "b_larger"])
def test_drain_error_reads_the_larger_booster_offset(offsets, tmp_path):
    title, body = bench("gm")
    body = with_parameters(body, {"vos_a": offsets[0], "vos_b": offsets[1]})
    figures = run(deck_text(title, body, "tt", 27, 1.2, include=OFFSET_BOOSTERS), tmp_path, "gm")

    assert figures["converged"] == 1
    larger_mv = 1000 * max(map(abs, offsets))
    check("drain_error_offset", figures["drain_error_mv"] == pytest.approx(larger_mv, rel=0.02),
          f"gm bench reads drain_error = {figures['drain_error_mv']:.5f} mV with booster offsets of "
          f"{1000 * offsets[0]:+.1f} mV (a) and {1000 * offsets[1]:+.1f} mV (b), against {larger_mv:.1f} mV")


@pytest.fixture(scope="module")
def single_pole(tmp_path_factory):
    title, body = bench("gm")
    results = {}
    for unity_hz in UNITY_HZ:
        folder = tmp_path_factory.mktemp(f"single_pole_{unity_hz / 1e6:g}meg")
        parameters = {"fu": unity_hz, "g_side": G_SIDE_S, "gm_cascode": GM_CASCODE_S}
        deck = deck_text(title, with_parameters(body, parameters), "tt", 27, 1.2, include=SINGLE_POLE_BOOSTERS)
        results[unity_hz] = run(deck, folder, "gm")
    return results


@pytest.mark.parametrize("unity_hz", UNITY_HZ, ids=["100meg", "200meg"])
def test_f1deg_matches_booster_lag(single_pole, unity_hz):
    figures = single_pole[unity_hz]
    assert figures["converged"] == 1
    assert figures["gm_us"] == pytest.approx(20, rel=1e-3)

    # the lag grows in proportion to frequency, so 1 degree is reached at 1 Hz over the lag at 1 Hz
    predicted_mhz = 1 / booster_lag_deg(1.0, unity_hz, G_SIDE_S, GM_CASCODE_S) / 1e6
    assert 1 < predicted_mhz < 20
    check("f1deg_booster_lag", figures["f1deg_mhz"] == pytest.approx(predicted_mhz, rel=0.10),
          f"gm bench reads f1deg = {figures['f1deg_mhz']:.4f} MHz with boosters of fu = {unity_hz / 1e6:g} MHz, "
          f"against {predicted_mhz:.4f} MHz from booster_lag_deg")


def test_f1deg_scales_with_booster_unity(single_pole):
    low, high = UNITY_HZ
    ratio = single_pole[high]["f1deg_mhz"] / single_pole[low]["f1deg_mhz"]
    check("f1deg_booster_scaling", ratio == pytest.approx(high / low, rel=0.10),
          f"f1deg moves by {ratio:.4f} when fu moves by {high / low:g}")
