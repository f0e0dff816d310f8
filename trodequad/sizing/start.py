import datetime
import math
from dataclasses import dataclass
from pathlib import Path

from trodequad import ROOT
from trodequad.corners import corners as locked_corners, worst
from trodequad.fit import START_FIT, read_fit
from trodequad.sizes import GRID_UM, MAX_SIZE_UM, MIN_FINGER_UM, MIN_LENGTH_UM, SizesError, parse_sizes

GM_TARGET_S = 20e-6
GM_LOW_S = 10e-6
GM_HIGH_S = 40e-6
# tuning input range, and the VDS that the NMOS stack can give up at 1.2 V
VDS_LOW_V = 0.010
VDS_HIGH_V = 0.200
# the top of the tuning input range: the start point sizes for 40 uS at VDS_HIGH_V, and only a quad whose finger
# would then pass the lv model's range is sized for 40 uS here instead; one that cannot reach it is refused
VDS_LIMIT_V = 0.250

# the plan's quad at vcm = 0.6 V
START_N = 3.0
START_L1_UM = 3.0


class StartError(ValueError):
    pass


@dataclass(frozen=True)
class Start:
    n: float
    l1_um: float
    l2_um: float
    units: int
    finger1_um: float
    finger2_um: float
    vds_v: dict

    @property
    def w1_um(self):
        return round(self.finger1_um * self.units, 6)

    @property
    def w2_um(self):
        return round(self.finger2_um * self.units, 6)


def _grid_up(value_um):
    return round(math.ceil(value_um / GRID_UM - 1e-9) * GRID_UM, 6)


