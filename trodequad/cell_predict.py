"""The integrator's devices other than the quad run in saturation, the booster pair in weak and the
cascodes in moderate inversion, where the fit has no table. Their gm follows the EKV interpolation
from the fit's muCox, with the fit's gds_slope as the slope factor n (the n of the triode current
(W/L) muCox (Vov VDS - n VDS^2/2)). Their white noise is the fit's gamma_saturation, lowered
towards weak inversion by saturation_noise_factor, and their flicker the fit's KF carried to
VDSSAT. A length or finger outside the fit (the pair at 0.3 um, the cascodes at 0.5 um) is held
at the fit's edge, and mirror currents follow W/L alone.

Left out: the booster's output resistance and the current that its folding nodes lose to the
sinks and the pair (about 9 % of the pair's gm in ngspice at tt), so the booster reads fast and
f1deg high; channel-length modulation in the mirrors; the junctions of the drain node.
"""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from trodequad import equations
from trodequad.predict import LIMIT, NOISE_HZ, PredictionError, deviation, predict_quad
from trodequad.sizing.cell_start import CAP_AREA_F_PER_UM2, CAP_EDGE_F_PER_UM
from trodequad.sizing.start import GM_TARGET_S, Start, tuned_vds
from trodequad.spice import SpiceError, cells_include, deck_text, run

CELL_BENCHES = ("gm", "noise", "supply")
JOBS = 3

# the gm bench's sweep ends at 100 MHz and reports its end when the phase never departs 1 degree
SWEEP_END_HZ = 100e6
SWEEP_START_HZ = 10e3
# the cell's bias diode is two bias units, and every copy is one unit
BIAS_DIODE_UNITS = 2
NOISE_GROUPS = ("quad", "boosters", "loads", "cmfb", "bias")


def _clamp(value, axis):
    return min(max(value, axis[0]), axis[-1])


def slope_factor(device, l_um):
    """The fit's gds_slope at a length, linear in 1/L as the fit's other length tables are read."""
    inverse = 1 / np.asarray(device.lengths_um)[::-1]
    return float(np.interp(1 / _clamp(l_um, device.lengths_um), inverse, np.asarray(device["gds_slope"])[::-1]))


class Saturated:
    """A device of a sizes part in saturation at a drain current, at one corner of the fit."""

    def __init__(self, device, part, current_a, temp_c):
        self.part = part
        self.temp_c = temp_c
        self.length_um = _clamp(part.l_um, device.lengths_um)
        self.width_um = _clamp(part.finger_um, device.widths_um)
        self.slope = slope_factor(device, self.length_um)
        self.mu_cox = device.mu_cox(self.length_um, self.width_um)
        self.w_over_l = part.w_um / part.l_um
        self.ic = equations.inversion_coefficient(current_a, self.slope, self.mu_cox, self.w_over_l, temp_c)
        self.gm_s = equations.saturation_gm_s(current_a, self.slope, self.mu_cox, self.w_over_l, temp_c)
        self.gmb_s = (self.slope - 1) * self.gm_s
        self.factor = equations.saturation_noise_factor(device.gamma_saturation(self.length_um), self.ic)
        self.kf = saturation_kf(device, self.length_um, self.width_um)
        self.area_m2 = part.w_um * part.l_um * 1e-12
        self.cox = device.cox(self.width_um)
        self.cov = device["cov_f_per_m"]
        self.dl_um = device["cox_dl_um"]

    def noise_a2_per_hz(self, frequency_hz=NOISE_HZ):
        return equations.saturation_noise_a2_per_hz(self.gm_s, self.factor, self.kf, self.area_m2, frequency_hz,
                                                    temp_c=self.temp_c)

    def source_gate_f(self):
        """Gate-source capacitance: the intrinsic part by the source's inversion charge q = (sqrt(1 + 4 IC) - 1)/2,
        (2/3) Cox W L q/(1 + q), so 2/3 of the gate in strong inversion and little in weak, and the overlap."""
        charge = (math.sqrt(1 + 4 * self.ic) - 1) / 2
        intrinsic = self.cox * self.part.w_um * max(self.part.l_um - self.dl_um, 0) * 1e-12
        return 2 / 3 * intrinsic * charge / (1 + charge) + self.overlap_f()

    def gate_f(self):
        return self.source_gate_f() + self.overlap_f()

    def overlap_f(self):
        return self.cov * self.part.w_um * 1e-6

