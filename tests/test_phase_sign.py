import re

import pytest

from trodequad import ROOT
from trodequad.equations import quad_phase_deg
from trodequad.spice import deck_text, run

CASES = ROOT / "tests" / "cases"
BENCH_BODY = (ROOT / "benches" / "quad.sp").read_text().split("\n", 1)[1]
FREQUENCY_HZ = 10e6

# residual sense each case is built to show
SENSES = {"tq_quad_l2_long": "lead", "tq_quad_l2_short": "lag"}

OPERATING_POINT = """
.control
set num_threads=1
op
{readings}
print {names}

ac lin 1 10k 10k
let phase_low = cph(i(vdb) - i(vda)) * 180 / pi
set phase_low = "$&phase_low"
ac lin 1 {frequency:g} {frequency:g}
let lead_deg = cph(i(vdb) - i(vda)) * 180 / pi - ($phase_low)
print lead_deg
.endc

.end
"""


def bench_deck(cell):
    return deck_text(f"quad bench on {cell.stem}", BENCH_BODY, "tt", 27, 1.2, include=cell)


def operating_point_deck(cell, vds):
    circuit = BENCH_BODY.split(".control")[0]
    circuit, count = re.subn(r"^\.param vds=\S+$", f".param vds={vds:.7g}", circuit, flags=re.MULTILINE)
    assert count == 1

    # drain current takes -dQd/dVg = cdg plus the overlap cgdol; cgd = -dQg/dVd belongs to the gate current
    readings, names = [], []
    for unit in ("m1", "m2"):
        for quantity in ("gm", "cdg", "cgdol"):
            name = f"{quantity}_{unit}"
            readings.append(f"let {name} = @n.xdut.x{unit}a_1.nsg13_lv_nmos[{quantity}]")
            names.append(name)
    control = OPERATING_POINT.format(readings="\n".join(readings), names=" ".join(names), frequency=FREQUENCY_HZ)
    return deck_text("quad operating point and phase at the tuned vds", circuit + control, "tt", 27, 1.2, include=cell)


def units(cell, device):
    return len(re.findall(rf"^X{device}a_\d+ ", cell.read_text(), flags=re.MULTILINE))


@pytest.fixture(scope="module", params=sorted(SENSES))
def case(request, tmp_path_factory):
    cell = CASES / f"{request.param}.spice"
    bench = run(bench_deck(cell), tmp_path_factory.mktemp(f"{request.param}_bench"))
    assert bench["converged"] == 1
    assert bench["gm_us"] == pytest.approx(20.0, rel=1e-3)

    point = run(operating_point_deck(cell, bench["vds_mv"] / 1000), tmp_path_factory.mktemp(f"{request.param}_op"))
    gm1 = units(cell, "M1") * point["gm_m1"]
    gm2 = units(cell, "M2") * point["gm_m2"]
    cgd1 = units(cell, "M1") * (point["cdg_m1"] + point["cgdol_m1"])
    cgd2 = units(cell, "M2") * (point["cdg_m2"] + point["cgdol_m2"])
    assert (gm1 - gm2) * 1e6 == pytest.approx(bench["gm_us"], rel=0.02)

    return {
        "name": request.param,
        "simulated": point["lead_deg"],
        "predicted": quad_phase_deg(FREQUENCY_HZ, gm1, gm2, cgd1, cgd2),
    }


def test_case_shows_a_clear_residual(case):
    simulated = case["simulated"]
    assert 2 < abs(simulated) < 30, f"{case['name']}: {simulated:.3f} degree at {FREQUENCY_HZ / 1e6:g} MHz"
    sense = "lead" if simulated > 0 else "lag"
    assert sense == SENSES[case["name"]], f"{case['name']} shows a {sense}, built for a {SENSES[case['name']]}"


def test_phase_sign_matches_simulation(case):
    simulated, predicted = case["simulated"], case["predicted"]
    assert (simulated > 0) == (predicted > 0), (
        f"{case['name']}: phase sign differs from the simulation at {FREQUENCY_HZ / 1e6:g} MHz, "
        f"predicted {predicted:+.3f} degree, simulated {simulated:+.3f} degree"
    )


def test_phase_magnitude_matches_simulation(case):
    ratio = abs(case["predicted"]) / abs(case["simulated"])
    assert 0.5 < ratio < 2, (
        f"{case['name']}: predicted phase is {ratio:.2f} times the simulated one at {FREQUENCY_HZ / 1e6:g} MHz, "
        f"predicted {case['predicted']:+.3f} degree, simulated {case['simulated']:+.3f} degree"
    )
