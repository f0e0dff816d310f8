import datetime
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from trodequad import equations
from trodequad.corners import corners as locked_corners
from trodequad.fit import (
    ABSOLUTE_SPOTS, CGD_TABLES, CONDITIONS, FIELD_GROUPS, KIT_MIN_LENGTH_UM, KIT_MIN_WIDTH_UM, LAYOUT_FLAGS,
    PMOS_VGS_V, POINT_VDS_MV, POLARITIES, START_VCM_V, SATURATION_MARGIN_MV, SUPPLY_HEADROOM_MV, TOLERANCES, WIDTH_LENGTH_UM, WIDTH_UM, DeviceFit,
    Spot, check_vgs, device_fields, fit_file, parse_fit,
)
from trodequad.sizes import MAX_SIZE_UM
from trodequad.spice import KIT, header, render, run_batch, worker_folder

COMMAND = "python -m trodequad calibrate"
TEMPLATE = "calibrate_device.sp.j2"
MAX_JOBS = 3

# sweep conditions
LENGTHS_UM = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0)
# 25 mV apart above 50 mV, where gds and the noise factor bend towards saturation at a low common mode
VDS_MV = (0.0, 10.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0, 175.0, 200.0)
WIDTHS_UM = (0.3, 0.5, 1.0, 2.0, 4.4, 10.0)
NOISE_HZ = (1e3, 1e4, 1e5, 1e6)
AC_HZ = 1e5
MIN_LENGTH_UM = 1.0

# gate-drain capacitance table of the quad's nmos; the residual Cgd1 - Cgd2 of a compensated quad
# is a few hundred aF of about 50 fF, so the grid is dense enough that interpolation stays near 0.1 %
CGD_WIDTHS_UM = (0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 4.4, 10.0)
CGD_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
CGD_VDS_MV = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 75.0, 100.0, 150.0, 200.0)
CGD_VDS_CEILING_MV = 300.0

# drain geometries of the junction sweep, (AD in um2, PD in um) at WIDTH_UM; one is mostly
# area and the other mostly perimeter, so that the split into the two is well conditioned
JUNCTIONS = ((10.0, 4.0), (0.5, 22.0))

# kit default drain of one finger: AD = W*z1, PD = 2*(W + z1)
KIT_Z1_UM = 0.34

# spot checks, at a length, width and VDS that no sweep uses
SPOT_LENGTH_UM = 3.0
SPOT_WIDTH_UM = 5.0
SPOT_VDS_MV = 120.0
SPOT_AREA_STEP_UM2 = 1.7
SPOT_PERIMETER_STEP_UM = 20.0
SPOT_FLICKER_HZ = NOISE_HZ[0]

BOLTZMANN = equations.BOLTZMANN

OP_QUANTITIES = ("gm", "gds", "vth", "vdss", "cgg", "cdg", "cgd", "cgdol", "ids")
JUNCTION_QUANTITIES = ("cjd", "cjdbot", "cjdsti", "cjdgat")
SPOT_QUANTITIES = ("gm", "gds", "vth", "vdss", "cdg", "cgdol", "cdd", "cjd")


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    lengths_um: tuple = LENGTHS_UM
    vds_mv: tuple = VDS_MV
    widths_um: tuple = WIDTHS_UM
    cgd_widths_um: tuple = CGD_WIDTHS_UM
    cgd_lengths_um: tuple = CGD_LENGTHS_UM
    cgd_vds_mv: tuple = CGD_VDS_MV
    nmos_vgs_v: float = START_VCM_V

    def vgs_v(self, polarity):
        return self.nmos_vgs_v if polarity == "nmos" else PMOS_VGS_V

    @property
    def cgd_axes(self):
        return (self.cgd_widths_um, self.cgd_lengths_um, self.cgd_vds_mv)

    @property
    def noise_vds_mv(self):
        return tuple(vds for vds in self.vds_mv if vds > 0)

    def check(self):
        try:
            check_vgs(self.nmos_vgs_v, "the sweep")
        except ValueError as error:
            raise CalibrationError(str(error)) from None
        lengths = np.asarray(self.lengths_um, dtype=float)
        widths = np.asarray(self.widths_um, dtype=float)
        for name, values in (("length", lengths), ("width", widths)):
            if values.size < 2 or np.any(np.diff(values) <= 0):
                raise CalibrationError(f"{name}s {values.tolist()} um must be at least two, rising")
            if values.max() > MAX_SIZE_UM:
                raise CalibrationError(f"{name} {values.max():g} um is above {MAX_SIZE_UM:g} um, the range of the lv model")
        if lengths.min() < MIN_LENGTH_UM:
            raise CalibrationError(f"length {lengths.min():g} um is below {MIN_LENGTH_UM:g} um, the shortest the design uses")
        if widths.min() < KIT_MIN_WIDTH_UM:
            raise CalibrationError(f"width {widths.min():g} um is below {KIT_MIN_WIDTH_UM:g} um, the kit minimum")
        if WIDTH_LENGTH_UM not in self.lengths_um or WIDTH_UM not in self.widths_um:
            raise CalibrationError(f"the sweep must hold L = {WIDTH_LENGTH_UM:g} um and W = {WIDTH_UM:g} um")
        vds = list(self.vds_mv)
        if vds != sorted(set(vds)) or 0.0 not in vds or POINT_VDS_MV not in vds or len(vds) < 4:
            raise CalibrationError(f"VDS {vds} mV must rise and hold 0 and {POINT_VDS_MV:g} mV")
        # the table is a ratio to the eqn 2b form, which the sweep's widths and lengths define
        for name, values, low, high in (
            ("width", self.cgd_widths_um, widths.min(), widths.max()),
            ("length", self.cgd_lengths_um, lengths.min(), lengths.max()),
            ("VDS", self.cgd_vds_mv, 0.0, CGD_VDS_CEILING_MV),
        ):
            values = np.asarray(values, dtype=float)
            if values.size < 2 or np.any(np.diff(values) <= 0) or values.min() < low or values.max() > high:
                raise CalibrationError(
                    f"gate-drain capacitance {name}s {values.tolist()} must be at least two, rising, within {low:g} to {high:g}"
                )
        return self