def inverted_gate_f(device, part):
    """Gate capacitance of a device with its channel inverted and no current, as an nmos capacitor."""
    width = _clamp(part.finger_um, device.widths_um)
    intrinsic = device.cox(width) * part.w_um * max(part.l_um - device["cox_dl_um"], 0) * 1e-12
    return intrinsic + 2 * device["cov_f_per_m"] * part.w_um * 1e-6

    def overlap_f(self):
        return self.cov * self.part.w_um * 1e-6


def saturation_kf(device, l_um, w_um):
    """KF of a saturated device: the fit's triode KF, which falls as VDS lowers the channel charge, carried
    linearly from its last two VDS points to VDSSAT, where the charge at the drain is gone."""
    last, previous = (vds * 1e-3 for vds in device.noise_vds_mv[-1:-3:-1])
    high, low = (device.flicker_kf(l_um, vds, w_um) for vds in (last, previous))
    kf = high + (high - low) / (last - previous) * (device.vdssat(l_um, w_um) - last)
    return max(kf, 0.0)


def _w_over_l(part):
    return part.w_um / part.l_um


# bias currents from the ratios of the sizes file

def bias_currents(sizes):
    """Currents that ibias and the mirror ratios set, in A; the side and load currents follow from quad_point."""
    devices, booster = sizes.devices, sizes.booster
    unit = _w_over_l(devices["bias_unit"])
    copy = equations.mirror_current_a(sizes.ibias_ua * 1e-6, unit, BIAS_DIODE_UNITS * unit)
    tail = equations.mirror_current_a(copy, _w_over_l(booster["tail"]), _w_over_l(booster["bias"]))
    leg = equations.mirror_current_a(copy, _w_over_l(booster["leg"]), _w_over_l(booster["bias"]))
    sink = equations.mirror_current_a(leg, _w_over_l(booster["sink"]), _w_over_l(booster["replica_sink"]))
    follower = equations.mirror_current_a(sizes.ibias_ua * 1e-6, _w_over_l(devices["load_bias_sink"]),
                                          BIAS_DIODE_UNITS * unit)
    return {
        "reference": sizes.ibias_ua * 1e-6,
        "booster_reference": copy,
        "tail": tail,
        "leg": leg,
        "sink": sink,
        "fold": sink - tail / 2,
        "cmfb_tail": copy,
        "follower": follower,
    }


def quad_point(sizes, fit, corner, vds_v):
    """Side current, gm, drain conductance and Cgd of each quad device of a side at a VDS, from the fit."""
    device = fit.device(corner.name, "nmos")
    quad = sizes.quad
    found = {"side_a": 0.0, "g_side_s": 0.0}
    for name, part in (("m1", quad.m1), ("m2", quad.m2)):
        finger, length = part.finger_um, part.l_um
        width = _clamp(finger, device.widths_um)
        scale = part.units * finger / width
        found["side_a"] += part.units * equations.triode_current_a(
            finger * 1e-6, length * 1e-6, device.mu_cox(length, width), device.vov(length, width),
            slope_factor(device, length), vds_v)
        found["g_side_s"] += scale * device.gds_s(width, length, vds_v)
        found[f"gm_{name}_s"] = scale * device.gm_s(width, length, vds_v)
        found[f"cgd_{name}_f"] = scale * device.cgd_f(width, length, vds_v)
    found["replica_a"] = sizes.replica_units * found["side_a"] / quad.m1.units
    return found


def compensation_f(part):
    """cap_cmim of a part, area and edge of every plate."""
    plate = part.instance_um
    return part.units * (CAP_AREA_F_PER_UM2 * plate * part.l_um + CAP_EDGE_F_PER_UM * 2 * (plate + part.l_um))


