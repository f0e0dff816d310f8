import datetime
import math

from trodequad.integrator import BOOSTER_DEVICES, CELL_DEVICES, parse_integrator
from trodequad.sizes import GRID_UM, SizesError
from trodequad.sizing.start import GM_TARGET_S, StartError

# the integrator's unity-gain frequency at 20 uS and the reference current of its bias
UNITY_HZ = 1e6
IBIAS_UA = 5.0

# cap_cmim of the kit at cap_typ: area and edge capacitance of its cmim_core model
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_EDGE_F_PER_UM = 40e-18
CAP_UNITS = 4

# the rest of an output node at 20 uS (cascode and load-cascode drains, CMFB gates), from the
# operating point of the first cell at tt; the capacitor makes up the difference
OUTPUT_NODE_F = 66e-15

# the cell's first design, kept as rules: w_um over all units, l_um, fingers a unit, units
CELL_RULES = {
    "cascode": (2.0, 0.5, 1, 2),
    "load": (10.0, 4.0, 1, 2),
    "load_cascode": (10.0, 1.0, 1, 1),
    "load_bias_follower": (4.0, 1.0, 1, 1),
    "load_bias_sink": (0.5, 4.0, 1, 1),
    "cmfb_pair": (8.0, 2.0, 1, 1),
    "cmfb_mirror": (2.0, 4.0, 1, 1),
    "bias_unit": (1.0, 4.0, 1, 1),
}
BOOSTER_RULES = {
    "bias": (2.0, 2.0, 4, 1),
    "tail": (12.0, 2.0, 24, 1),
    "pair": (80.0, 0.3, 8, 1),
    "sink": (20.4, 4.0, 17, 1),
    "cascode": (5.0, 0.5, 5, 1),
    "mirror": (3.0, 5.0, 1, 1),
    "mirror_upper": (5.0, 0.5, 1, 1),
    "leg": (0.5, 2.0, 1, 1),
    "replica_sink": (1.2, 4.0, 1, 1),
    "replica_cascode": (1.0, 0.5, 1, 1),
    "cascode_diode": (0.45, 10.0, 1, 1),
    "zero": (1.0, 3.5, 1, 1),
    "decouple": (10.0, 5.0, 2, 1),
    "compensation": (8.0, 8.0, 1, 1),
}
REPLICA_UNITS = 1


def capacitor_side_um(gm_s=GM_TARGET_S, unity_hz=UNITY_HZ, units=CAP_UNITS, node_f=OUTPUT_NODE_F):
    """Side of a square cap_cmim unit, on the grid, so that units of them and the node give C = Gm/(2 pi fu)."""
    for name, value in (("gm_s", gm_s), ("unity_hz", unity_hz), ("node_f", node_f)):
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "node_f"):
            raise StartError(f"{name} = {value!r} must be positive")
    needed = gm_s / (2 * math.pi * unity_hz) - node_f
    if needed <= 0:
        raise StartError(f"the output node's {node_f * 1e15:g} fF already exceeds C = Gm/(2 pi fu)")
    per_unit = needed / units
    # units of a square plate of side s: area*s^2 + edge*4s = per_unit
    side = (-4 * CAP_EDGE_F_PER_UM + math.sqrt((4 * CAP_EDGE_F_PER_UM) ** 2 + 4 * CAP_AREA_F_PER_UM2 * per_unit)) / (
        2 * CAP_AREA_F_PER_UM2)
    return round(round(side / GRID_UM) * GRID_UM, 6)


def capacitor_f(side_um, units=CAP_UNITS):
    return units * (CAP_AREA_F_PER_UM2 * side_um**2 + CAP_EDGE_F_PER_UM * 4 * side_um)


def _table(name, rule):
    w, l, ng, units = rule
    lines = [f"[{name}]", f"w_um = {w:g}", f"l_um = {l:g}"]
    if ng != 1:
        lines.append(f"ng = {ng}")
    if units != 1:
        lines.append(f"units = {units}")
    return "\n".join(lines) + "\n"


def sizes_file_text(comments, quad, devices, booster, kit, vcm_v, ibias_ua=IBIAS_UA,
                    replica_units=REPLICA_UNITS):
    """Text of an integrator's sizes file. quad holds n, l2_ratio and the (w_um, l_um, units) of M1 and M2; devices
    and booster hold the (w_um, l_um, ng, units) of every part by name."""
    n, l2_ratio, m1, m2 = quad
    capacitor_units = devices["capacitor"][3]
    ratio = f"l2_ratio = {l2_ratio:g}\n" if l2_ratio != 1 else ""
    parts = [
        "".join(f"# {line}\n" for line in comments)
        + f'kit = "{kit}"\n'
        'cell = "tq_integrator"\n'
        f"vcm_v = {vcm_v:g}\n"
        f"ibias_ua = {ibias_ua:g}\n",
        "# each side of the quad repeats its unit `units` times; the finger width is w_um / units\n"
        "[quad]\n"
        f"n = {n:g}\n{ratio}\n"
        f"[quad.m1]\nw_um = {m1[0]:g}\nl_um = {m1[1]:g}\nunits = {m1[2]}\n\n"
        f"[quad.m2]\nw_um = {m2[0]:g}\nl_um = {m2[1]:g}\nunits = {m2[2]}\n",
        "# copies of one unit of each quad side that bias the loads\n"
        f"[replica]\nunits = {replica_units}\n",
        "# every other device: w_um over all units, each unit of ng fingers\n"
        + "\n".join(_table(f"device.{name}", devices[name]) for name in CELL_DEVICES if name != "capacitor"),
        f"# per output, {capacitor_units} plates\n" + _table("device.capacitor", devices["capacitor"]),
        "\n".join(_table(f"booster.{name}", booster[name]) for name in BOOSTER_DEVICES),
    ]
    return "\n".join(parts)


def integrator_text(start, fit_path, command, vcm_v, kit="ihp-sg13g2"):
    """Text of the integrator's sizes file: the started quad at the common mode vcm_v of its fit, the capacitors
    from the unity-gain frequency and the first design's rules for the rest."""
    side = capacitor_side_um()
    predicted = ", ".join(f"{name} {points[GM_TARGET_S] * 1e3:.1f} mV" for name, points in start.vds_v.items())
    total = capacitor_f(side) + OUTPUT_NODE_F
    comments = [
        f"written by {command} from {fit_path} on {datetime.date.today().isoformat()}; regenerate it rather than edit it",
        f"predicted VDS for 20 uS: {predicted}",
        f"output node {total * 1e12:.3f} pF, a unity-gain frequency of {GM_TARGET_S / (2 * math.pi * total) / 1e6:.3f} MHz at 20 uS",
    ]
    quad = (start.n, 1, (start.w1_um, start.l1_um, start.units), (start.w2_um, start.l2_um, start.units))
    devices = dict(CELL_RULES, capacitor=(side * CAP_UNITS, side, 1, CAP_UNITS))
    text = sizes_file_text(comments, quad, devices, BOOSTER_RULES, kit, vcm_v)
    try:
        parse_integrator(text, "start point")
    except SizesError as error:
        raise StartError(str(error)) from None
    return text