# decks and measures

def device_circuit(corner, polarity, vgs_v, junction=False):
    title = f"calibration of one sg13_lv_{polarity} at {corner.name}"
    return render(
        TEMPLATE, title=title, header=header(corner.process, corner.temp, corner.vdd).rstrip("\n"),
        width=f"{WIDTH_UM}u", length=f"{WIDTH_LENGTH_UM}u", vgs=vgs_v, polarity=polarity[0], junction=junction,
    )


def _readings(polarity, quantities):
    lines = [f"let op_{name} = @n.xdut.nsg13_lv_{polarity}[{name}]" for name in quantities]
    return lines + ["print " + " ".join(f"op_{name}" for name in quantities)]


def op_measure(polarity, quantities):
    return "\n".join(["op", *_readings(polarity, quantities)])


def _noise_lines():
    # noise and ac share the plot counter, so the noise must run before any ac in a set
    count = len(NOISE_HZ)
    lines = [f"noise v(sense) vgate dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[-1]:g}", "setplot noise1"]
    for index in range(count):
        lines += [f"let noise_{index} = onoise_spectrum[{index}]^2", f"let hz_{index} = frequency[{index}]"]
    lines.append("print " + " ".join(f"noise_{index} hz_{index}" for index in range(count)))
    return lines


def noise_measure(polarity):
    return "\n".join(["op", *_readings(polarity, ("gm", "gds")), *_noise_lines()])


def spot_measure(polarity):
    # i(vdrain) is the current out of the device's drain, so a healthy device of either type reads
    # -gm, +w*cdg, -gds and -w*cdd there, and -w*cgg in i(vgate)
    omega = 2 * math.pi * AC_HZ
    return "\n".join([
        "op", *_readings(polarity, SPOT_QUANTITIES), *_noise_lines(),
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let ac_gm = -real(i(vdrain))",
        f"let ac_cdg = imag(i(vdrain)) / {omega:.9g}",
        f"let ac_cgg = -imag(i(vgate)) / {omega:.9g}",
        "print ac_gm ac_cdg ac_cgg",
        "alter vgate ac = 0",
        "alter vdrain ac = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let ac_gds = -real(i(vdrain))",
        f"let ac_cdd = -imag(i(vdrain)) / {omega:.9g}",
        "print ac_gds ac_cdd",
    ])


def _set(length_um, width_um, vds_mv, **extra):
    values = {"l": length_um * 1e-6, "w": width_um * 1e-6, "vds": vds_mv * 1e-3}
    values.update(extra)
    return values


def _noise(result, where):
    frequencies = [result[f"hz_{index}"] for index in range(len(NOISE_HZ))]
    for frequency, expected in zip(frequencies, NOISE_HZ):
        if not math.isclose(frequency, expected, rel_tol=1e-6):
            raise CalibrationError(f"{where}: noise point at {frequency:g} Hz, expected {expected:g} Hz")
    return split_noise(NOISE_HZ, [result[f"noise_{index}"] for index in range(len(NOISE_HZ))], where)


def split_noise(frequencies, spectrum, where="noise"):
    """White level, flicker level at 1 Hz and flicker exponent of S(f) = a/f^ef + b.

    The two lowest points give the flicker part and the highest the white part; the
    split is repeated until the white level settles.
    """
    spectrum = [float(value) for value in spectrum]
    if any(not math.isfinite(value) or value <= 0 for value in spectrum):
        raise CalibrationError(f"{where}: noise spectrum {spectrum} is not positive")
    low, high, top = frequencies[0], frequencies[1], frequencies[-1]
    white = spectrum[-1]
    for _ in range(50):
        flicker_low, flicker_high = spectrum[0] - white, spectrum[1] - white
        if flicker_low <= 0 or flicker_high <= 0:
            raise CalibrationError(f"{where}: no flicker noise above the white level {white:.3e} at {low:g} and {high:g} Hz")
        exponent = math.log(flicker_low / flicker_high) / math.log(high / low)
        level = flicker_low * low**exponent
        settled = spectrum[-1] - level / top**exponent
        if settled <= 0:
            raise CalibrationError(f"{where}: flicker noise covers the white level at {top:g} Hz")
        if abs(settled - white) <= 1e-12 * white:
            return settled, level, exponent
        white = settled
    raise CalibrationError(f"{where}: white and flicker noise did not separate")