def booster_model(sizes, fit, corner, currents, cascode_units):
    """The booster's devices at their currents, its loop elements and its input noise."""
    nmos, pmos = fit.device(corner.name, "nmos"), fit.device(corner.name, "pmos")
    booster, temp = sizes.booster, corner.temp
    pair = Saturated(pmos, booster["pair"], currents["tail"] / 2, temp)
    sink = Saturated(nmos, booster["sink"], currents["sink"], temp)
    mirror = Saturated(pmos, booster["mirror"], currents["fold"], temp)
    upper = Saturated(pmos, booster["mirror_upper"], currents["fold"], temp)
    folded = Saturated(nmos, booster["cascode"], currents["fold"], temp)

    # the self-cascoded mirror acts as one device of the series W/L
    composite = equations.series_w_over_l(_w_over_l(booster["mirror"]), _w_over_l(booster["mirror_upper"]))
    gm_mirror = equations.saturation_gm_s(currents["fold"], mirror.slope, mirror.mu_cox, composite, temp)
    mirror_node = 2 * (inverted_gate_f(pmos, booster["mirror"]) + upper.gate_f()) + folded.overlap_f()
    mirror_hz = equations.mirror_pole_hz(gm_mirror, mirror_node)
    mirror_noise = equations.saturation_noise_a2_per_hz(gm_mirror, mirror.factor, mirror.kf, mirror.area_m2, NOISE_HZ,
                                                        temp_c=temp)

    # output node beside the compensation: the cascode gates it drives and the drains of its output devices
    cascode = sizes.devices["cascode"]
    per_unit = Saturated(nmos, cascode, currents["side"], temp).gate_f() / cascode.units
    output = per_unit * cascode_units + folded.overlap_f() + upper.overlap_f()

    zero = booster["zero"]
    zero_width = _clamp(zero.finger_um, nmos.widths_um)
    zero_length = _clamp(zero.l_um, nmos.lengths_um)
    # the zero device is in triode with its gate at vdd, above the fit's VGS by vdd - VGS_fit
    overdrive = nmos.vov(zero_length, zero_width) + corner.vdd - fit.vgs_v["nmos"]
    zero_ohm = 1 / (_w_over_l(zero) * nmos.mu_cox(zero_length, zero_width) * overdrive)
    compensation = compensation_f(booster["compensation"])

    # the sinks' bias line: the leg and the replica sink, decoupled by an nmos capacitor and the sink gates
    leg = Saturated(pmos, booster["leg"], currents["leg"], temp)
    replica = Saturated(nmos, booster["replica_sink"], currents["leg"], temp)
    line_f = inverted_gate_f(nmos, booster["decouple"]) + 2 * sink.gate_f() + replica.gate_f()
    line = equations.bias_line_noise_a_per_rthz(leg.noise_a2_per_hz() + replica.noise_a2_per_hz(), replica.gm_s, line_f,
                                                sink.gm_s, NOISE_HZ, mirror_hz)
    return {
        "gm_pair_s": pair.gm_s,
        "pair_ic": pair.ic,
        "compensation_f": compensation,
        "output_f": output,
        "zero_ohm": zero_ohm,
        "unity_hz": equations.booster_unity_hz(pair.gm_s, compensation + output),
        "mirror_hz": mirror_hz,
        "pair_gate_f": pair.gate_f(),
        "noise_v_per_rthz": equations.booster_input_noise_v_per_rthz(
            pair.gm_s, pair.noise_a2_per_hz(), sink.noise_a2_per_hz(), mirror_noise),
        "noise_parts": {"pair": pair.noise_a2_per_hz(), "sink": sink.noise_a2_per_hz(), "mirror": mirror_noise},
        "bias_line_v_per_rthz": line / pair.gm_s,
    }


