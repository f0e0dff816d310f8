import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from trodequad import ROOT, equations, read
from trodequad.corners import corners as locked_corners
from trodequad.integrator import VCM_RANGE_V
from trodequad.sizes import KITS, MAX_SIZE_UM

POLARITIES = ("nmos", "pmos")

# sweep conditions that the fit file states and its readers assume
WIDTH_UM = 2.0
WIDTH_LENGTH_UM = 4.0
POINT_VDS_MV = 100.0
# the nmos at the integrator's common mode, which its quad's gates sit at, so there is one fit file
# for each common mode that a design or a case is predicted at; the pmos at 0.75 V in every file,
# because at 0.6 V it is near weak inversion at ss and 85 C and its flicker noise no longer shows
# above the white level at 1 kHz, so the noise split fails
PMOS_VGS_V = 0.75
NMOS_VGS_RANGE_V = VCM_RANGE_V
START_VCM_V = 0.6
CONDITIONS = (
    ("pmos_vgs_v", PMOS_VGS_V),
    ("width_um", WIDTH_UM), ("width_length_um", WIDTH_LENGTH_UM), ("point_vds_mv", POINT_VDS_MV),
)

# saturation noise point, VDSSAT plus a margin and below the supply by a headroom
SATURATION_MARGIN_MV = 150.0
SUPPLY_HEADROOM_MV = 100.0

# smallest drawn sg13_lv_nmos and sg13_lv_pmos of the kit's PCells
KIT_MIN_LENGTH_UM = 0.13
KIT_MIN_WIDTH_UM = 0.15

# relative tolerance of each spot check, except vth in volts
TOLERANCES = {
    "mu_cox": 0.05,
    "gds": 0.05,
    "vth": 0.010,
    "vdssat": 0.03,
    "cox": 0.03,
    "cgd": 0.005,
    "cgd_post": 0.005,
    "cov": 0.03,
    "junction_area": 0.03,
    "junction_sidewall": 0.05,
    "junction_total": 0.03,
    "noise_factor": 0.05,
    "flicker": 0.15,
    "gamma_saturation": 0.05,
}
ABSOLUTE_SPOTS = ("vth",)

# the file keeps seven significant digits, so a recorded deviation can differ from the one its
# rounded predicted and simulated values give by about 1e-6 of their ratio (or of the larger value
# for vth); a larger difference means the three do not belong together
SPOT_ROUNDING = 1e-5

SCALARS = ("cox_f_per_m2", "cox_dl_um", "cox_residual", "cov_f_per_m")
PER_LENGTH = (
    "mu_cox_a_per_v2", "mu_cox_residual", "vth_v", "vdssat_v", "vov_v", "gds_slope", "gds_residual",
    "vdssat_cdg_v", "cdg_residual", "cdg_model_vdssat_residual", "cgd_model_vdssat_residual", "gamma_saturation",
    "saturation_vds_v",
)
PER_WIDTH = (
    "width_mu_cox_a_per_v2", "width_vth_v", "width_vdssat_v", "width_cov_f_per_m", "width_cox_f_per_m2",
    "width_flicker_kf_v2_m2",
)
PER_VDS = ("junction_area_f_per_m2", "junction_sidewall_f_per_m", "junction_gate_f_per_m")
PER_LENGTH_AND_EVERY_VDS = ("gds_ratio",)
PER_LENGTH_AND_VDS_GM = ("mu_cox_ratio",)
PER_LENGTH_AND_VDS = ("noise_factor", "noise_factor_gds0", "flicker_kf_v2_m2", "flicker_exponent", "flicker_corner_hz")

# gate-drain capacitance over its eqn 2b form, per width, length and VDS, with the kit's
# pre_layout flag at 1 (schematic) and at 0 (extracted devices)
CGD_TABLES = ("cgd_ratio", "cgd_ratio_post")
LAYOUT_FLAGS = {"cgd_ratio": 1, "cgd_ratio_post": 0}

