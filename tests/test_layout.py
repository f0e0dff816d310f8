import json
import math
import os
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import pytest

from extraction import extract, generate, klayout
from trodequad.extracted import ExtractedError, wiring_f
from trodequad.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = {"inp", "inn", "xa", "xb", "vss"}
RULES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
SIZES = {
    "committed": ROOT / "design" / "tq_integrator.sizes.toml",
    "start_units4": CASES / "layout_start_units4.sizes.toml",
    "start_units8": CASES / "layout_start_units8.sizes.toml",
}

# guard ring in um
CONT_PITCH = 0.40
ROW_END = 0.1
TOLERANCE = 0.0005

# largest difference of the drains' wiring to vss, over the smaller of the two
DRAIN_MATCH = 0.05

# label layer -> drawn metal layer
READER = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
print("top", top.name)
metals = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
for (text_layer, text_type), (metal_layer, metal_type) in metals.items():
    texts = layout.find_layer(text_layer, text_type)
    metal = layout.find_layer(metal_layer, metal_type)
    if texts is None:
        continue
    region = pya.Region(top.begin_shapes_rec(metal)) if metal is not None else pya.Region()
    for shape in top.shapes(texts).each():
        point = shape.text.trans.disp
        on_metal = not region.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1))).is_empty()
        print("label", shape.text.string, text_layer, on_metal)
"""


# top-level shapes only, so that the devices' own contacts stay out; the gate contacts
# of the units are told apart from the ring's by the GatPoly under them
RING_READER = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def drawn(layer, datatype):
    index = layout.find_layer(layer, datatype)
    return pya.Region(top.shapes(index)) if index is not None else pya.Region()


def um(box):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


activ = drawn(1, 0).merged()
metal = drawn(8, 0).merged().interacting(activ)
for name, region in (("activ", activ), ("metal1", metal)):
    print(name, region.count(), *[polygon.holes() for polygon in region.each()])
for polygon in activ.each():
    print("outer", um(polygon.bbox()))
    for hole in range(polygon.holes()):
        print("hole", um(pya.Polygon(list(polygon.each_point_hole(hole))).bbox()))

for instance in top.each_inst():
    print("device", um(instance.bbox()))

activ_margin = round(float(activ_enclosure) / dbu)
metal_margin = round(float(metal_enclosure) / dbu)
for contact in drawn(6, 0).not_interacting(drawn(5, 0)).each():
    box = contact.bbox()
    in_activ = (pya.Region(box.enlarged(activ_margin, activ_margin)) - activ).is_empty()
    in_metal = (pya.Region(box.enlarged(metal_margin, metal_margin)) - metal).is_empty()
    print("contact", um(box), in_activ, in_metal)
"""

Contact = namedtuple("Contact", "box in_activ in_metal")


