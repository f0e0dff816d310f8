import math
import re

import pytest
from misses import check

from trodequad import ROOT
from trodequad.cell import integrator_netlist
from trodequad.cli import main
from trodequad.corners import Corner, corners
from trodequad.fit import START_FIT, read_fit
from trodequad.integrator import BOOSTER_DEVICES, CELL_DEVICES, MAX_PLATE_UM, MIN_PLATE_UM, parse_integrator, read_integrator
from trodequad.sizes import MAX_SIZE_UM, MIN_FINGER_UM, MIN_LENGTH_UM, SizesError
from trodequad.sizing import cell_start
from trodequad.sizing.cell_start import OUTPUT_NODE_F, capacitor_f, capacitor_side_um, integrator_text
from trodequad.sizing.start import GM_HIGH_S, GM_TARGET_S, VDS_HIGH_V, StartError, start_point
from trodequad.spice import deck_text, kit_root, run

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "tq_integrator.sizes.toml"
START = ROOT / "design" / "tq_integrator.start.sizes.toml"
NETLIST = ROOT / "cells" / "tq_integrator.spice"
BENCHES = ("quad", "gm", "supply", "noise", "tune", "thd", "integrator", "loop", "offset")
PORTS = "inp inn outp outn vtune vcm ibias vdd vss".split()
HEADER = re.compile(r"^\[(.+)\]$")

# instances of each part in the template, by the name before the unit number
CELL_INSTANCES = {
    "cascode": ("cascode_a", "cascode_b"),
    "load": ("load_diode", "load_a", "load_b"),
    "load_cascode": ("load_diode_cascode", "load_cascode_a", "load_cascode_b"),
    "load_bias_follower": ("load_bias_follower",),
    "load_bias_sink": ("load_bias_sink",),
    "cmfb_pair": ("cmfb_out_p", "cmfb_vcm_p", "cmfb_out_n", "cmfb_vcm_n"),
    "cmfb_mirror": ("cmfb_diode", "cmfb_copy"),
    "bias_unit": ("bias_diode_1", "bias_diode_2", "bias_booster_a", "bias_booster_b", "bias_tail_p", "bias_tail_n"),
    "capacitor": ("capacitor_n", "capacitor_p"),
}
BOOSTER_INSTANCES = {
    "bias": ("bias",),
    "tail": ("tail",),
    "pair": ("pair_ref", "pair_x"),
    "sink": ("sink_ref", "sink_x"),
    "cascode": ("cascode_ref", "cascode_x"),
    "mirror": ("mirror_ref", "mirror_x"),
    "mirror_upper": ("mirror_upper_ref", "mirror_upper_x"),
    "leg": ("leg_sink", "leg_cascode"),
    "replica_sink": ("replica_sink",),
    "replica_cascode": ("replica_cascode",),
    "cascode_diode": ("cascode_diode",),
    "zero": ("zero",),
    "decouple": ("decouple_sink", "decouple_cascode"),
    "compensation": ("compensation",),
}
REPLICA_INSTANCES = ("replica_m1a", "replica_m2a", "replica_m1b", "replica_m2b", "replica_cascode_a", "replica_cascode_b")