# every table of a device, as its comment in the file, the axes it runs along, its fields and
# the devices that have it; the writer and the reader both follow this list
FIELD_GROUPS = (
    ("gate and overlap capacitance", (), SCALARS, POLARITIES),
    ("per length", ("lengths",), PER_LENGTH, POLARITIES),
    ("per width", ("widths",), PER_WIDTH, POLARITIES),
    ("drain junction per VDS", ("vds",), PER_VDS, POLARITIES),
    ("gds over its line in VDS, per length (rows) and VDS (columns)", ("lengths", "vds"), PER_LENGTH_AND_EVERY_VDS,
     POLARITIES),
    ("gm/VDS over the mean muCox, per length (rows) and VDS above 0 (columns)", ("lengths", "noise_vds"),
     PER_LENGTH_AND_VDS_GM, POLARITIES),
    ("noise per length (rows) and VDS above 0 (columns)", ("lengths", "noise_vds"), PER_LENGTH_AND_VDS, POLARITIES),
    ("gate-drain capacitance over eqn 2b, by width, length and VDS, with pre_layout = 1 and 0",
     ("cgd_widths", "cgd_lengths", "cgd_vds"), CGD_TABLES, POLARITIES),
)


def device_fields(polarity):
    return tuple(name for _, _, names, polarities in FIELD_GROUPS if polarity in polarities for name in names)


DEVICE_FIELDS = device_fields("nmos")

# fields that may be zero or negative; every other field must be positive
SIGNED = ("vth_v", "width_vth_v", "gds_slope", "cox_dl_um")


class FitError(ValueError):
    pass


def check_vgs(vgs_v, where="the fit"):
    """An nmos |VGS| for a fit: inside the integrator's common-mode range and on a 10 mV step."""
    if isinstance(vgs_v, bool) or not isinstance(vgs_v, (int, float)) or not math.isfinite(vgs_v):
        raise FitError(f"{where}: |VGS| {vgs_v!r} is not a finite number")
    low, high = NMOS_VGS_RANGE_V
    if not low <= vgs_v <= high:
        raise FitError(f"{where}: nmos |VGS| = {vgs_v:g} V is outside the common-mode range {low:g} to {high:g} V")
    if abs(vgs_v * 100 - round(vgs_v * 100)) > 1e-6:
        raise FitError(f"{where}: nmos |VGS| = {vgs_v:g} V is not on the 10 mV step of the common mode")
    return round(vgs_v, 2)


def fit_file(vcm_v):
    """The committed fit file of the nmos at a common mode."""
    return ROOT / "design" / f"sg13g2_lv_fit_vcm{check_vgs(vcm_v):g}.toml"


START_FIT = fit_file(START_VCM_V)


def _inside(name, value, axis, unit):
    if not axis[0] <= value <= axis[-1]:
        raise FitError(f"{name} = {value:g} {unit} is outside the fitted range {axis[0]:g} to {axis[-1]:g} {unit}")
    return value