def labels(tmp_path, gds):
    script = tmp_path / "read_labels.py"
    script.write_text(READER)
    result = klayout("-rd", f"gds={gds}", "-r", str(script), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    top = [line[1] for line in lines if line[0] == "top"]
    found = {line[1]: line[3] == "True" for line in lines if line[0] == "label"}
    return top, found


def test_top_cell_carries_every_port_label_on_metal(tmp_path):
    result, gds = generate(tmp_path, ROOT / "design" / "tq_integrator.sizes.toml")
    assert result.returncode == 0, result.stderr
    top, found = labels(tmp_path, gds)
    assert top == ["tq_quad"]
    assert set(found) == PORTS
    assert all(found.values()), found


def test_garbled_sizes_file_fails(tmp_path):
    result, gds = generate(tmp_path, CASES / "sizes_garbled.toml")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert not gds.exists()


def test_missing_sizes_file_fails(tmp_path):
    result, gds = generate(tmp_path, tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert not gds.exists()


def test_generator_runs_from_another_folder(tmp_path):
    script = os.path.relpath(ROOT / "layout" / "quad.py", tmp_path)
    result = klayout("-rd", f"sizes={SIZES['committed']}", "-rd", "out=built/tq_quad.gds",
                     "-r", script, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "built" / "tq_quad.gds").is_file()


def test_generator_without_its_guard_module_fails_in_one_line(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "quad.py", tmp_path / "layout" / "quad.py")
    result = klayout("-rd", f"sizes={SIZES['committed']}", "-rd", f"out={tmp_path / 'tq_quad.gds'}",
                     "-r", str(tmp_path / "layout" / "quad.py"), cwd=tmp_path)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == ["quad.py: No module named 'guard'"]
    assert not (tmp_path / "tq_quad.gds").exists()


# guard ring

def kit_rules():
    """Cont width (Cnt.a), Activ enclosure of Cont (Cnt.c) and Metal1 enclosure of Cont (M1.c)."""
    path = Path(os.environ.get("PDK_ROOT", "")) / RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return {name: float(rules[name]) for name in ("Cnt_a", "Cnt_c", "M1_c")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        pytest.fail(f"{path}: the kit's contact rules cannot be read ({error!r})")


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def parse_ring(text):
    facts = {"activ": None, "metal1": None, "outer": [], "hole": [], "devices": [], "contacts": []}
    for line in text.splitlines():
        words = line.split()
        try:
            if words[0] in ("activ", "metal1") and len(words) >= 2:
                facts[words[0]] = (int(words[1]), [int(word) for word in words[2:]])
            elif words[0] in ("outer", "hole", "device") and len(words) == 5:
                key = "devices" if words[0] == "device" else words[0]
                facts[key].append(tuple(number(word) for word in words[1:]))
            elif words[0] == "contact" and len(words) == 7 and set(words[5:]) <= {"True", "False"}:
                box = tuple(number(word) for word in words[1:5])
                facts["contacts"].append(Contact(box, words[5] == "True", words[6] == "True"))
            else:
                raise ValueError
        except (IndexError, ValueError):
            pytest.fail(f"the ring reader printed an unexpected line: {line!r}")
    if facts["activ"] is None or facts["metal1"] is None:
        pytest.fail("the ring reader printed no Activ or Metal1 count")
    return facts


def read_ring(gds):
    folder = gds.parent
    rules = kit_rules()
    script = folder / "read_ring.py"
    script.write_text(RING_READER)
    result = klayout("-rd", f"gds={gds}", "-rd", f"activ_enclosure={rules['Cnt_c']}",
                     "-rd", f"metal_enclosure={rules['M1_c']}", "-r", str(script), cwd=folder)
    assert result.returncode == 0, result.stderr
    facts = parse_ring(result.stdout)
    facts["rules"] = rules
    return facts


# a 10 um ring of 0.36 um Activ and Metal1 with one contact each 0.070, 0.069 and -0.001 um
# above its bottom edge
RING_AT_LIMITS = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tq_quad")
ring = pya.Region(pya.Box(0, 0, 10000, 10000)) - pya.Region(pya.Box(360, 360, 9640, 9640))
top.shapes(layout.layer(1, 0)).insert(ring)
top.shapes(layout.layer(8, 0)).insert(ring)
for index, bottom in enumerate((70, 69, -1)):
    top.shapes(layout.layer(6, 0)).insert(pya.Box(1000 * (index + 1), bottom, 1000 * (index + 1) + 160, bottom + 160))
layout.write(gds)
"""


def test_ring_reader_holds_the_enclosures_exactly(tmp_path):
    gds = tmp_path / "ring.gds"
    for name, text in (("draw.py", RING_AT_LIMITS), ("read.py", RING_READER)):
        (tmp_path / name).write_text(text)
    result = klayout("-rd", f"gds={gds}", "-r", str(tmp_path / "draw.py"), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    result = klayout("-rd", f"gds={gds}", "-rd", "activ_enclosure=0.07", "-rd", "metal_enclosure=0",
                     "-r", str(tmp_path / "read.py"), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    contacts = sorted(parse_ring(result.stdout)["contacts"])
    assert [(contact.box[1], contact.in_activ, contact.in_metal) for contact in contacts] == [
        (0.07, True, True), (0.069, False, True), (-0.001, False, False)]


def test_ring_reader_output_that_is_garbled_or_short_fails():
    with pytest.raises(pytest.fail.Exception, match="unexpected line"):
        parse_ring("activ 1 1\nmetal1 1 1\ncontact 0 0 0.16 0.16 True\n")
    with pytest.raises(pytest.fail.Exception, match="unexpected line"):
        parse_ring("activ 1 1\nmetal1 1 1\nhole 0.36 0.36 9.64 nan\n")
    with pytest.raises(pytest.fail.Exception, match="no Activ or Metal1 count"):
        parse_ring("outer 0 0 10 10\nhole 0.36 0.36 9.64 9.64\n")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    built = {}

    def layout(name):
        if name not in built:
            result, gds = generate(tmp_path_factory.mktemp(name), SIZES[name])
            assert result.returncode == 0, result.stderr
            built[name] = gds
        return built[name]

    return layout


@pytest.fixture(scope="module")
def rings(layouts):
    built = {}

    def ring(name):
        if name not in built:
            built[name] = read_ring(layouts(name))
        return built[name]

    return ring


def frame(ring):
    """The outer edge and the hole of a closed ring's Activ."""
    if ring["activ"] != (1, [1]) or len(ring["outer"]) != 1 or len(ring["hole"]) != 1:
        pytest.fail(f"guard ring is not closed: Activ is {ring['activ'][0]} polygons with holes {ring['activ'][1]}")
    return ring["outer"][0], ring["hole"][0]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def sides(ring):
    """The ring's contacts by the side their centre lies on; the others are off the ring."""
    outer, hole = frame(ring)
    found = {"bottom": [], "top": [], "left": [], "right": [], "off": []}
    for contact in ring["contacts"]:
        x, y = centre(contact.box)
        if not (outer[0] < x < outer[2] and outer[1] < y < outer[3]):
            side = "off"
        elif y < hole[1]:
            side = "bottom"
        elif y > hole[3]:
            side = "top"
        elif x < hole[0]:
            side = "left"
        elif x > hole[2]:
            side = "right"
        else:
            side = "off"
        found[side].append(contact)
    return found


def row_count(length, contact):
    """Contacts of a row at CONT_PITCH over a side, which stops ROW_END short of each end."""
    return math.floor((length - 2 * ROW_END - contact) / CONT_PITCH + 1e-6) + 1


@pytest.mark.parametrize("name", sorted(SIZES))
def test_guard_ring_is_closed_around_every_device(rings, name):
    ring = rings(name)
    outer, hole = frame(ring)
    assert ring["metal1"] == (1, [1]), f"guard ring is not closed: Metal1 is {ring['metal1']}"
    assert ring["devices"]
    outside = [device for device in ring["devices"]
               if device[0] < hole[0] or device[1] < hole[1] or device[2] > hole[2] or device[3] > hole[3]]
    assert not outside, f"{len(outside)} devices reach past the ring's hole {hole}, first {outside[0]}"


@pytest.mark.parametrize("name", sorted(SIZES))
def test_every_unit_and_dummy_is_drawn(rings, name):
    sizes = read_sizes(SIZES[name])

    # the M1 row holds the units of both sides, each of the two M2 rows half of those of M2,
    # and every row ends in a dummy at each end
    expected = (2 * sizes.m1.units + 2) + 2 * (sizes.m2.units + 2)
    assert len(rings(name)["devices"]) == expected


@pytest.mark.parametrize("name", sorted(SIZES))
def test_guard_ring_contacts_are_of_the_kit_size(rings, name):
    ring = rings(name)
    size = ring["rules"]["Cnt_a"]
    assert ring["contacts"]
    wrong = [contact.box for contact in ring["contacts"]
             if abs(contact.box[2] - contact.box[0] - size) > TOLERANCE
             or abs(contact.box[3] - contact.box[1] - size) > TOLERANCE]
    assert not wrong, f"{len(wrong)} ring contacts are not {size} um square (Cnt.a), first {wrong[0]}"


@pytest.mark.parametrize("name", sorted(SIZES))
def test_guard_ring_contacts_lie_inside_activ_and_metal1(rings, name):
    ring = rings(name)
    rules = ring["rules"]
    assert ring["contacts"]
    bare = [contact.box for contact in ring["contacts"] if not contact.in_activ]
    assert not bare, f"{len(bare)} ring contacts lack {rules['Cnt_c']} um of Activ around them (Cnt.c), first {bare[0]}"
    bare = [contact.box for contact in ring["contacts"] if not contact.in_metal]
    assert not bare, f"{len(bare)} ring contacts lack {rules['M1_c']} um of Metal1 around them (M1.c), first {bare[0]}"


@pytest.mark.parametrize("name", sorted(SIZES))
def test_guard_ring_sides_hold_the_contacts_of_the_pitch(rings, name):
    ring = rings(name)
    outer, hole = frame(ring)
    found = sides(ring)
    assert not found["off"], f"{len(found['off'])} contacts lie off the ring's sides, first {found['off'][0].box}"

    lengths = {
        "bottom": outer[2] - outer[0],
        "top": outer[2] - outer[0],
        "left": hole[3] - hole[1],
        "right": hole[3] - hole[1],
    }
    counts = {side: len(found[side]) for side in lengths}
    expected = {side: row_count(length, ring["rules"]["Cnt_a"]) for side, length in lengths.items()}
    assert counts == expected


@pytest.mark.parametrize("name", sorted(SIZES))
def test_guard_ring_contacts_are_spaced_at_the_pitch(rings, name):
    found = sides(rings(name))
    for side in ("bottom", "top", "left", "right"):
        along = 0 if side in ("bottom", "top") else 1
        centres = sorted(centre(contact.box) for contact in found[side])
        assert len(centres) >= 2, f"{side} side holds {len(centres)} contacts"
        steps = [round(second[along] - first[along], 3) for first, second in zip(centres, centres[1:])]
        assert all(abs(step - CONT_PITCH) <= TOLERANCE for step in steps), f"{side} steps {sorted(set(steps))} um"
        across = {round(point[1 - along], 3) for point in centres}
        assert len(across) == 1, f"{side} side holds contacts at {sorted(across)} um across it"


def test_committed_guard_ring_holds_328_contacts(rings):
    found = sides(rings("committed"))

    # the committed ring's Activ is 49.34 um by 17.29 um around a hole of 48.62 um by 16.57 um;
    # the top and bottom rows hold floor((49.34 - 2*0.1 - 0.16) / 0.40) + 1 = 122 + 1 = 123
    # contacts, the left and right rows floor((16.57 - 2*0.1 - 0.16) / 0.40) + 1 = 40 + 1 = 41,
    # so 2*123 + 2*41 = 328 in all
    outer, hole = frame(rings("committed"))
    assert (round(outer[2] - outer[0], 3), round(hole[3] - hole[1], 3)) == (49.34, 16.57)
    counts = {side: len(contacts) for side, contacts in found.items()}
    assert counts == {"bottom": 123, "top": 123, "left": 41, "right": 41, "off": 0}


# drain wiring

def parse_wiring(text):
    """Wiring capacitance in fF by pair of nets, from the Cw lines of an extracted netlist."""
    return {pair: farad * 1e15 for pair, farad in wiring_f(text).items()}


def check_drains(wiring):
    """Fail unless xa and xb see the same wiring capacitance to vss within DRAIN_MATCH."""
    drains = {}
    for net in ("xa", "xb"):
        drains[net] = wiring.get(frozenset(("vss", net)))
        if drains[net] is None:
            pytest.fail(f"the extracted netlist holds no wiring capacitance between {net} and vss")
    mismatch = abs(drains["xa"] - drains["xb"]) / min(drains.values())
    if mismatch > DRAIN_MATCH:
        pytest.fail(f"xa sees {drains['xa']:.2f} fF and xb {drains['xb']:.2f} fF of wiring to vss, "
                    f"{100 * mismatch:.1f} % apart (at most {100 * DRAIN_MATCH:.0f} %)")
    return mismatch


def cw_lines(xa, xb):
    return f"Cw0 inn inp 1.98e-14\nCw7 vss xa {xa}e-15\nCw8 xb vss {xb}e-15\nCw9 xa xb 2.5e-14\n"


@pytest.fixture(scope="module")
def wirings(layouts, tmp_path_factory):
    built = {}

    def wiring(name):
        if name not in built:
            folder = tmp_path_factory.mktemp(f"{name}_extracted")
            built[name] = parse_wiring(extract(folder, SIZES[name], layouts(name)))
        return built[name]

    return wiring


@pytest.mark.parametrize("name", sorted(SIZES))
def test_drains_see_the_same_wiring_capacitance_to_vss(wirings, name):
    check_drains(wirings(name))


def test_wiring_reader_reads_each_pair_in_ff():
    wiring = parse_wiring("* tq_quad\n.subckt tq_quad inp inn xa xb vss\n" + cw_lines(14.67, 10.46)
                          + "Cw10 vss xa 3.3e-16\n.ends tq_quad\n")
    assert set(wiring) == {frozenset(pair) for pair in (("inn", "inp"), ("vss", "xa"), ("vss", "xb"), ("xa", "xb"))}
    assert wiring[frozenset(("vss", "xa"))] == pytest.approx(15.0)
    assert wiring[frozenset(("vss", "xb"))] == pytest.approx(10.46)


@pytest.mark.parametrize("line", [
    "Cw7 vss xa 1.4e-14x", "Cw7 vss xa nan", "Cw7 vss xa", "Cw7 vss xa 1e-14 m=2",
    "Cw7 vss xa -1.4e-14", "Cw7 vss xa 0", "Cw7 xa xa 1.4e-14",
])
def test_wiring_reader_fails_on_a_garbled_capacitor(line):
    with pytest.raises(ExtractedError, match="garbled wiring capacitor"):
        parse_wiring(cw_lines(14.67, 14.67) + line + "\n")


def test_wiring_reader_fails_without_capacitors():
    with pytest.raises(ExtractedError, match="no wiring capacitor"):
        parse_wiring("* tq_quad\n.subckt tq_quad inp inn xa xb vss\n.ends tq_quad\n")


@pytest.mark.parametrize("xa, xb", [(10.0, 10.49), (10.49, 10.0)])
def test_drains_just_inside_5_percent_pass(xa, xb):
    assert check_drains(parse_wiring(cw_lines(xa, xb))) == pytest.approx(0.049)


@pytest.mark.parametrize("xa, xb", [(10.0, 10.51), (10.51, 10.0)])
def test_drains_just_past_5_percent_fail(xa, xb):
    with pytest.raises(pytest.fail.Exception, match="5.1 % apart"):
        check_drains(parse_wiring(cw_lines(xa, xb)))


@pytest.mark.parametrize("net", ["xa", "xb"])
def test_drain_without_wiring_to_vss_fails(net):
    lines = [line for line in cw_lines(14.67, 14.67).splitlines() if not {"vss", net} <= set(line.split())]
    with pytest.raises(pytest.fail.Exception, match=f"no wiring capacitance between {net} and vss"):
        check_drains(parse_wiring("\n".join(lines)))