def lag_deg(frequency_hz, model):
    """Lag of Gm at a frequency: the boosted cascode's lag less the quad's own lead."""
    gain = equations.booster_gain(frequency_hz, model["gm_pair_s"], model["output_f"], model["compensation_f"],
                                  model["zero_ohm"], model["mirror_hz"])
    cascode = equations.boosted_cascode_lag_deg(gain, model["gm_cascode_s"], model["gmb_cascode_s"], model["g_side_s"],
                                                model["drain_node_f"], frequency_hz, model["cascode_cgs_f"],
                                                model["cascode_cgd_f"])
    quad = equations.quad_phase_deg(frequency_hz, model["gm1_s"], model["gm2_s"], model["cgd1_f"], model["cgd2_f"])
    return cascode - quad


def lag_parts_deg(frequency_hz, model):
    """The lag split into the booster's (with no capacitance at the cascode), the cascode's own capacitance and
    the drain node, and the quad's own phase, a lead negative; the parts sum to lag_deg."""
    gain = equations.booster_gain(frequency_hz, model["gm_pair_s"], model["output_f"], model["compensation_f"],
                                  model["zero_ohm"], model["mirror_hz"])
    plain = equations.boosted_cascode_lag_deg(gain, model["gm_cascode_s"], model["gmb_cascode_s"], model["g_side_s"],
                                              0.0, frequency_hz)
    whole = equations.boosted_cascode_lag_deg(gain, model["gm_cascode_s"], model["gmb_cascode_s"], model["g_side_s"],
                                              model["drain_node_f"], frequency_hz, model["cascode_cgs_f"],
                                              model["cascode_cgd_f"])
    quad = equations.quad_phase_deg(frequency_hz, model["gm1_s"], model["gm2_s"], model["cgd1_f"], model["cgd2_f"])
    return {"booster": plain, "cascode": whole - plain, "quad": -quad}


def f1deg_hz(model):
    """Lowest frequency at which the lag reaches 1 degree, or the bench's sweep end."""
    grid = np.geomspace(SWEEP_START_HZ, SWEEP_END_HZ, 161)
    values = [abs(lag_deg(frequency, model)) - 1 for frequency in grid]
    for low, high, below, above in zip(grid, grid[1:], values, values[1:]):
        if below < 0 <= above:
            return brentq(lambda frequency: abs(lag_deg(frequency, model)) - 1, low, high, xtol=1.0, rtol=1e-9)
    return SWEEP_END_HZ