NOISE_FIGURES = tuple(f"{kind}_{index}" for index in range(len(NOISE_HZ)) for kind in ("noise", "hz"))
SPOT_FIGURES = (
    tuple(f"op_{name}" for name in SPOT_QUANTITIES) + NOISE_FIGURES + ("ac_gm", "ac_cdg", "ac_cgg", "ac_gds", "ac_cdd")
)


def _batch(circuit, sets, measure, folder, name, figures):
    """run_batch, then a check that every set printed every figure that the fit reads."""
    results = run_batch(circuit, sets, measure, folder, name)
    for index, result in enumerate(results):
        missing = [figure for figure in figures if figure not in result]
        if missing:
            raise CalibrationError(f"{Path(folder) / name}.sp: parameter set {index} printed no {', '.join(missing)}")
    return results


def saturation_vds_mv(vdssat_v, vdd_v, where):
    """Drain voltage of a noise point in saturation: the model's VDSSAT plus a margin, kept below the supply."""
    if not (math.isfinite(vdssat_v) and vdssat_v > 0):
        raise CalibrationError(f"{where}: VDSSAT {vdssat_v!r} V is not usable for a saturation point")
    vds_mv = vdssat_v * 1e3 + SATURATION_MARGIN_MV
    ceiling_mv = vdd_v * 1e3 - SUPPLY_HEADROOM_MV
    if vds_mv > ceiling_mv:
        raise CalibrationError(
            f"{where}: no saturation point, VDSSAT {vdssat_v:.4f} V + {SATURATION_MARGIN_MV:g} mV is above "
            f"vdd - {SUPPLY_HEADROOM_MV:g} mV = {ceiling_mv * 1e-3:g} V"
        )
    return vds_mv


def measure_device(corner, polarity, sweep, folder):
    """Run every sweep of one device type at one corner and return the raw results."""
    folder = Path(folder)
    circuit = device_circuit(corner, polarity, sweep.vgs_v(polarity))
    op = op_measure(polarity, OP_QUANTITIES)
    op_figures = tuple(f"op_{name}" for name in OP_QUANTITIES)

    triode_sets = [_set(length, WIDTH_UM, vds) for length in sweep.lengths_um for vds in sweep.vds_mv]
    triode = _batch(circuit, triode_sets, op, folder, "triode", op_figures)

    width_sets = [_set(WIDTH_LENGTH_UM, width, vds) for width in sweep.widths_um for vds in (0.0, POINT_VDS_MV)]
    width = _batch(circuit, width_sets, op, folder, "width", op_figures)

    junction_sets = [
        _set(WIDTH_LENGTH_UM, WIDTH_UM, vds, area=area * 1e-12, perimeter=perimeter * 1e-6)
        for area, perimeter in JUNCTIONS for vds in sweep.vds_mv
    ]
    junction = _batch(
        device_circuit(corner, polarity, sweep.vgs_v(polarity), junction=True), junction_sets, op_measure(polarity, JUNCTION_QUANTITIES),
        folder, "junction", tuple(f"op_{name}" for name in JUNCTION_QUANTITIES),
    )

    # saturation point of each length from the VDSSAT of its triode run
    point = list(sweep.vds_mv).index(POINT_VDS_MV)
    saturation = [
        saturation_vds_mv(triode[index * len(sweep.vds_mv) + point]["op_vdss"], corner.vdd,
                          f"{corner.name} {polarity} at L = {length:g} um")
        for index, length in enumerate(sweep.lengths_um)
    ]

    noise_sets = [_set(length, WIDTH_UM, vds) for length in sweep.lengths_um for vds in sweep.noise_vds_mv]
    noise_sets += [_set(length, WIDTH_UM, vds) for length, vds in zip(sweep.lengths_um, saturation)]
    noise_sets += [_set(WIDTH_LENGTH_UM, width, POINT_VDS_MV) for width in sweep.widths_um]
    noise = _batch(circuit, noise_sets, noise_measure(polarity), folder, "noise", ("op_gm", "op_gds") + NOISE_FIGURES)

    cgd = measure_cgd(circuit, polarity, sweep, folder)
    return {
        "triode": triode, "width": width, "junction": junction, "noise": noise, "saturation_vds_mv": saturation, "cgd": cgd,
    }


def measure_cgd(circuit, polarity, sweep, folder):
    """cdg + cgdol over the table's widths, lengths and VDS, for each setting of the pre_layout flag, in F."""
    widths, lengths, vds = sweep.cgd_axes
    tables = {}
    for table, flag in LAYOUT_FLAGS.items():
        sets = [_set(l, w, v, pre_layout=flag) for w in widths for l in lengths for v in vds]
        results = _batch(circuit, sets, op_measure(polarity, ("cdg", "cgdol")), folder, table, ("op_cdg", "op_cgdol"))
        values = np.array([result["op_cdg"] + result["op_cgdol"] for result in results])
        tables[table] = values.reshape(len(widths), len(lengths), len(vds))
    return tables