@dataclass(frozen=True)
class DeviceFit:
    corner: str
    polarity: str
    temp_c: float
    lengths_um: tuple
    vds_mv: tuple
    widths_um: tuple
    fields: dict
    cgd_axes: tuple = ()

    def __getitem__(self, name):
        return self.fields[name]

    @property
    def noise_vds_mv(self):
        return tuple(vds for vds in self.vds_mv if vds > 0)

    def _along_length(self, name, l_um):
        _inside("L", l_um, self.lengths_um, "um")
        inverse = 1 / np.asarray(self.lengths_um)[::-1]
        return float(np.interp(1 / l_um, inverse, np.asarray(self.fields[name])[::-1]))

    def _along_width(self, name, w_um):
        _inside("W", w_um, self.widths_um, "um")
        values = np.asarray(self.fields[name])
        return float(np.interp(w_um, self.widths_um, values)), float(values[list(self.widths_um).index(WIDTH_UM)])

    def _across(self, name, l_um, vds_v, axis=None):
        """Bilinear in 1/L and VDS over a length by VDS table, by default along the noise VDS."""
        axis = self.noise_vds_mv if axis is None else axis
        vds_mv = _inside("VDS", vds_v * 1e3, axis, "mV")
        _inside("L", l_um, self.lengths_um, "um")
        rows = np.asarray(self.fields[name])
        by_length = [float(np.interp(vds_mv, axis, row)) for row in rows]
        inverse = 1 / np.asarray(self.lengths_um)[::-1]
        return float(np.interp(1 / l_um, inverse, by_length[::-1]))

    def mu_cox(self, l_um, w_um=WIDTH_UM):
        value, base = self._along_width("width_mu_cox_a_per_v2", w_um)
        return self._along_length("mu_cox_a_per_v2", l_um) * value / base

    def mu_cox_at(self, l_um, w_um, vds_v):
        """muCox of eqn 2a at a VDS: the mean over the sweep times the table of gm/VDS over that mean; outside
        the swept VDS the table's end column holds."""
        axis = self.noise_vds_mv
        vds_v = min(max(vds_v, axis[0] * 1e-3), axis[-1] * 1e-3)
        return self.mu_cox(l_um, w_um) * self._across("mu_cox_ratio", l_um, vds_v)

    def _width_shift(self, name, w_um):
        value, base = self._along_width(name, w_um)
        return value - base

    def vth(self, l_um, w_um=WIDTH_UM):
        return self._along_length("vth_v", l_um) + self._width_shift("width_vth_v", w_um)

    def vdssat(self, l_um, w_um=WIDTH_UM):
        return self._along_length("vdssat_v", l_um) + self._width_shift("width_vdssat_v", w_um)

    def vdssat_cdg(self, l_um, w_um=WIDTH_UM):
        return self._along_length("vdssat_cdg_v", l_um) + self._width_shift("width_vdssat_v", w_um)

    def vov(self, l_um, w_um=WIDTH_UM):
        return self._along_length("vov_v", l_um) - self._width_shift("width_vth_v", w_um)

    def gm_s(self, w_um, l_um, vds_v):
        return equations.gm_triode_s(w_um * 1e-6, l_um * 1e-6, self.mu_cox_at(l_um, w_um, vds_v), vds_v)

    def gds_s(self, w_um, l_um, vds_v):
        slope = self._along_length("gds_slope", l_um)
        line = w_um / l_um * self.mu_cox(l_um, w_um) * (self.vov(l_um, w_um) - slope * vds_v)
        return line * self._across("gds_ratio", l_um, vds_v, self.vds_mv)

    def cox(self, w_um):
        """Gate capacitance per area in F/m2 at a width: the edge fringe of a narrow gate adds to it."""
        value, base = self._along_width("width_cox_f_per_m2", w_um)
        return self["cox_f_per_m2"] * value / base

    def cgg_zero_f(self, w_um, l_um):
        """Gate capacitance at VDS = 0 with both overlaps."""
        intrinsic = self.cox(w_um) * w_um * (l_um - self["cox_dl_um"]) * 1e-12
        return intrinsic + 2 * equations.cgd_overlap_f(self["cov_f_per_m"], w_um * 1e-6)

    def cgd_model_f(self, w_um, l_um, vds_v):
        """Gate-drain capacitance seen by the drain current, eqn 2b with the VDSSAT fitted to cdg, and the overlap."""
        intrinsic = equations.cgd_triode_f(
            w_um * 1e-6, (l_um - self["cox_dl_um"]) * 1e-6, self.cox(w_um), vds_v, self.vdssat_cdg(l_um, w_um)
        )
        return intrinsic + equations.cgd_overlap_f(self["cov_f_per_m"], w_um * 1e-6)

    def cgd_ratio(self, w_um, l_um, vds_v, post_layout=False):
        """The kit model's gate-drain capacitance over cgd_model_f, trilinear in 1/W, 1/L and VDS."""
        table = "cgd_ratio_post" if post_layout else "cgd_ratio"
        if table not in self.fields:
            raise FitError(f"the {self.polarity} fit of {self.corner} has no gate-drain capacitance table")
        widths, lengths, vds = self.cgd_axes
        _inside("W", w_um, widths, "um")
        _inside("L", l_um, lengths, "um")
        _inside("VDS", vds_v * 1e3, vds, "mV")
        grid = (1 / np.asarray(widths)[::-1], 1 / np.asarray(lengths)[::-1], np.asarray(vds))
        values = np.asarray(self.fields[table])[::-1, ::-1, :]
        return float(RegularGridInterpolator(grid, values)((1 / w_um, 1 / l_um, vds_v * 1e3)))

    def cgd_f(self, w_um, l_um, vds_v, post_layout=False):
        """Gate-drain capacitance seen by the drain current: eqn 2b and the overlap, times the kit model's ratio
        to them at this width, length and VDS, for schematic devices or, with post_layout, extracted ones."""
        return self.cgd_model_f(w_um, l_um, vds_v) * self.cgd_ratio(w_um, l_um, vds_v, post_layout)

    def junction(self, vds_v):
        """Drain junction per area (F/m2), per STI perimeter PD - W (F/m) and per gate edge W (F/m)."""
        vds_mv = _inside("VDS", vds_v * 1e3, self.vds_mv, "mV")
        return tuple(float(np.interp(vds_mv, self.vds_mv, self.fields[name])) for name in PER_VDS)

    def drain_junction_f(self, w_um, ad_um2, pd_um, vds_v):
        area, sidewall, gate = self.junction(vds_v)
        return area * ad_um2 * 1e-12 + sidewall * (pd_um - w_um) * 1e-6 + gate * w_um * 1e-6

    def noise_factor(self, l_um, vds_v):
        """Channel white noise over 4kT gds in triode."""
        return self._across("noise_factor", l_um, vds_v)

    def flicker_kf(self, l_um, vds_v, w_um=WIDTH_UM):
        """Input-referred flicker noise at 1 Hz times W*L, in V2 m2."""
        value, base = self._along_width("width_flicker_kf_v2_m2", w_um)
        return self._across("flicker_kf_v2_m2", l_um, vds_v) * value / base

    def flicker_a2_per_hz(self, w_um, l_um, vds_v, frequency_hz):
        exponent = self._across("flicker_exponent", l_um, vds_v)
        gm = self.gm_s(w_um, l_um, vds_v)
        return self.flicker_kf(l_um, vds_v, w_um) * gm**2 / (w_um * l_um * 1e-12 * frequency_hz**exponent)

    def gamma_saturation(self, l_um):
        """White noise over 4kT gm at the saturation point of each length, VDSSAT plus the margin."""
        return self._along_length("gamma_saturation", l_um)


