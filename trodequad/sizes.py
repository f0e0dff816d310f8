import os
from dataclasses import dataclass
from pathlib import Path

from trodequad import read

KITS = ("ihp-sg13g2",)
CELL = "tq_quad"
INTEGRATOR = "tq_integrator"
QUAD_KEYS = {"n", "l2_ratio", "m1", "m2"}
TOP_KEYS = {"kit", "cell"} | QUAD_KEYS
DEVICE_KEYS = {"w_um", "l_um", "units"}

# the lv model is fitted from 0.13 to 10 um and is not binned, so ngspice would
# extrapolate silently past this
MAX_SIZE_UM = 10.0
MIN_FINGER_UM = 0.3
MIN_LENGTH_UM = 0.13
GRID_UM = 0.01


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    units: int

    @property
    def finger_um(self):
        return round(self.w_um / self.units, 6)


@dataclass(frozen=True)
class QuadSizes:
    kit: str
    cell: str
    n: float
    m1: Device
    m2: Device
    source: str = ""
    l2_ratio: float = 1.0


def check_kit(kit, pdk_root=None):
    if kit not in KITS:
        raise SizesError(f"kit {kit!r} is not supported; known kits: {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizesError("PDK_ROOT is not set, so the kit cannot be found")
    if not (Path(root) / kit).is_dir():
        raise SizesError(f"kit {kit!r} is not installed under {root}")


def _unknown(table, known, place):
    extra = sorted(set(table) - known)
    if extra:
        raise SizesError(f"{place}: unknown field {', '.join(map(repr, extra))}; the fields are {', '.join(sorted(known))}")


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _device(data, name, where):
    if name not in data or not isinstance(data[name], dict):
        raise SizesError(f"{where}: missing table [{name}]")
    table = data[name]
    place = f"{where} [{name}]"
    _unknown(table, DEVICE_KEYS, place)
    w_um = read.number(table, "w_um", place, SizesError)
    l_um = read.number(table, "l_um", place, SizesError)
    units = table.get("units")
    if units is None:
        raise SizesError(f"{place}: missing field 'units'")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SizesError(f"{place}: units = {units!r} must be a whole number of at least 1")
    if w_um <= 0 or l_um <= 0:
        raise SizesError(f"{place}: sizes must be positive (w_um = {w_um}, l_um = {l_um})")
    if units % 2:
        raise SizesError(f"{place}: units = {units} must be even for the common centroid")
    device = Device(w_um, l_um, units)
    check_size(place, l_um, device.finger_um)
    return device


def check_size(place, l_um, finger_um):
    """A length and a finger width inside the lv model's fitted range and on the grid."""
    if l_um > MAX_SIZE_UM:
        raise SizesError(f"{place}: l_um = {l_um} is above {MAX_SIZE_UM} um, the range of the lv model")
    if finger_um > MAX_SIZE_UM:
        raise SizesError(f"{place}: finger width {finger_um} um is above {MAX_SIZE_UM} um, the range of the lv model")
    if l_um < MIN_LENGTH_UM:
        raise SizesError(f"{place}: l_um = {l_um} is below the minimum length {MIN_LENGTH_UM} um")
    if finger_um < MIN_FINGER_UM:
        raise SizesError(f"{place}: finger width {finger_um} um is below {MIN_FINGER_UM} um")
    if not _on_grid(finger_um) or not _on_grid(l_um):
        raise SizesError(f"{place}: finger width {finger_um} um and length {l_um} um must be multiples of 10 nm")


def parse_sizes(text, where="sizes"):
    """The quad of a quad's sizes file, or of an integrator's sizes file, which holds it in its [quad] table."""
    data = read.toml(text, where, SizesError)
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise SizesError(f"{where}: missing field 'kit'")
    check_kit(kit)
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise SizesError(f"{where}: missing field 'cell'")
    if cell == INTEGRATOR:
        if not isinstance(data.get("quad"), dict):
            raise SizesError(f"{where}: missing table [quad]")
        return quad_from_table(data["quad"], kit, f"{where} [quad]", where)
    _unknown(data, TOP_KEYS, where)
    if cell != CELL:
        raise SizesError(f"{where}: cell = {cell!r}, but a quad's sizes file describes {CELL}")
    return quad_from_table({key: value for key, value in data.items() if key not in ("kit", "cell")}, kit, where, where)


def quad_from_table(data, kit, where, source):
    _unknown(data, QUAD_KEYS, where)
    n = read.number(data, "n", where, SizesError)
    if n <= 1:
        raise SizesError(f"{where}: n = {n:g} must be above 1; at n = 1 M2 cancels the gm of M1, below it M2 is the wider")
    l2_ratio = read.number(data, "l2_ratio", where, SizesError) if "l2_ratio" in data else 1.0
    if l2_ratio <= 0:
        raise SizesError(f"{where}: l2_ratio = {l2_ratio:g} must be positive")
    m1 = _device(data, "m1", where)
    m2 = _device(data, "m2", where)
    check_rule(n, l2_ratio, m1, m2, where)
    return QuadSizes(kit, CELL, n, m1, m2, source, l2_ratio)


def check_rule(n, l2_ratio, m1, m2, where="sizes"):
    """M2 must be W1/n wide and l2_ratio*n*L1 long, each within the rounding of its fingers to the grid."""
    w2, l2 = letter_rule(n, m1.w_um, m1.l_um)
    l2 *= l2_ratio
    if abs(m2.w_um - w2) > m2.units * GRID_UM / 2 + 1e-9:
        raise SizesError(f"{where}: W2 = {m2.w_um:g} um, but W1/n = {m1.w_um:g}/{n:g} = {w2:.4g} um")
    if abs(m2.l_um - l2) > GRID_UM / 2 + 1e-9:
        shown = f"{l2_ratio:g}*n*L1" if l2_ratio != 1 else "n*L1"
        raise SizesError(f"{where}: L2 = {m2.l_um:g} um, but {shown} = {l2:.4g} um")


def read_sizes(path):
    path = Path(path)
    return parse_sizes(read.file_text(path, SizesError), str(path))


def letter_rule(n, w1_um, l1_um):
    """W2 and L2 in um by eqn 3 of the letter: W2 = W1/n, L2 = n*L1."""
    if n < 1:
        raise SizesError(f"n = {n} is below 1")
    return w1_um / n, n * l1_um