# readings that the spot checks take from each AC run, every one positive for a device sensed the right way round
AC_READINGS = {
    "zero": ("ac_cgg",), "triode": ("ac_gm", "ac_gds", "ac_cdg", "ac_cdd"), "post_layout": ("ac_cdg",), "drains": ("ac_cdd",),
}


def check_ac_signs(raw, where):
    for run, names in AC_READINGS.items():
        results = raw[run] if isinstance(raw[run], (list, tuple)) else [raw[run]]
        for result in results:
            for name in names:
                if not result[name] > 0:
                    raise CalibrationError(
                        f"{where}: {name} = {result[name]:.4g} in the {run} run has the wrong sign, so the AC sense is swapped"
                    )
    return raw


def measure_spot(corner, polarity, folder, device, vgs_v):
    """Direct simulations at the spot point: the kit geometry at VDS = 0, the spot VDS and saturation, three explicit
    drains, and the spot VDS with the post-layout flag."""
    folder = Path(folder)
    where = f"{corner.name} {polarity} spot"
    saturation = saturation_vds_mv(device.vdssat(SPOT_LENGTH_UM, SPOT_WIDTH_UM), corner.vdd, where)
    sets = [_set(SPOT_LENGTH_UM, SPOT_WIDTH_UM, vds) for vds in (0.0, SPOT_VDS_MV, saturation)]
    sets.append(_set(SPOT_LENGTH_UM, SPOT_WIDTH_UM, SPOT_VDS_MV, pre_layout=0))
    kit = _batch(device_circuit(corner, polarity, vgs_v), sets, spot_measure(polarity), folder, "spot", SPOT_FIGURES)

    area, perimeter = kit_drain_um(SPOT_WIDTH_UM)
    drains = [
        (area, perimeter),
        (area + SPOT_AREA_STEP_UM2, perimeter),
        (area, perimeter + SPOT_PERIMETER_STEP_UM),
    ]
    sets = [
        _set(SPOT_LENGTH_UM, SPOT_WIDTH_UM, SPOT_VDS_MV, area=a * 1e-12, perimeter=p * 1e-6) for a, p in drains
    ]
    explicit = _batch(
        device_circuit(corner, polarity, vgs_v, junction=True), sets, spot_measure(polarity), folder, "spot_junction",
        SPOT_FIGURES,
    )
    raw = {
        "zero": kit[0], "triode": kit[1], "saturation": kit[2], "post_layout": kit[3], "drains": explicit,
        "saturation_vds_mv": saturation,
    }
    return check_ac_signs(raw, where)


def kit_drain_um(width_um):
    return width_um * KIT_Z1_UM, 2 * (width_um + KIT_Z1_UM)


# fits

def _finite_all(name, values):
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise CalibrationError(f"{name}: fit gave a value that is not finite ({array.tolist()})")
    return array