@dataclass(frozen=True)
class Fit:
    path: str
    kit: str
    vgs_v: dict
    corners: dict

    def device(self, corner, polarity):
        if corner not in self.corners:
            raise FitError(f"{self.path}: no fit for corner {corner!r}")
        if polarity not in POLARITIES:
            raise FitError(f"device {polarity!r} is not one of {', '.join(POLARITIES)}")
        return self.corners[corner]["devices"][polarity]

    def spots(self, corner, polarity):
        """The spot records of a device, as the calibration wrote them."""
        self.device(corner, polarity)
        return self.corners[corner]["spots"][polarity]


@dataclass(frozen=True)
class Spot:
    name: str
    predicted: float
    simulated: float
    tolerance: float
    absolute: bool = False

    @property
    def deviation(self):
        if self.absolute:
            return self.predicted - self.simulated
        return self.predicted / self.simulated - 1

    @property
    def share(self):
        """Deviation as a share of its tolerance; above 1 fails."""
        return abs(self.deviation) / self.tolerance

    @property
    def passed(self):
        return math.isfinite(self.share) and self.share <= 1


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise FitError(f"{where}: missing field {key!r}")
    return table[key]


def _numbers(value, shape, name, where, positive):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where}: {name} = {value!r} is not a number or a table of numbers") from None
    if isinstance(value, bool) or array.shape != shape:
        raise FitError(f"{where}: {name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{where}: {name} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise FitError(f"{where}: {name} holds a value that is not positive")
    return array.tolist() if array.ndim else float(array)


def _axis(data, key, where):
    values = _field(data, key, where)
    if not isinstance(values, list) or len(values) < 2:
        raise FitError(f"{where}: {key} must be a list of at least two numbers")
    values = _numbers(values, (len(values),), key, where, False)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise FitError(f"{where}: {key} must rise")
    return tuple(values)


def _check_saturation(fields, lengths, vdd_v, where):
    # the file keeps seven digits, so both limits allow 1 uV
    points = np.asarray(fields["saturation_vds_v"])
    margins = points - np.asarray(fields["vdssat_v"])
    ceiling = vdd_v - SUPPLY_HEADROOM_MV * 1e-3
    for length, point, margin in zip(lengths, points, margins):
        if margin < SATURATION_MARGIN_MV * 1e-3 - 1e-6:
            raise FitError(
                f"{where}: saturation_vds_v at L = {length:g} um is {margin * 1e3:.1f} mV above vdssat_v, "
                f"less than the {SATURATION_MARGIN_MV:g} mV margin"
            )
        if point > ceiling + 1e-6:
            raise FitError(f"{where}: saturation_vds_v at L = {length:g} um is {point:.4f} V, above vdd - "
                           f"{SUPPLY_HEADROOM_MV:g} mV = {ceiling:g} V")


def _spot_records(device, where):
    """The spot records of one device: every spot check exactly once, and each within its tolerance."""
    records = _field(device, "spot", where)
    if not isinstance(records, list) or not all(isinstance(record, dict) for record in records):
        raise FitError(f"{where}: spot must be a list of [[spot]] tables")
    names = [_field(record, "name", f"{where} spot {index + 1}") for index, record in enumerate(records)]
    unknown = [name for name in names if not isinstance(name, str) or name not in TOLERANCES]
    if unknown:
        raise FitError(f"{where}: spot check {unknown[0]!r} is not one of {', '.join(TOLERANCES)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FitError(f"{where}: spot check {', '.join(repeated)} is recorded more than once")
    missing = [name for name in TOLERANCES if name not in names]
    if missing:
        raise FitError(f"{where}: no record of spot check {', '.join(missing)}")
    return tuple(_spot_record(record, f"{where} spot {record['name']}") for record in records)


def _spot_record(record, where):
    name = record["name"]
    predicted, simulated, deviation, tolerance = (
        _numbers(_field(record, key, where), (), key, where, False)
        for key in ("predicted", "simulated", "deviation", "tolerance")
    )
    spot = Spot(name, predicted, simulated, tolerance, name in ABSOLUTE_SPOTS)
    if tolerance != TOLERANCES[name]:
        raise FitError(f"{where}: tolerance {tolerance:g}, but the spot check's tolerance is {TOLERANCES[name]:g}")
    if not spot.absolute and (predicted <= 0 or simulated <= 0):
        raise FitError(f"{where}: predicted {predicted:.7g} and simulated {simulated:.7g} must be positive")
    scale = max(abs(predicted), abs(simulated)) if spot.absolute else predicted / simulated
    if abs(deviation - spot.deviation) > SPOT_ROUNDING * scale:
        raise FitError(
            f"{where}: deviation {deviation:.7g} disagrees with the {spot.deviation:.7g} of predicted {predicted:.7g} "
            f"and simulated {simulated:.7g}"
        )
    if not spot.passed:
        raise FitError(f"{where}: deviation {spot.deviation:.7g} is beyond the tolerance {tolerance:g}, so the fit failed this check")
    return spot


def parse_fit(text, where="fit", required=None, vcm_v=None):
    """Read a fit file and check every corner, device, field and spot record; required defaults to the locked
    corners, and a vcm_v given must be the nmos |VGS| of the fit."""
    data = read.toml(text, where, FitError)

    kit = _field(data, "kit", where)
    if kit not in KITS:
        raise FitError(f"{where}: kit {kit!r} is not one of {', '.join(KITS)}")
    nmos_vgs = check_vgs(_numbers(_field(data, "nmos_vgs_v", where), (), "nmos_vgs_v", where, True), where)
    if vcm_v is not None and nmos_vgs != check_vgs(vcm_v, where):
        raise FitError(f"{where}: the nmos is fitted at |VGS| = {nmos_vgs:g} V, but the quad's common mode is "
                       f"{vcm_v:g} V")
    for key, value in CONDITIONS:
        stated = _numbers(_field(data, key, where), (), key, where, True)
        if stated != value:
            raise FitError(f"{where}: {key} = {stated:.7g}, but the readers of the fit are built for {value:.7g}")
    lengths = _axis(data, "lengths_um", where)
    vds = _axis(data, "vds_mv", where)
    widths = _axis(data, "widths_um", where)
    if max(lengths + widths) > MAX_SIZE_UM:
        raise FitError(f"{where}: a length or width above {MAX_SIZE_UM:g} um, the range of the lv model")
    if min(lengths) < KIT_MIN_LENGTH_UM:
        raise FitError(f"{where}: length {min(lengths):g} um is below {KIT_MIN_LENGTH_UM:g} um, the kit minimum")
    if min(widths) < KIT_MIN_WIDTH_UM:
        raise FitError(f"{where}: width {min(widths):g} um is below {KIT_MIN_WIDTH_UM:g} um, the kit minimum")
    if WIDTH_UM not in widths:
        raise FitError(f"{where}: widths_um must hold the base width {WIDTH_UM:g} um")
    noise = tuple(value for value in vds if value > 0)
    cgd_axes = tuple(_axis(data, key, where) for key in ("cgd_widths_um", "cgd_lengths_um", "cgd_vds_mv"))
    if min(cgd_axes[0]) < KIT_MIN_WIDTH_UM or min(cgd_axes[1]) < KIT_MIN_LENGTH_UM or min(cgd_axes[2]) < 0:
        raise FitError(f"{where}: a width, length or VDS of the gate-drain capacitance table is below the kit minimum or 0")
    if max(cgd_axes[0] + cgd_axes[1]) > MAX_SIZE_UM:
        raise FitError(f"{where}: a width or length of the gate-drain capacitance table is above {MAX_SIZE_UM:g} um")
    sizes = {
        "lengths": len(lengths), "widths": len(widths), "vds": len(vds), "noise_vds": len(noise),
        "cgd_widths": len(cgd_axes[0]), "cgd_lengths": len(cgd_axes[1]), "cgd_vds": len(cgd_axes[2]),
    }
    shapes = {name: tuple(sizes[axis] for axis in axes) for _, axes, names, _ in FIELD_GROUPS for name in names}

    tables = _field(data, "corner", where)
    if not isinstance(tables, dict) or not tables:
        raise FitError(f"{where}: no [corner] tables")
    if required is None:
        required = locked_corners()
    result = {}
    for corner in required:
        name = corner.name
        if name not in tables:
            raise FitError(f"{where}: no fit for corner {name!r}")
        table = tables[name]
        place = f"{where} [corner.{name}]"
        stated = (_field(table, "process", place), _field(table, "temp_c", place), _field(table, "vdd_v", place))
        if stated != (corner.process, corner.temp, corner.vdd):
            raise FitError(
                f"{place}: fitted at {stated[0]}, {stated[1]} C, {stated[2]} V, but the corner is "
                f"{corner.process}, {corner.temp:g} C, {corner.vdd:g} V"
            )
        devices, spots = {}, {}
        for polarity in POLARITIES:
            device_place = f"{place[:-1]}.{polarity}]"
            device = _field(table, polarity, place)
            fields = {
                field: _numbers(_field(device, field, device_place), shapes[field], field, device_place, field not in SIGNED)
                for field in device_fields(polarity)
            }
            _check_saturation(fields, lengths, corner.vdd, device_place)
            devices[polarity] = DeviceFit(name, polarity, corner.temp, lengths, vds, widths, fields, cgd_axes)
            spots[polarity] = _spot_records(device, device_place)
        result[name] = {"corner": corner, "devices": devices, "spots": spots}
    return Fit(where, kit, {"nmos": nmos_vgs, "pmos": PMOS_VGS_V}, result)


def read_fit(path=None, required=None, vcm_v=None):
    """A fit file, by default the committed one at the common mode vcm_v; with a path, vcm_v is checked against it."""
    if path is None:
        if vcm_v is None:
            raise FitError("no fit file and no common mode to choose one by")
        path = fit_file(vcm_v)
        if not path.is_file():
            raise FitError(f"no device fit at vcm = {vcm_v:g} V: {path} is missing; "
                           f"python -m trodequad calibrate --vcm {vcm_v:g} writes it")
    path = Path(path)
    return parse_fit(read.file_text(path, FitError), str(path), required, vcm_v)