def _grid_nearest(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def _on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def fitted_width(device, w_um):
    """A width inside the fitted range; the width terms are small corrections, held at the range's edge."""
    return min(max(w_um, device.widths_um[0]), device.widths_um[-1])


def gm_per_volt(fit, corner, n, l1_um, w1_um, w2_um, l2_um, vds_v=None):
    """Gm/VDS of one unit pair in S/V by eqn 2a, with the fitted muCox of each length and width: the mean over
    the sweep, or with vds_v its value at that VDS."""
    device = fit.device(corner, "nmos")

    def mu_cox(l_um, w_um):
        width = fitted_width(device, w_um)
        return device.mu_cox(l_um, width) if vds_v is None else device.mu_cox_at(l_um, width, vds_v)

    return w1_um / l1_um * mu_cox(l1_um, w1_um) - w2_um / l2_um * mu_cox(l2_um, w2_um)


def vds_for(fit, corner, start, gm_s):
    """VDS for a Gm by eqn 2a with the mean muCox of the sweep, the start point's own rule."""
    slope = gm_per_volt(fit, corner, start.n, start.l1_um, start.finger1_um, start.finger2_um, start.l2_um)
    return gm_s / (slope * start.units)


# the VDS of a Gm settles to 1 nV within a few steps, because gm/VDS moves slowly with VDS
VDS_STEPS = 50
VDS_SETTLED_V = 1e-9


def tuned_vds(fit, corner, start, gm_s):
    """VDS for a Gm with the fitted gm/VDS of each length at that VDS, by fixed-point steps from vds_for; the
    prediction's tuning voltage, which at a low common mode lies a few % from that of the mean muCox."""
    args = (fit, corner, start.n, start.l1_um, start.finger1_um, start.finger2_um, start.l2_um)
    vds = vds_for(fit, corner, start, gm_s)
    for _ in range(VDS_STEPS):
        following = gm_s / (gm_per_volt(*args, vds_v=vds) * start.units)
        if abs(following - vds) < VDS_SETTLED_V:
            return following
        vds = following
    raise StartError(f"the VDS for {gm_s * 1e6:g} uS at {corner} did not settle in {VDS_STEPS} steps")


def check_request(n, l1_um, units):
    """The asked n, L1 and units a side, checked before any fit is read; returns L2 on the grid."""
    if not math.isfinite(n) or n <= 1:
        raise StartError(f"n = {n} must be above 1")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise StartError(f"units = {units} must be a whole number of at least 2")
    if units % 2:
        raise StartError(f"units = {units} must be even for the common centroid")
    if not math.isfinite(l1_um) or l1_um < MIN_LENGTH_UM:
        raise StartError(f"L1 = {l1_um} um is below the minimum length {MIN_LENGTH_UM} um")

    # L2 = n*L1 goes to the nearest grid step, which the sizes reader allows
    l2_um = _grid_nearest(n * l1_um)
    if l2_um > MAX_SIZE_UM:
        raise StartError(f"L2 = n*L1 = {l2_um} um is above {MAX_SIZE_UM} um, the range of the lv model")
    if not _on_grid(l1_um):
        raise StartError(f"L1 = {l1_um} um is off the {GRID_UM * 1e3:.0f} nm grid")
    return l2_um


def _fingers(fit, names, n, l1_um, l2_um, units, vds_v):
    """M1 and M2 fingers on the grid that reach 40 uS at vds_v (or VDSSAT) at every corner."""
    finger1 = 2.0 * n
    for _ in range(20):
        finger2 = finger1 / n
        needed = {}
        for name in names:
            device = fit.device(name, "nmos")
            ceiling = min(vds_v, device.vdssat(l1_um, fitted_width(device, finger1)),
                          device.vdssat(l2_um, fitted_width(device, finger2)))
            slope = gm_per_volt(fit, name, n, l1_um, finger1, finger2, l2_um) / finger1
            needed[name] = GM_HIGH_S / (units * slope * ceiling)
        updated = worst(needed, "max")[1]
        if abs(updated - finger1) < 1e-4:
            break
        finger1 = updated
    else:
        raise StartError("the width for 40 uS did not settle in 20 steps")

    finger1 = _grid_up(max(finger1, MIN_FINGER_UM * n))
    finger2 = round(finger1 / n, 6)
    if not _on_grid(finger2):
        finger2 = _grid_up(finger2)
        finger1 = round(finger2 * n, 6)
    if not _on_grid(finger1):
        # an n off the grid ratio leaves M1 between steps, so M1 goes up a step and M2 to the nearest
        finger1 = _grid_up(finger1)
        finger2 = _grid_nearest(finger1 / n)
    return finger1, finger2


def start_point(fit, corners, n=START_N, l1_um=START_L1_UM, units=2):
    """Quad sizes for Gm = 20 uS with 10 to 40 uS inside the VDS range and triode at every corner.

    The smallest W1/L1 that reaches 40 uS at the weakest corner is taken, because a larger
    VDS at the same Gm lowers the noise gain of the boosters.
    """
    l2_um = check_request(n, l1_um, units)

    names = [corner.name for corner in corners]
    if not names:
        raise StartError("no corner to size for")

    # width that reaches 40 uS at VDS_HIGH_V (or VDSSAT) at every corner, or at VDS_LIMIT_V when that width
    # passes the lv model's range
    finger1, finger2 = _fingers(fit, names, n, l1_um, l2_um, units, VDS_HIGH_V)
    if finger1 > MAX_SIZE_UM:
        wider = finger1
        finger1, finger2 = _fingers(fit, names, n, l1_um, l2_um, units, VDS_LIMIT_V)
        if finger1 > MAX_SIZE_UM:
            raise StartError(f"finger width {finger1} um is above {MAX_SIZE_UM} um, although 40 uS is sized at "
                             f"{VDS_LIMIT_V * 1e3:.0f} mV ({wider} um at {VDS_HIGH_V * 1e3:.0f} mV)")

    start = Start(n, l1_um, l2_um, units, finger1, finger2, {})
    vds = {name: {gm: vds_for(fit, name, start, gm) for gm in (GM_LOW_S, GM_TARGET_S, GM_HIGH_S)} for name in names}
    for name, points in vds.items():
        if points[GM_LOW_S] < VDS_LOW_V:
            raise StartError(f"{name}: 10 uS needs VDS = {points[GM_LOW_S] * 1e3:.1f} mV, below the tuning range")
        device = fit.device(name, "nmos")
        ceiling = min(VDS_LIMIT_V, device.vdssat(l1_um, fitted_width(device, finger1)))
        if points[GM_HIGH_S] > ceiling * (1 + 1e-9):
            raise StartError(f"{name}: 40 uS needs VDS = {points[GM_HIGH_S] * 1e3:.1f} mV, above {ceiling * 1e3:.1f} mV")
    return Start(n, l1_um, l2_um, units, finger1, finger2, vds)


def sizes_text(start, fit_path, command, cell="tq_quad", kit="ihp-sg13g2"):
    worst = ", ".join(
        f"{name} {points[GM_TARGET_S] * 1e3:.1f} mV" for name, points in start.vds_v.items()
    )
    text = (
        f"# written by {command} from {fit_path} on {datetime.date.today().isoformat()}; regenerate it rather than edit it\n"
        f"# predicted VDS for 20 uS: {worst}\n"
        f'kit = "{kit}"\n'
        f'cell = "{cell}"\n'
        f"n = {start.n:g}\n"
        "\n"
        "# each side of the quad repeats its unit `units` times; the finger width is w_um / units\n"
        "[m1]\n"
        f"w_um = {start.w1_um:g}\n"
        f"l_um = {start.l1_um:g}\n"
        f"units = {start.units}\n"
        "\n"
        "[m2]\n"
        f"w_um = {start.w2_um:g}\n"
        f"l_um = {start.l2_um:g}\n"
        f"units = {start.units}\n"
    )
    try:
        parse_sizes(text, "start point")
    except SizesError as error:
        raise StartError(str(error)) from None
    return text


def write_start(out, fit_path=None, n=START_N, l1_um=START_L1_UM, units=2, command="python -m trodequad size --start",
                cell="tq_integrator"):
    """Write the start point of the integrator, or with cell = "tq_quad" of the quad alone."""
    if cell not in ("tq_integrator", "tq_quad"):
        raise StartError(f"cell {cell!r} has no start point; the cells are tq_integrator and tq_quad")
    check_request(n, l1_um, units)
    fit = read_fit(fit_path or START_FIT)
    start = start_point(fit, locked_corners(), n, l1_um, units)
    shown = Path(fit.path)
    try:
        shown = shown.resolve().relative_to(ROOT)
    except ValueError:
        pass
    if cell == "tq_quad":
        text = sizes_text(start, shown, command)
    else:
        from trodequad.sizing.cell_start import integrator_text

        text = integrator_text(start, shown, command, fit.vgs_v["nmos"])
    Path(out).write_text(text)
    return start