def fit_device(corner, polarity, sweep, raw):
    """Fitted parameters of one device type at one corner, as plain numbers and lists."""
    where = f"{corner.name} {polarity}"
    lengths = np.asarray(sweep.lengths_um)
    vds = np.asarray(sweep.vds_mv) * 1e-3
    noise_vds = np.asarray(sweep.noise_vds_mv) * 1e-3
    widths = np.asarray(sweep.widths_um)
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)

    triode = np.asarray(raw["triode"], dtype=object).reshape(len(lengths), len(vds))

    def table(rows, key):
        return np.array([[result[f"op_{key}"] for result in row] for row in rows])

    gm, gds = table(triode, "gm"), table(triode, "gds")
    cgg, cdg, cgd = table(triode, "cgg"), table(triode, "cdg"), table(triode, "cgd")
    on = vds > 0
    point = list(sweep.vds_mv).index(POINT_VDS_MV)

    # mu cox per length, the mean of gm / ((W/L) VDS) over the sweep, so that its relative error is least
    # and the table of gm/VDS over that mean at each VDS, which falls with VDS at a low common mode
    mu_cox, mu_residual, mu_ratio = [], [], []
    for row, length in zip(gm, lengths):
        ratios = row[on] / (WIDTH_UM / length * vds[on])
        mu_cox.append(float(np.mean(ratios)))
        mu_residual.append(float(np.max(np.abs(ratios / np.mean(ratios) - 1))))
        mu_ratio.append([float(value) for value in ratios / np.mean(ratios)])

    # gds = (W/L) mu cox (vov - slope VDS), times the table of the simulated gds over that line, which
    # bends below it as VDS nears VDSSAT
    vov, gds_slope, gds_residual, gds_ratio = [], [], [], []
    for row, length, kp in zip(gds, lengths, mu_cox):
        scaled = row / (WIDTH_UM / length * kp)
        slope, intercept = np.polyfit(vds, scaled, 1)
        vov.append(float(intercept))
        gds_slope.append(float(-slope))
        gds_residual.append(float(np.max(np.abs((intercept + slope * vds) / scaled - 1))))
        gds_ratio.append([float(value) for value in scaled / (intercept + slope * vds)])

    # cox and length offset from cgg at VDS = 0
    cgg_zero = cgg[:, 0]
    slope, intercept = np.polyfit(lengths * 1e-6, cgg_zero, 1)
    cox = slope / (WIDTH_UM * 1e-6)
    dl_um = -intercept / slope * 1e6
    cox_residual = float(np.max(np.abs(cox * WIDTH_UM * 1e-6 * (lengths - dl_um) * 1e-6 / cgg_zero - 1)))

    vth = table(triode, "vth")[:, point]
    vdssat = table(triode, "vdss")[:, point]

    # eqn 2b holds for cgd (gate charge), while the drain current sees cdg, which falls
    # more slowly with VDS; a second VDSSAT fits eqn 2b to cdg for the phase of the quad
    vdssat_cdg, cdg_residual, cdg_model_residual, cgd_model_residual = [], [], [], []
    for index, (length, model_vdssat) in enumerate(zip(lengths, vdssat)):
        effective = (length - dl_um) * 1e-6
        if model_vdssat <= vds.max():
            raise CalibrationError(f"{where}: VDSSAT {model_vdssat:.3f} V at L = {length:g} um is inside the VDS sweep")

        def mismatch(candidate, row, effective=effective):
            predicted = equations.cgd_triode_f(WIDTH_UM * 1e-6, effective, cox, vds[on], candidate)
            return predicted / row[on] - 1

        best = minimize_scalar(
            lambda v: float(np.sum(mismatch(v, cdg[index]) ** 2)), bounds=(vds.max() * 1.01, 5.0),
            method="bounded", options={"xatol": 1e-6},
        )
        if not best.success or best.x > 4.9:
            raise CalibrationError(f"{where}: no VDSSAT fits eqn 2b to cdg at L = {length:g} um")
        vdssat_cdg.append(float(best.x))
        cdg_residual.append(float(np.max(np.abs(mismatch(best.x, cdg[index])))))
        cdg_model_residual.append(float(np.max(np.abs(mismatch(model_vdssat, cdg[index])))))
        cgd_model_residual.append(float(np.max(np.abs(mismatch(model_vdssat, cgd[index])))))

    # width dependence at WIDTH_LENGTH_UM
    width_rows = np.asarray(raw["width"], dtype=object).reshape(len(widths), 2)
    width_mu_cox = [row[1]["op_gm"] / (width / WIDTH_LENGTH_UM * POINT_VDS_MV * 1e-3) for row, width in zip(width_rows, widths)]
    width_vth = [row[1]["op_vth"] for row in width_rows]
    width_vdssat = [row[1]["op_vdss"] for row in width_rows]
    width_cov = [row[1]["op_cgdol"] / (width * 1e-6) for row, width in zip(width_rows, widths)]
    width_cox = [
        row[0]["op_cgg"] / (width * 1e-6 * (WIDTH_LENGTH_UM - dl_um) * 1e-6) for row, width in zip(width_rows, widths)
    ]
    cov = triode[list(lengths).index(WIDTH_LENGTH_UM), point]["op_cgdol"] / (WIDTH_UM * 1e-6)

    # junction per area, per STI perimeter (PD - W) and per gate edge (W), from two drains
    junctions = np.asarray(raw["junction"], dtype=object).reshape(len(JUNCTIONS), len(vds))
    system = np.array([[area * 1e-12, (perimeter - WIDTH_UM) * 1e-6] for area, perimeter in JUNCTIONS])
    junction_area, junction_sidewall, junction_gate = [], [], []
    for column in range(len(vds)):
        results = junctions[:, column]
        gate = [result["op_cjdgat"] / (WIDTH_UM * 1e-6) for result in results]
        rest = [result["op_cjd"] - result["op_cjdgat"] for result in results]
        area, sidewall = np.linalg.solve(system, rest)
        junction_area.append(float(area))
        junction_sidewall.append(float(sidewall))
        junction_gate.append(float(np.mean(gate)))

    # noise
    noise = raw["noise"]
    count = len(lengths) * len(noise_vds)
    triode_noise = np.asarray(noise[:count], dtype=object).reshape(len(lengths), len(noise_vds))
    saturation_noise = noise[count:count + len(lengths)]
    width_noise = noise[count + len(lengths):]

    noise_factor, noise_factor_gds0, kf, exponent, corner_hz = [], [], [], [], []
    for index, length in enumerate(lengths):
        rows = [[], [], [], [], []]
        for column, drain in enumerate(noise_vds):
            result = triode_noise[index, column]
            white, level, slope = _noise(result, f"{where} noise at L = {length:g} um, VDS = {drain * 1e3:g} mV")
            rows[0].append(white / (kt4 * result["op_gds"]))
            rows[1].append(white / (kt4 * gds[index, 0]))
            rows[2].append(level * WIDTH_UM * length * 1e-12 / result["op_gm"] ** 2)
            rows[3].append(slope)
            rows[4].append((level / white) ** (1 / slope))
        for target, row in zip((noise_factor, noise_factor_gds0, kf, exponent, corner_hz), rows):
            target.append(row)

    saturation_vds = np.asarray(raw["saturation_vds_mv"], dtype=float) * 1e-3
    if saturation_vds.shape != lengths.shape:
        raise CalibrationError(f"{where}: {saturation_vds.size} saturation points for {lengths.size} lengths")
    gamma = []
    for result, length in zip(saturation_noise, lengths):
        white, _, _ = _noise(result, f"{where} noise at L = {length:g} um in saturation")
        gamma.append(white / (kt4 * result["op_gm"]))

    width_kf = []
    for result, width in zip(width_noise, widths):
        _, level, _ = _noise(result, f"{where} noise at W = {width:g} um")
        width_kf.append(level * width * WIDTH_LENGTH_UM * 1e-12 / result["op_gm"] ** 2)

    fields = {
        "mu_cox_a_per_v2": mu_cox,
        "mu_cox_residual": mu_residual,
        "mu_cox_ratio": mu_ratio,
        "vth_v": vth,
        "vdssat_v": vdssat,
        "vov_v": vov,
        "gds_slope": gds_slope,
        "gds_residual": gds_residual,
        "gds_ratio": gds_ratio,
        "vdssat_cdg_v": vdssat_cdg,
        "cdg_residual": cdg_residual,
        "cdg_model_vdssat_residual": cdg_model_residual,
        "cgd_model_vdssat_residual": cgd_model_residual,
        "cox_f_per_m2": cox,
        "cox_dl_um": dl_um,
        "cox_residual": cox_residual,
        "cov_f_per_m": cov,
        "width_mu_cox_a_per_v2": width_mu_cox,
        "width_vth_v": width_vth,
        "width_vdssat_v": width_vdssat,
        "width_cov_f_per_m": width_cov,
        "width_cox_f_per_m2": width_cox,
        "width_flicker_kf_v2_m2": width_kf,
        "junction_area_f_per_m2": junction_area,
        "junction_sidewall_f_per_m": junction_sidewall,
        "junction_gate_f_per_m": junction_gate,
        "noise_factor": noise_factor,
        "noise_factor_gds0": noise_factor_gds0,
        "flicker_kf_v2_m2": kf,
        "flicker_exponent": exponent,
        "flicker_corner_hz": corner_hz,
        "gamma_saturation": gamma,
        "saturation_vds_v": saturation_vds,
    }

    # the kit model's cdg + cgdol over the eqn 2b form of the fields above
    widths, lengths, vds = sweep.cgd_axes
    model = DeviceFit(corner.name, polarity, corner.temp, sweep.lengths_um, sweep.vds_mv, sweep.widths_um,
                      {name: _plain(name, value, where) for name, value in fields.items()})
    form = np.array([[[model.cgd_model_f(w, l, v * 1e-3) for v in vds] for l in lengths] for w in widths])
    for table in CGD_TABLES:
        measured = np.asarray(raw["cgd"][table], dtype=float)
        if measured.shape != form.shape:
            raise CalibrationError(f"{where}: {table} has shape {measured.shape}, expected {form.shape}")
        fields[table] = measured / form
    return {name: _plain(name, value, where) for name, value in fields.items()}