def edited(text, table, key, value):
    """The sizes text with one field of one table set, or added when absent; table None is the top of the file."""
    lines = text.splitlines()
    section = None
    first_table = None
    for index, line in enumerate(lines):
        header = HEADER.match(line)
        if header:
            section = header[1]
            first_table = index if first_table is None else first_table
            continue
        if section == table and line.partition("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    position = first_table if table is None else lines.index(f"[{table}]") + 1
    lines.insert(position, f"{key} = {value}")
    return "\n".join(lines) + "\n"


def without(text, table):
    lines = text.splitlines()
    start = lines.index(f"[{table}]")
    end = start + 1
    while end < len(lines) and lines[end].strip():
        end += 1
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def sizes_file(folder, *edits, text=None):
    """The start point's sizes file with edits; the start point keeps the values that the reader's limits are
    tested from, and the sized point moves them."""
    text = START.read_text() if text is None else text
    for table, key, value in edits:
        text = edited(text, table, key, value)
    path = folder / "tq_integrator.sizes.toml"
    path.write_text(text)
    return path


def field(sizes, table, key):
    if table is None:
        return getattr(sizes, key)
    if table == "replica":
        return sizes.replica_units
    group, name = table.split(".")
    return getattr((sizes.devices if group == "device" else sizes.booster)[name], key)


def refused(capsys, argv, phrase):
    """The command exits 1 with one line on stderr that holds the phrase and no traceback, and prints nothing."""
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert phrase in err
    assert err.count("\n") == 1, err
    assert "Traceback" not in err
    assert out == ""


# reader limits

LIMITS = [
    ("length", "booster.cascode_diode", "l_um", "10.01", "10", "booster [cascode_diode]: l_um = 10.01 is above 10.0 um"),
    ("finger_of_fingers", "booster.pair", "w_um", "80.08", "80", "booster [pair]: finger width 10.01 um is above 10.0 um"),
    ("finger_of_units", "device.cascode", "w_um", "20.02", "20", "device [cascode]: finger width 10.01 um is above 10.0 um"),
    ("finger", "device.load_cascode", "w_um", "10.01", "10", "device [load_cascode]: finger width 10.01 um is above 10.0 um"),
    ("short", "booster.pair", "l_um", "0.12", "0.13", "booster [pair]: l_um = 0.12 is below the minimum length"),
    ("narrow", "booster.cascode_diode", "w_um", "0.29", "0.3", "booster [cascode_diode]: finger width 0.29 um is below"),
    ("off_grid", "device.cascode", "w_um", "10.01", "10.02", "device [cascode]: finger width 5.005 um"),
    ("plate_short", "device.capacitor", "l_um", "4.99", "5", "device [capacitor]: a plate of 22.74 by 4.99 um"),
    ("plate_long", "device.capacitor", "l_um", "30.01", "30", "device [capacitor]: a plate of 22.74 by 30.01 um"),
    ("plate_narrow", "device.capacitor", "w_um", "19.96", "20", "device [capacitor]: a plate of 4.99 by 22.74 um"),
    ("plate_wide", "device.capacitor", "w_um", "120.04", "120", "device [capacitor]: a plate of 30.01 by 22.74 um"),
    ("compensation_short", "booster.compensation", "l_um", "4.99", "5", "booster [compensation]: a plate of 8 by 4.99 um"),
    ("vcm_low", None, "vcm_v", "0.39", "0.4", "vcm_v = 0.39 is outside 0.4 to 0.8 V"),
    ("vcm_high", None, "vcm_v", "0.81", "0.8", "vcm_v = 0.81 is outside 0.4 to 0.8 V"),
    ("ibias_low", None, "ibias_ua", "0.99", "1", "ibias_ua = 0.99 is outside 1 to 20 uA"),
    ("ibias_high", None, "ibias_ua", "20.01", "20", "ibias_ua = 20.01 is outside 1 to 20 uA"),
    ("replica", "replica", "units", "3", "2", "[replica]: units = 3 is more than the quad has a side"),
]


@pytest.mark.parametrize("table, key, past, phrase", [row[1:4] + row[5:] for row in LIMITS],
                         ids=[row[0] for row in LIMITS])
def test_value_just_past_a_limit_refused(tmp_path, table, key, past, phrase):
    path = sizes_file(tmp_path, (table, key, past))
    with pytest.raises(SizesError, match=re.escape(phrase)):
        read_integrator(path)


@pytest.mark.parametrize("table, key, inside", [row[1:3] + row[4:5] for row in LIMITS], ids=[row[0] for row in LIMITS])
def test_value_at_a_limit_accepted(tmp_path, table, key, inside):
    sizes = read_integrator(sizes_file(tmp_path, (table, key, inside)))
    assert field(sizes, table, key) == float(inside)


def test_widest_finger_and_longest_length_of_the_start_point_sit_at_the_limit():
    sizes = read_integrator(START)
    assert (sizes.booster["pair"].finger_um, sizes.booster["cascode_diode"].l_um) == (MAX_SIZE_UM, MAX_SIZE_UM)


def test_plate_off_the_grid_refused_with_its_side(tmp_path):
    path = sizes_file(tmp_path, ("device.capacitor", "l_um", "22.745"))
    with pytest.raises(SizesError) as refusal:
        read_integrator(path)
    message = str(refusal.value)
    assert "device [capacitor]" in message and "10 nm" in message
    check("integrator_plate_grid_value", "22.745" in message,
          f"a plate side of 22.745 um is refused without its value: {message!r}")


@pytest.mark.parametrize("edit, phrase", [
    (("device.load", "fingers", "2"), "device [load]: unknown field 'fingers'"),
    (("device.capacitor", "ng", "2"), "device [capacitor]: unknown field 'ng'"),
    ((None, "vdd", "1.2"), "tq_integrator.sizes.toml: unknown field 'vdd'"),
    ((None, "cell", '"tq_quad"'), "cell = 'tq_quad', but an integrator's sizes file describes tq_integrator"),
    ((None, "kit", '"nokit"'), "kit 'nokit' is not supported"),
], ids=["device_key", "plate_fingers", "top_key", "quad_cell", "nokit"])
def test_wrong_field_refused(tmp_path, edit, phrase):
    with pytest.raises(SizesError, match=re.escape(phrase)):
        read_integrator(sizes_file(tmp_path, edit))


def test_missing_booster_pair_refused(tmp_path):
    path = sizes_file(tmp_path, text=without(START.read_text(), "booster.pair"))
    with pytest.raises(SizesError, match=re.escape("booster: missing table [pair]")):
        read_integrator(path)


# writers on a bad sizes file

@pytest.mark.parametrize("name, phrase", [("integrator_garbled.sizes.toml", "not valid TOML"),
                                          ("absent.sizes.toml", "cannot be read")], ids=["garbled", "missing"])
def test_netlist_of_a_bad_sizes_file_refused(tmp_path, capsys, name, phrase):
    sizes = CASES / name if name.startswith("integrator_") else tmp_path / name
    out = tmp_path / "cells" / "tq_integrator.spice"
    refused(capsys, ["netlist", "--cell", "tq_integrator", "--sizes", str(sizes), "--out", str(out)], phrase)
    assert not out.exists()


@pytest.mark.parametrize("name, phrase", [("integrator_garbled.sizes.toml", "not valid TOML"),
                                          ("absent.sizes.toml", "cannot be read")], ids=["garbled", "missing"])
def test_benches_of_a_bad_sizes_file_refused(tmp_path, capsys, name, phrase):
    sizes = CASES / name if name.startswith("integrator_") else tmp_path / name
    out = tmp_path / "benches"
    refused(capsys, ["benches", "--sizes", str(sizes), "--out", str(out)], phrase)
    assert not out.exists()


# committed files against the writers

def test_committed_netlist_is_what_the_writer_gives(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "tq_integrator.spice"
    assert main(["netlist", "--cell", "tq_integrator", "--out", str(out)]) == 0
    assert out.read_text() == NETLIST.read_text()
    assert ("* generated by `trodequad netlist --cell tq_integrator` from design/tq_integrator.sizes.toml"
            in NETLIST.read_text().splitlines()[1])


def test_committed_benches_are_what_the_writer_gives(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["benches", "--out", str(tmp_path / "benches")]) == 0
    assert sorted(path.stem for path in (tmp_path / "benches").glob("*.sp")) == sorted(BENCHES)
    for name in BENCHES:
        committed = (ROOT / "benches" / f"{name}.sp").read_text()
        assert (tmp_path / "benches" / f"{name}.sp").read_text() == committed, name
        assert (f"* generated by `trodequad benches` from design/tq_integrator.sizes.toml through "
                f"templates/benches/{name}.sp.j2" in committed.splitlines()[1])


def test_committed_start_is_what_the_start_writes(tmp_path):
    out = tmp_path / "start.toml"
    assert main(["size", "--start", "--out", str(out)]) == 0
    first, _, body = START.read_text().partition("\n")
    assert out.read_text().partition("\n")[2] == body
    assert re.fullmatch(r"# written by python -m trodequad size --start from design/sg13g2_lv_fit_vcm0\.6\.toml on "
                        r"\d{4}-\d\d-\d\d; regenerate it rather than edit it", first)


# netlist content

def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
        instances = {}
        for line in match[3].splitlines():
            if not line.strip() or line.startswith("*"):
                continue
            tokens = line.split()
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            words = [token for token in tokens if "=" not in token]
            instances[tokens[0]] = {"nodes": words[1:-1], "model": words[-1], **values}
        cells[match[1]] = (match[2].split(), instances)
    return cells


def units_by_name(instances):
    counted = {}
    for name in instances:
        numbered = re.fullmatch(r"x(\w+)_(\d+)", name)
        if numbered:
            counted.setdefault(numbered[1], []).append(int(numbered[2]))
    return counted


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def check_part(instances, counted, base, part):
    assert sorted(counted.pop(base)) == list(range(1, part.units + 1)), base
    for unit in range(1, part.units + 1):
        instance = instances[f"x{base}_{unit}"]
        assert instance["model"] == ("cap_cmim" if part.kind == "cmim" else f"sg13_lv_{part.kind}"), base
        assert (microns(instance["w"]), microns(instance["l"])) == (part.instance_um, part.l_um), base
        if part.kind != "cmim":
            assert int(instance["ng"]) == part.ng, base


def wider_units(folder):
    """The committed sizes with more units on the capacitor, the booster tail, the loads and the replica."""
    return sizes_file(
        folder, ("device.capacitor", "w_um", "136.44"), ("device.capacitor", "units", "6"),
        ("booster.tail", "w_um", "24"), ("booster.tail", "units", "2"), ("device.load", "w_um", "20"),
        ("device.load", "units", "4"), ("replica", "units", "2"),
    )


@pytest.mark.parametrize("variant", ["committed", "wider_units"])
def test_every_part_is_drawn_as_its_units(tmp_path, variant):
    sizes = read_integrator(SIZES if variant == "committed" else wider_units(tmp_path))
    cells = subcircuits(integrator_netlist(sizes))
    assert set(cells) == {"tq_booster", "tq_integrator"}

    _, booster = cells["tq_booster"]
    counted = units_by_name(booster)
    for name, bases in BOOSTER_INSTANCES.items():
        for base in bases:
            check_part(booster, counted, base, sizes.booster[name])
    assert not counted
    assert set(BOOSTER_INSTANCES) == set(BOOSTER_DEVICES)

    _, top = cells["tq_integrator"]
    counted = units_by_name(top)
    for name, bases in CELL_INSTANCES.items():
        for base in bases:
            check_part(top, counted, base, sizes.devices[name])
    for base in REPLICA_INSTANCES:
        assert sorted(counted.pop(base)) == list(range(1, sizes.replica_units + 1)), base
    assert not counted
    assert set(CELL_INSTANCES) == set(CELL_DEVICES)
    assert len(units_by_name(top)["capacitor_n"]) == (4 if variant == "committed" else 6)


def test_netlist_draws_only_kit_devices_and_no_multiplier():
    text = NETLIST.read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    cells = subcircuits(text)
    kit_models = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
    _, booster = cells["tq_booster"]
    assert {instance["model"] for instance in booster.values()} == kit_models
    _, top = cells["tq_integrator"]
    cells_drawn = {name: instance["model"] for name, instance in top.items() if instance["model"] not in kit_models}
    assert cells_drawn == {"xquad": "tq_quad", "xbooster_a": "tq_booster", "xbooster_b": "tq_booster"}


def test_ports_and_inner_nets_of_the_top_cell():
    ports, top = subcircuits(NETLIST.read_text())["tq_integrator"]
    assert ports == PORTS
    assert top["xquad"]["nodes"] == ["inp", "inn", "xa", "xb", "vss"]
    assert top["xbooster_a"]["nodes"] == ["vtune", "xa", "ga", "ira", "vdd", "vss"]
    assert top["xbooster_b"]["nodes"] == ["vtune", "xb", "gb", "irb", "vdd", "vss"]
    for net in ("xa", "xb", "ga", "gb"):
        assert net not in ports
        assert sum(instance["nodes"].count(net) for instance in top.values()) >= 2, net


def lv_faults(text):
    """Every lv device of a netlist whose finger or length lies outside what the sizes reader accepts."""
    faults = []
    for cell, (_, instances) in subcircuits(text).items():
        for name, instance in instances.items():
            if not instance["model"].startswith("sg13_lv_"):
                continue
            finger = round(microns(instance["w"]) / int(instance["ng"]), 6)
            length = microns(instance["l"])
            on_grid = all(abs(value * 100 - round(value * 100)) < 1e-6 for value in (finger, length))
            if not (MIN_FINGER_UM <= finger <= MAX_SIZE_UM and MIN_LENGTH_UM <= length <= MAX_SIZE_UM and on_grid):
                faults.append(f"{cell} {name} finger {finger:g} um, length {length:g} um")
    return faults


def test_committed_netlist_stays_inside_the_lv_range():
    assert lv_faults(NETLIST.read_text()) == []
    for name in ("capacitor_n_1", "capacitor_p_4"):
        plate = subcircuits(NETLIST.read_text())["tq_integrator"][1][f"x{name}"]
        assert MIN_PLATE_UM <= microns(plate["w"]) <= MAX_PLATE_UM


# the replica cascode copies the cascode of one quad unit, so its finger is checked as well
@pytest.mark.parametrize("edits, message", [
    ([("device.cascode", "w_um", "40"), ("device.cascode", "units", "4")], "finger of 20 um, above 10 um"),
    ([("quad.m1", "w_um", "4.92"), ("quad.m1", "units", "4"), ("quad.m2", "w_um", "1.64"), ("quad.m2", "units", "4"),
      ("device.cascode", "w_um", "10.02")], "finger of 2.505 um, off the 10 nm grid"),
], ids=["cascode_of_four_units", "quad_of_four_units"])
def test_replica_cascode_outside_the_lv_range_refused(tmp_path, edits, message):
    with pytest.raises(SizesError, match=re.escape(message)):
        read_integrator(sizes_file(tmp_path, *edits))


def test_replica_cascode_at_the_limit_accepted(tmp_path):
    sizes = read_integrator(sizes_file(tmp_path, ("device.cascode", "w_um", "20"), ("device.cascode", "units", "4")))
    assert lv_faults(integrator_netlist(sizes)) == []


# capacitor sizing

def test_capacitor_side_by_hand():
    # C = 20 uS / (2 pi 1 MHz) = 3.1831 pF, less the 66 fF node is 3.1171 pF, or 779.27 fF a plate;
    # 1.5 fF/um2 s^2 + 4 * 40 aF/um s = 779.27 fF gives s = 22.740 um
    needed = 20e-6 / (2 * math.pi * 1e6) - 66e-15
    assert needed == pytest.approx(3.1171e-12, rel=1e-4, abs=0)
    plate = needed / 4
    side = (-0.16e-15 + math.sqrt(0.16e-15 ** 2 + 4 * 1.5e-15 * plate)) / (2 * 1.5e-15)
    assert side == pytest.approx(22.740, abs=5e-4)
    assert capacitor_side_um() == 22.74
    assert capacitor_f(22.74) == pytest.approx(needed, rel=1e-3)

    capacitor = read_integrator(SIZES).devices["capacitor"]
    assert (capacitor.instance_um, capacitor.l_um, capacitor.units) == (22.74, 22.74, 4)


def plates_deck(side_um, units):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    plates = "".join(f"xplate_{unit} top 0 cap_cmim w={side_um:g}u l={side_um:g}u\n" for unit in range(1, units + 1))
    body = (
        f".lib {models / 'cornerCAP.lib'} cap_typ\n"
        "vin top 0 dc 0 ac 1\n"
        f"{plates}"
        ".control\n"
        "set num_threads=1\n"
        "ac lin 1 1meg 1meg\n"
        "let plates_f = -imag(vin#branch) / (2 * pi * 1e6)\n"
        "print plates_f\n"
        ".endc\n"
        ".end\n"
    )
    return deck_text(f"{units} cap_cmim plates of {side_um:g} um driven at 1 MHz", body)


def test_capacitor_side_against_ngspice(tmp_path):
    side = capacitor_side_um()
    simulated = run(plates_deck(side, 4), tmp_path, "plates")["plates_f"]
    assert simulated == pytest.approx(20e-6 / (2 * math.pi * 1e6) - 66e-15, rel=0.02)
    assert GM_TARGET_S / (2 * math.pi * (simulated + OUTPUT_NODE_F)) == pytest.approx(1e6, rel=0.02)


def test_doubled_gm_doubles_the_capacitance():
    single = capacitor_f(capacitor_side_um()) + OUTPUT_NODE_F
    double = capacitor_f(capacitor_side_um(gm_s=2 * GM_TARGET_S)) + OUTPUT_NODE_F
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_node_larger_than_the_capacitance_refused():
    needed = GM_TARGET_S / (2 * math.pi * 1e6)
    with pytest.raises(StartError, match=re.escape("output node's 3200 fF already exceeds")):
        capacitor_side_um(node_f=3.2e-12)
    assert capacitor_side_um(node_f=needed - 1e-12) < capacitor_side_um()


# start point limits

@pytest.fixture(scope="module")
def start():
    return start_point(read_fit(START_FIT), corners())


RULES = [
    ("booster_length", "BOOSTER_RULES", "cascode_diode", (0.45, 10.01, 1, 1), (0.45, 10.0, 1, 1), "l_um = 10.01 is above 10.0 um"),
    ("booster_finger", "BOOSTER_RULES", "pair", (80.08, 0.3, 8, 1), (80.0, 0.3, 8, 1), "finger width 10.01 um is above 10.0 um"),
    ("cell_length", "CELL_RULES", "load", (10.0, 10.01, 1, 2), (10.0, 10.0, 1, 2), "l_um = 10.01 is above 10.0 um"),
    ("cell_finger", "CELL_RULES", "cascode", (20.02, 0.5, 1, 2), (20.0, 0.5, 1, 2), "finger width 10.01 um is above 10.0 um"),
]


def with_rule(monkeypatch, table, name, rule):
    rules = dict(getattr(cell_start, table))
    rules[name] = rule
    monkeypatch.setattr(cell_start, table, rules)


@pytest.mark.parametrize("table, name, past, phrase", [row[1:4] + row[5:] for row in RULES], ids=[row[0] for row in RULES])
def test_start_rule_past_10_um_refused(monkeypatch, start, table, name, past, phrase):
    with_rule(monkeypatch, table, name, past)
    with pytest.raises(StartError) as refusal:
        integrator_text(start, "fit", "test", 0.6)
    assert f"[{name}]: " in str(refusal.value) and phrase in str(refusal.value)


@pytest.mark.parametrize("table, name, inside", [row[1:3] + row[4:5] for row in RULES], ids=[row[0] for row in RULES])
def test_start_rule_at_10_um_accepted(monkeypatch, start, table, name, inside):
    with_rule(monkeypatch, table, name, inside)
    sizes = parse_integrator(integrator_text(start, "fit", "test", 0.6))
    part = (sizes.booster if table == "BOOSTER_RULES" else sizes.devices)[name]
    assert max(part.l_um, part.finger_um) == MAX_SIZE_UM


def test_start_command_refuses_a_rule_past_10_um(tmp_path, capsys, monkeypatch):
    with_rule(monkeypatch, "BOOSTER_RULES", "cascode_diode", (0.45, 10.01, 1, 1))
    out = tmp_path / "start.toml"
    refused(capsys, ["size", "--start", "--out", str(out)], "[cascode_diode]: l_um = 10.01 is above 10.0 um")
    assert not out.exists()


class FlatDevice:
    widths_um = (0.3, 10.0)

    def __init__(self, mu_cox_a_per_v2):
        self.mu_cox_a_per_v2 = mu_cox_a_per_v2

    def mu_cox(self, l_um, w_um):
        return self.mu_cox_a_per_v2

    def vdssat(self, l_um, w_um):
        return 1.0


class FlatFit:
    """One muCox at every length and width, chosen so that 40 uS at 0.2 V needs the given M1 finger at n = 2,
    L1 = 4 um and two units: 2 muCox W1 (1/4 - 1/16) 0.2 V = 40 uS."""

    def __init__(self, finger1_um):
        self.flat = FlatDevice(GM_HIGH_S / (2 * finger1_um * (1 / 4 - 1 / 16) * VDS_HIGH_V))

    def device(self, corner, polarity):
        return self.flat


def test_quad_finger_past_10_um_refused_and_10_um_accepted():
    from trodequad.sizing.start import VDS_LIMIT_V

    flat = [Corner("flat", "tt", 1.2, 27.0)]
    # 9.995 um at 200 mV goes up to 10 um
    assert start_point(FlatFit(9.995), flat, n=2.0, l1_um=4.0).finger1_um == 10.0
    # 10.015 um at 200 mV passes the range, so 40 uS is sized at 250 mV instead: 10.015 x 0.8 = 8.012 um goes up
    # to 8.02 um, and 40 uS then needs 0.2 V x 10.015 / 8.02 = 249.8 mV
    start = start_point(FlatFit(10.015), flat, n=2.0, l1_um=4.0)
    assert start.finger1_um == 8.02
    assert start.vds_v["flat"][GM_HIGH_S] == pytest.approx(0.2 * 10.015 / 8.02, rel=1e-9)
    assert start.vds_v["flat"][GM_HIGH_S] <= VDS_LIMIT_V
    # 12.49 um at 200 mV is 9.992 um at 250 mV, which goes up to 10 um; 12.51 um is 10.008 um, which goes up to
    # 10.01 um and, to keep M2 = M1/2 on the grid, to 10.02 um
    assert start_point(FlatFit(12.49), flat, n=2.0, l1_um=4.0).finger1_um == 10.0
    with pytest.raises(StartError, match=re.escape("finger width 10.02 um is above 10.0 um, although 40 uS is sized "
                                                   "at 250 mV (12.52 um at 200 mV)")):
        start_point(FlatFit(12.51), flat, n=2.0, l1_um=4.0)
