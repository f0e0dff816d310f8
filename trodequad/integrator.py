from dataclasses import dataclass
from pathlib import Path

from trodequad import ROOT, read
from trodequad.sizes import (
    MAX_SIZE_UM, MIN_FINGER_UM, QuadSizes, SizesError, _on_grid, _unknown, check_kit,
    check_size, quad_from_table,
)

CELL = "tq_integrator"
DESIGN = ROOT / "design" / "tq_integrator.sizes.toml"
TOP_KEYS = {"kit", "cell", "vcm_v", "ibias_ua", "quad", "replica", "device", "booster"}
PART_KEYS = {"w_um", "l_um", "ng", "units"}

# the cell's own devices and the booster's, by name and kind; the templates draw exactly these
CELL_DEVICES = {
    "cascode": "nmos",
    "load": "pmos",
    "load_cascode": "pmos",
    "load_bias_follower": "nmos",
    "load_bias_sink": "nmos",
    "cmfb_pair": "nmos",
    "cmfb_mirror": "pmos",
    "bias_unit": "nmos",
    "capacitor": "cmim",
}
BOOSTER_DEVICES = {
    "bias": "pmos",
    "tail": "pmos",
    "pair": "pmos",
    "sink": "nmos",
    "cascode": "nmos",
    "mirror": "pmos",
    "mirror_upper": "pmos",
    "leg": "pmos",
    "replica_sink": "nmos",
    "replica_cascode": "nmos",
    "cascode_diode": "nmos",
    "zero": "nmos",
    "decouple": "nmos",
    "compensation": "cmim",
}

# cap_cmim plates are drawn from 5 um, and a unit above 30 um a side is split into more units
MIN_PLATE_UM = 5.0
MAX_PLATE_UM = 30.0

VCM_RANGE_V = (0.4, 0.8)
IBIAS_RANGE_UA = (1.0, 20.0)


@dataclass(frozen=True)
class Part:
    """A device drawn as units equal instances of ng fingers; w_um is the width of all units together."""
    kind: str
    w_um: float
    l_um: float
    ng: int
    units: int

    @property
    def instance_um(self):
        return round(self.w_um / self.units, 6)

    @property
    def finger_um(self):
        return round(self.w_um / self.units / self.ng, 6)


@dataclass(frozen=True)
class IntegratorSizes:
    kit: str
    vcm_v: float
    ibias_ua: float
    quad: QuadSizes
    replica_units: int
    devices: dict
    booster: dict
    source: str = ""


def _count(table, key, place, default=None):
    if key not in table:
        if default is None:
            raise SizesError(f"{place}: missing field {key!r}")
        return default
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{place}: {key} = {value!r} must be a whole number of at least 1")
    return value


def _part(tables, name, kind, where):
    if name not in tables or not isinstance(tables[name], dict):
        raise SizesError(f"{where}: missing table [{name}]")
    table = tables[name]
    place = f"{where} [{name}]"
    _unknown(table, PART_KEYS if kind != "cmim" else {"w_um", "l_um", "units"}, place)
    w_um = read.number(table, "w_um", place, SizesError)
    l_um = read.number(table, "l_um", place, SizesError)
    units = _count(table, "units", place, default=1)
    ng = _count(table, "ng", place, default=1)
    if w_um <= 0 or l_um <= 0:
        raise SizesError(f"{place}: sizes must be positive (w_um = {w_um}, l_um = {l_um})")
    part = Part(kind, w_um, l_um, ng, units)
    if kind == "cmim":
        if not MIN_PLATE_UM <= part.instance_um <= MAX_PLATE_UM or not MIN_PLATE_UM <= l_um <= MAX_PLATE_UM:
            raise SizesError(f"{place}: a plate of {part.instance_um:g} by {l_um:g} um is outside {MIN_PLATE_UM:g} to "
                             f"{MAX_PLATE_UM:g} um")
        if not _on_grid(part.instance_um) or not _on_grid(l_um):
            raise SizesError(f"{place}: plate sides {part.instance_um:g} and {l_um:g} um must be multiples of 10 nm")
        return part
    check_size(place, l_um, part.finger_um)
    return part