def _plain(name, value, where):
    array = _finite_all(f"{where} {name}", value)
    return float(array) if array.ndim == 0 else array.tolist()


# spot checks

def _spot(name, predicted, simulated):
    for label, value in (("predicted", predicted), ("simulated", simulated)):
        if not math.isfinite(value) or (name not in ABSOLUTE_SPOTS and value <= 0):
            raise CalibrationError(f"spot check {name}: {label} value {value!r} is not usable")
    return Spot(name, float(predicted), float(simulated), TOLERANCES[name], absolute=name in ABSOLUTE_SPOTS)


def spot_checks(device, raw, temp_c):
    """Compare the fit with the direct simulations of measure_spot."""
    w, l, vds = SPOT_WIDTH_UM, SPOT_LENGTH_UM, SPOT_VDS_MV * 1e-3
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    zero, triode, saturation = raw["zero"], raw["triode"], raw["saturation"]
    base, wider, longer = raw["drains"]
    where = f"{device.corner} {device.polarity} spot"

    white, _, _ = _noise(triode, where)
    saturation_white, _, _ = _noise(saturation, f"{where} in saturation")
    area, perimeter = kit_drain_um(w)
    junction_simulated = triode["ac_cdd"] - triode["op_cdd"] - triode["op_cgdol"]
    flicker_predicted = device.flicker_a2_per_hz(w, l, vds, SPOT_FLICKER_HZ) + equations.channel_noise_a2_per_hz(
        device.gds_s(w, l, vds), device.noise_factor(l, vds), temp_c
    )

    return [
        _spot("mu_cox", device.gm_s(w, l, vds), triode["ac_gm"]),
        _spot("gds", device.gds_s(w, l, vds), triode["ac_gds"]),
        _spot("vth", device.vth(l, w), triode["op_vth"]),
        _spot("vdssat", device.vdssat(l, w), triode["op_vdss"]),
        _spot("cox", device.cgg_zero_f(w, l), zero["ac_cgg"]),
        _spot("cgd", device.cgd_f(w, l, vds), triode["ac_cdg"]),
        _spot("cgd_post", device.cgd_f(w, l, vds, post_layout=True), raw["post_layout"]["ac_cdg"]),
        _spot("cov", equations.cgd_overlap_f(device["cov_f_per_m"], w * 1e-6), triode["ac_cdg"] - triode["op_cdg"]),
        _spot("junction_area", device.junction(vds)[0] * SPOT_AREA_STEP_UM2 * 1e-12, wider["ac_cdd"] - base["ac_cdd"]),
        _spot("junction_sidewall", device.junction(vds)[1] * SPOT_PERIMETER_STEP_UM * 1e-6, longer["ac_cdd"] - base["ac_cdd"]),
        _spot("junction_total", device.drain_junction_f(w, area, perimeter, vds), junction_simulated),
        _spot("noise_factor", device.noise_factor(l, vds), white / (kt4 * triode["op_gds"])),
        _spot("flicker", flicker_predicted, triode["noise_0"]),
        _spot("gamma_saturation", device.gamma_saturation(l), saturation_white / (kt4 * saturation["op_gm"])),
    ]