def predict_cell(sizes, fit, corner, vtune_v=None):
    """Figures of the integrator at a corner, at the vtune that the fit gives for 20 uS unless one is given."""
    quad = sizes.quad
    if quad.m1.units != quad.m2.units:
        raise PredictionError("the cell prediction takes a quad with as many M2 units as M1 units")
    start = Start(quad.n, quad.m1.l_um, quad.m2.l_um, quad.m1.units, quad.m1.finger_um, quad.m2.finger_um, {})
    predicted_vtune = tuned_vds(fit, corner.name, start, GM_TARGET_S)
    vds = predicted_vtune if vtune_v is None else vtune_v
    core = predict_quad(quad, fit, corner.name, vds, corner.temp)
    point = quad_point(sizes, fit, corner, vds)

    currents = bias_currents(sizes)
    currents["side"] = point["side_a"]
    # the load diode carries the replicas of both sides
    currents["load"] = 2 * point["replica_a"]
    if currents["fold"] <= 0:
        raise PredictionError(f"{sizes.source}: the booster's sinks carry {currents['sink'] * 1e6:.3g} uA, not more "
                              f"than half its tail of {currents['tail'] * 1e6:.3g} uA")

    cascode_part = sizes.devices["cascode"]
    cascode = Saturated(fit.device(corner.name, "nmos"), cascode_part, point["side_a"], corner.temp)
    booster = booster_model(sizes, fit, corner, currents, cascode_part.units + sizes.replica_units)
    model = dict(
        booster, gm_cascode_s=cascode.gm_s, gmb_cascode_s=cascode.gmb_s, g_side_s=point["g_side_s"],
        cascode_cgs_f=cascode.source_gate_f(), cascode_cgd_f=cascode.overlap_f(),
        drain_node_f=point["cgd_m1_f"] + point["cgd_m2_f"] + booster["pair_gate_f"],
        gm1_s=point["gm_m1_s"], gm2_s=point["gm_m2_s"], cgd1_f=point["cgd_m1_f"], cgd2_f=point["cgd_m2_f"],
    )
    f1deg = f1deg_hz(model)

    # noise: the quad, both boosters and their sinks' bias lines through g_side/Gm, each load on
    # its own output; the load diode and the CMFB reach both outputs alike and cancel
    load = Saturated(fit.device(corner.name, "pmos"), sizes.devices["load"], currents["load"], corner.temp)
    noise = {
        "quad": core["noise_v_per_rthz"],
        "boosters": equations.booster_noise_v_per_rthz(core["gm_s"], point["g_side_s"], booster["noise_v_per_rthz"]),
        "loads": equations.output_noise_v_per_rthz(core["gm_s"], load.noise_a2_per_hz()),
        "cmfb": 0.0,
        "bias": equations.booster_noise_v_per_rthz(core["gm_s"], point["g_side_s"], booster["bias_line_v_per_rthz"]),
    }

    booster_supply = equations.booster_supply_a(currents["booster_reference"], currents["leg"], currents["sink"],
                                                currents["tail"])
    return {
        "vtune_v": predicted_vtune,
        "vds_v": vds,
        "gm_s": core["gm_s"],
        "f1deg_hz": f1deg,
        "noise_v_per_rthz": equations.total_noise_v_per_rthz(*noise.values()),
        "noise_parts": noise,
        "idd_a": equations.cell_supply_a(currents["reference"], booster_supply, currents["load"],
                                         currents["cmfb_tail"], currents["follower"]),
        "branches": {
            "reference": currents["reference"], "boosters": 2 * booster_supply, "loads": 3 * currents["load"],
            "cmfb": 2 * currents["cmfb_tail"], "follower": currents["follower"],
        },
        "currents": currents,
        "model": model,
        "lag_parts_deg": lag_parts_deg(f1deg, model),
    }


# simulation of a cell with the sign-off benches

def write_netlists(sizes, folder):
    """The quad and integrator netlists of a sizes file, by the product's own writer, in one include."""
    from trodequad.cell import integrator_netlist, quad_netlist

    return cells_include(folder, [quad_netlist(sizes.quad), integrator_netlist(sizes)])


def simulate_cell(include, sizes, corners, folder, jobs=JOBS):
    """Run the gm, noise and supply benches on a cell include at every corner; figures by corner and bench."""
    from trodequad.benches import bench_text

    folder = Path(folder)
    work = []
    for corner in corners:
        for name in CELL_BENCHES:
            title, body = bench_text(name, sizes).split("\n", 1)
            deck = deck_text(title, body, corner.process, corner.temp, corner.vdd, include=include)
            work.append((corner.name, name, deck, folder / corner.name / name))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        results = list(pool.map(lambda item: run(item[2], item[3], item[1]), work))
    found = {corner.name: {} for corner in corners}
    for (corner, name, _, place), figures in zip(work, results):
        if figures.get("converged") != 1:
            raise SpiceError(f"{place}: the {name} bench did not reach 20 uS at {corner}")
        found[corner][name] = figures
    return found


# predictions against the benches: each figure within LIMIT

FIGURES = {
    "vtune": ("vtune_mv", "mV"),
    "gm": ("gm_us", "uS"),
    "f1deg": ("f1deg_mhz", "MHz"),
    "noise": ("vn_1mhz_nv", "nV/rtHz"),
    "supply": ("idd_ua", "uA"),
}
# the figures that a prediction alone gives; Gm is predicted at the vtune that the bench found
PREDICTED = ("vtune", "f1deg", "noise", "supply")


def predicted_figures(prediction):
    return {
        "vtune": prediction["vtune_v"] * 1e3,
        "gm": prediction["gm_s"] * 1e6,
        "f1deg": prediction["f1deg_hz"] / 1e6,
        "noise": prediction["noise_v_per_rthz"] * 1e9,
        "supply": prediction["idd_a"] * 1e6,
    }