def _parts(data, key, names, where):
    tables = data.get(key)
    if not isinstance(tables, dict):
        raise SizesError(f"{where}: missing table [{key}]")
    _unknown(tables, set(names), f"{where} [{key}]")
    return {name: _part(tables, name, kind, f"{where} {key}") for name, kind in names.items()}


def replica_cascode_um(cascode, quad_units):
    """Width of a replica cascode, which copies the cascode of one quad unit."""
    return round(cascode.w_um / quad_units, 6)


def _check_replica_cascode(cascode, quad_units, where):
    finger = round(replica_cascode_um(cascode, quad_units) / cascode.ng, 6)
    place = f"{where} [device.cascode]"
    if finger > MAX_SIZE_UM:
        raise SizesError(f"{place}: the replica cascode of one quad unit has a finger of {finger:g} um, above "
                         f"{MAX_SIZE_UM:g} um")
    if finger < MIN_FINGER_UM:
        raise SizesError(f"{place}: the replica cascode of one quad unit has a finger of {finger:g} um, below "
                         f"{MIN_FINGER_UM:g} um")
    if not _on_grid(finger):
        raise SizesError(f"{place}: the replica cascode of one quad unit has a finger of {finger:g} um, off the "
                         "10 nm grid")


def parse_integrator(text, where="sizes"):
    data = read.toml(text, where, SizesError)
    _unknown(data, TOP_KEYS, where)
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise SizesError(f"{where}: missing field 'kit'")
    check_kit(kit)
    if data.get("cell") != CELL:
        raise SizesError(f"{where}: cell = {data.get('cell')!r}, but an integrator's sizes file describes {CELL}")
    vcm = read.number(data, "vcm_v", where, SizesError)
    if not VCM_RANGE_V[0] <= vcm <= VCM_RANGE_V[1]:
        raise SizesError(f"{where}: vcm_v = {vcm:g} is outside {VCM_RANGE_V[0]:g} to {VCM_RANGE_V[1]:g} V")
    ibias = read.number(data, "ibias_ua", where, SizesError)
    if not IBIAS_RANGE_UA[0] <= ibias <= IBIAS_RANGE_UA[1]:
        raise SizesError(f"{where}: ibias_ua = {ibias:g} is outside {IBIAS_RANGE_UA[0]:g} to {IBIAS_RANGE_UA[1]:g} uA")
    if not isinstance(data.get("quad"), dict):
        raise SizesError(f"{where}: missing table [quad]")
    quad = quad_from_table(data["quad"], kit, f"{where} [quad]", where)
    replica = data.get("replica")
    if not isinstance(replica, dict):
        raise SizesError(f"{where}: missing table [replica]")
    _unknown(replica, {"units"}, f"{where} [replica]")
    units = _count(replica, "units", f"{where} [replica]")
    if units > min(quad.m1.units, quad.m2.units):
        raise SizesError(f"{where} [replica]: units = {units} is more than the quad has a side")
    devices = _parts(data, "device", CELL_DEVICES, where)
    booster = _parts(data, "booster", BOOSTER_DEVICES, where)
    _check_replica_cascode(devices["cascode"], quad.m1.units, where)
    return IntegratorSizes(kit, vcm, ibias, quad, units, devices, booster, where)


def read_integrator(path):
    path = Path(path)
    return parse_integrator(read.file_text(path, SizesError), str(path))


def design_vcm_v(path=DESIGN):
    """The common mode of the committed design, at which its quad and the prediction check's quads are run."""
    return read_integrator(path).vcm_v


def is_integrator_file(path):
    """Whether a sizes file is the integrator's, from its cell field; a file that cannot be read is not."""
    try:
        data = read.toml(read.file_text(Path(path), SizesError), str(path), SizesError)
    except SizesError:
        return False
    return data.get("cell") == CELL


def source_name(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)