def worst_spot(spots):
    """The spot check that uses the largest share of its tolerance."""
    if not spots:
        raise CalibrationError("no spot checks to judge")
    return max(spots, key=lambda spot: spot.share)


# the whole calibration

def calibrate_device(corner, polarity, sweep=None, folder=None):
    """Measure, fit and spot-check one device type at one corner; returns (DeviceFit, spots)."""
    sweep = (sweep or Sweep()).check()
    folder = Path(folder) if folder else worker_folder(f"calibrate-vcm{sweep.nmos_vgs_v:g}-{corner.name}-{polarity}")
    fields = fit_device(corner, polarity, sweep, measure_device(corner, polarity, sweep, folder))
    device = DeviceFit(corner.name, polarity, corner.temp, sweep.lengths_um, sweep.vds_mv, sweep.widths_um, fields,
                       sweep.cgd_axes)
    return device, spot_checks(device, measure_spot(corner, polarity, folder, device, sweep.vgs_v(polarity)), corner.temp)


def _toml_number(value, digits=7):
    if not math.isfinite(value):
        raise CalibrationError(f"cannot write {value!r} to a fit file")
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    return _toml_number(float(value))


def _toml_nested(value, indent="", digits=7):
    """A number, a list on one line, or a table of lists with one innermost list a line."""
    if not (isinstance(value, list) and value and isinstance(value[0], list)):
        if isinstance(value, list):
            return "[" + ", ".join(_toml_number(float(item), digits) for item in value) + "]"
        return _toml_value(value)
    inner = indent + "  "
    rows = "".join(f"{inner}{_toml_nested(row, inner, digits)},\n" for row in value)
    return f"[\n{rows}{indent}]"


def format_fit(results, sweep, date, elapsed_s):
    """Text of the fit file; results pairs each corner with {polarity: (DeviceFit, spots)}."""
    lines = [
        f"# written by {COMMAND} --vcm {sweep.nmos_vgs_v:g} on {date}, in {elapsed_s:.0f} s; regenerate it rather than edit it",
        f"# single sg13_lv devices at |VGS| = {sweep.nmos_vgs_v:g} V (nmos) and {PMOS_VGS_V:g} V (pmos), nmos source and "
        "bulk at ground, pmos source and bulk at vdd",
        f"# per-length tables at W = {WIDTH_UM:g} um, per-width tables at L = {WIDTH_LENGTH_UM:g} um and VDS = {POINT_VDS_MV:g} mV",
        f"# gamma_saturation at VDSSAT + {SATURATION_MARGIN_MV:g} mV of each length, the VDS in saturation_vds_v",
        "",
        f'kit = "{KIT}"',
        f"nmos_vgs_v = {_toml_number(sweep.nmos_vgs_v)}",
        *(f"{key} = {_toml_number(value)}" for key, value in CONDITIONS),
        f"lengths_um = {_toml_value(sweep.lengths_um)}",
        f"vds_mv = {_toml_value(sweep.vds_mv)}",
        f"widths_um = {_toml_value(sweep.widths_um)}",
        f"cgd_widths_um = {_toml_value(sweep.cgd_widths_um)}",
        f"cgd_lengths_um = {_toml_value(sweep.cgd_lengths_um)}",
        f"cgd_vds_mv = {_toml_value(sweep.cgd_vds_mv)}",
    ]
    for (corner, devices) in results:
        lines += [
            "",
            f"[corner.{corner.name}]",
            f'process = "{corner.process}"',
            f"temp_c = {_toml_number(corner.temp)}",
            f"vdd_v = {_toml_number(corner.vdd)}",
        ]
        for polarity in POLARITIES:
            device, spots = devices[polarity]
            lines += ["", f"[corner.{corner.name}.{polarity}]"]
            for label, _, names, polarities in FIELD_GROUPS:
                if polarity not in polarities:
                    continue
                lines.append(f"# {label}")
                for name in names:
                    # the ratio tables keep six digits, a resolution of 1e-5 where they lie near 1
                    digits = 6 if name in CGD_TABLES else 7
                    lines.append(f"{name} = {_toml_nested(device[name], digits=digits)}")
            for spot in spots:
                lines += [
                    "",
                    f"[[corner.{corner.name}.{polarity}.spot]]",
                    f'name = "{spot.name}"',
                    f"predicted = {_toml_number(spot.predicted)}",
                    f"simulated = {_toml_number(spot.simulated)}",
                    f"deviation = {_toml_number(spot.deviation)}",
                    f"tolerance = {_toml_number(spot.tolerance)}",
                ]
    return "\n".join(lines) + "\n"