def simulated_figures(benches):
    """The figures of one corner from the gm, noise and supply benches."""
    return {
        "vtune": benches["gm"]["vtune_mv"],
        "gm": benches["gm"]["gm_us"],
        "f1deg": benches["gm"]["f1deg_mhz"],
        "noise": benches["noise"]["vn_1mhz_nv"],
        "supply": benches["supply"]["idd_ua"],
    }


def prediction_lines(sizes, fit, corners):
    """Lines CORNER.vtune_mv, f1deg_mhz, vn_1mhz_nv and idd_ua, and the prediction of each corner."""
    lines, found = [], {}
    for corner in corners:
        found[corner.name] = predict_cell(sizes, fit, corner)
        figures = predicted_figures(found[corner.name])
        lines += [f"{corner.name}.{FIGURES[figure][0]} = {figures[figure]:.6g}" for figure in PREDICTED]
    return lines, found


def cell_rows(cell, corner, predicted, simulated):
    rows = []
    for figure, (name, unit) in FIGURES.items():
        change = deviation(predicted[figure], simulated[figure])
        rows.append({"cell": cell, "corner": corner, "figure": figure, "name": name, "unit": unit,
                     "predicted": predicted[figure], "simulated": simulated[figure], "deviation": change,
                     "passed": abs(change) <= LIMIT})
    return rows


def compare_cell(cell, sizes, fit, corners, include, folder, jobs=JOBS):
    """Rows of a cell at every corner: the prediction against the benches run on the cell's netlists."""
    benches = simulate_cell(include, sizes, corners, folder, jobs)
    rows, found = [], {}
    for corner in corners:
        simulated = simulated_figures(benches[corner.name])
        prediction = predict_cell(sizes, fit, corner)
        predicted = predicted_figures(prediction)
        predicted["gm"] = predict_cell(sizes, fit, corner, simulated["vtune"] * 1e-3)["gm_s"] * 1e6
        rows += cell_rows(cell, corner.name, predicted, simulated)
        found[corner.name] = prediction
    return rows, found


def worst_cell_row(rows):
    """The row furthest from its simulation."""
    if not rows:
        raise PredictionError("no prediction to compare")
    for row in rows:
        if not math.isfinite(row["deviation"]):
            raise PredictionError(f"{row['cell']} {row['corner']} {row['figure']}: deviation {row['deviation']!r}")
    return max(rows, key=lambda row: abs(row["deviation"]))


def miss_message(rows):
    """One line naming the first comparison beyond the limit, or None when every one holds."""
    misses = [row for row in rows if not row["passed"]]
    if not misses:
        return None
    first = misses[0]
    return (f"{len(misses)} of {len(rows)} cell comparisons are beyond {LIMIT * 100:.0f} %, the first {first['cell']} "
            f"{first['corner']} {first['name']}: predicted {first['predicted']:.4g} {first['unit']}, simulated "
            f"{first['simulated']:.4g} ({first['deviation'] * 100:+.1f} %)")


def cell_table(rows):
    lines = ["| cell | corner | figure | predicted | simulated | deviation |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['name']} ({row['unit']}) | {row['predicted']:.4g} | "
                     f"{row['simulated']:.4g} | {row['deviation'] * 100:+.1f} %" + ("" if row["passed"] else ", miss")
                     + " |")
    return "\n".join(lines)


def noise_table(cell, found):
    """The predicted noise by group at each corner, in nV/rtHz and as a share of the noise power."""
    lines = ["| cell | corner | " + " | ".join(NOISE_GROUPS) + " | total |", "|---" * (len(NOISE_GROUPS) + 3) + "|"]
    for corner, prediction in found.items():
        parts, total = prediction["noise_parts"], prediction["noise_v_per_rthz"]
        cells = [f"{parts[group] * 1e9:.1f} ({(parts[group] / total) ** 2 * 100:.0f} %)" for group in NOISE_GROUPS]
        lines.append(f"| {cell} | {corner} | " + " | ".join(cells) + f" | {total * 1e9:.1f} |")
    return "\n".join(lines)