def run_calibration(selected, sweep=None, jobs=MAX_JOBS):
    """Calibrate both device types at each selected corner, at most MAX_JOBS ngspice processes at once."""
    if not 1 <= jobs <= MAX_JOBS:
        raise CalibrationError(f"jobs = {jobs} must be 1 to {MAX_JOBS}")
    sweep = (sweep or Sweep()).check()
    tasks = [(corner, polarity) for corner in selected for polarity in POLARITIES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(calibrate_device, corner, polarity, sweep) for corner, polarity in tasks]
        outcomes = [future.result() for future in futures]
    results = []
    for corner in selected:
        devices = {polarity: outcome for (task, polarity), outcome in zip(tasks, outcomes) if task == corner}
        results.append((corner, devices))
    return results


def summary(results):
    """Markdown tables of the main figures and the spot checks."""
    lines = [
        "| corner | device | µCox at 4 um (uA/V2) | Vth (V) | VDSSAT (V) | Cox (fF/um2) | Cov' (fF/um) "
        "| Cj (fF/um2) | Cjsw (fF/um) | Cj gate (fF/um) | noise factor | KF (1e-22 V2 m2) | gamma sat |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, devices in results:
        for polarity in POLARITIES:
            device, _ = devices[polarity]
            point = POINT_VDS_MV * 1e-3
            area, sidewall, gate = device.junction(point)
            lines.append(
                f"| {corner.name} | {polarity} | {device.mu_cox(4.0) * 1e6:.1f} | {device.vth(4.0):.3f} "
                f"| {device.vdssat(4.0):.3f} | {device['cox_f_per_m2'] * 1e3:.2f} | {device['cov_f_per_m'] * 1e9:.3f} "
                f"| {area * 1e3:.3f} | {sidewall * 1e9:.4f} | {gate * 1e9:.4f} | {device.noise_factor(4.0, point):.3f} "
                f"| {device.flicker_kf(4.0, point) * 1e22:.2f} | {device.gamma_saturation(4.0):.3f} |"
            )
    lines += ["", "| corner | device | spot check | predicted | simulated | deviation | tolerance |", "|---|---|---|---|---|---|---|"]
    for corner, devices in results:
        for polarity in POLARITIES:
            for spot in devices[polarity][1]:
                unit = " V" if spot.absolute else ""
                deviation = f"{spot.deviation * 1e3:+.1f} mV" if spot.absolute else f"{spot.deviation * 100:+.2f} %"
                tolerance = f"{spot.tolerance * 1e3:.0f} mV" if spot.absolute else f"{spot.tolerance * 100:g} %"
                lines.append(
                    f"| {corner.name} | {polarity} | {spot.name} | {spot.predicted:.4g}{unit} | {spot.simulated:.4g}{unit} "
                    f"| {deviation} | {tolerance} |"
                )
    return "\n".join(lines)


def command(out=None, names=None, jobs=MAX_JOBS, vcm_v=START_VCM_V):
    """Run the calibration at the nmos |VGS| vcm_v, print its tables and write the fit when every spot check passes;
    out defaults to the committed fit of that common mode."""
    try:
        committed = fit_file(vcm_v)
    except ValueError as error:
        raise CalibrationError(str(error)) from None
    out = committed if out is None else out
    available = locked_corners()
    if names:
        known = {corner.name: corner for corner in available}
        missing = [name for name in names if name not in known]
        if missing:
            raise CalibrationError(f"corner {', '.join(missing)} is not in the limits file ({', '.join(known)})")
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise CalibrationError(f"corner {', '.join(repeated)} is given more than once")
        selected = [known[name] for name in names]
    else:
        selected = available

    # the committed fit must hold every corner, or the readers of the fit refuse it
    if len(selected) < len(available) and Path(out).resolve() == committed.resolve():
        raise CalibrationError(
            f"{len(selected)} of {len(available)} corners would overwrite the committed fit {out}; give --out for a partial fit"
        )

    start = time.perf_counter()
    sweep = Sweep(nmos_vgs_v=vcm_v)
    results = run_calibration(selected, sweep, jobs=jobs)
    elapsed = time.perf_counter() - start
    print(summary(results))
    processes = "1 ngspice process" if jobs == 1 else f"{jobs} ngspice processes at most"
    print(f"\n{len(selected)} corners, 2 device types, {processes}: {elapsed:.1f} s")
    worst = [(corner.name, polarity, worst_spot(devices[polarity][1])) for corner, devices in results for polarity in POLARITIES]
    name, polarity, spot = max(worst, key=lambda entry: entry[2].share)
    print(f"closest spot check: {name} {polarity} {spot.name}, {100 * spot.share:.0f} % of its tolerance")

    failed = [
        f"{corner.name} {polarity} {spot.name}"
        for corner, devices in results for polarity in POLARITIES for spot in devices[polarity][1] if not spot.passed
    ]
    if failed:
        raise CalibrationError(f"spot checks outside their tolerance, fit not written: {', '.join(failed)}")
    text = format_fit(results, sweep, datetime.date.today().isoformat(), elapsed)
    parse_fit(text, str(out), selected, vcm_v)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"wrote {out}")
    return results
