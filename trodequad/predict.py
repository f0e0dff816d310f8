import math
from pathlib import Path

from trodequad import ROOT, equations
from trodequad.sizing.start import fitted_width
from trodequad.spice import SpiceError, deck_text, header, render, run

BENCH_BODY = ROOT / "benches" / "quad.sp"
UNITS = ("m1a", "m2a")
QUANTITIES = ("gm", "gds", "vdss", "vth", "cdg", "cgdol")
PHASE_HZ = 10e6
NOISE_HZ = 1e6


class PredictionError(ValueError):
    pass


def bench_vcm_v():
    """The common mode of the quad bench, at which the operating point, phase and noise are read too."""
    import re

    found = re.findall(r"^\.param vcm=(\S+)$", BENCH_BODY.read_text(), flags=re.MULTILINE)
    try:
        return float(found[0]) if len(found) == 1 else float("nan")
    except ValueError:
        return float("nan")


def _bench(cell, corner):
    title, body = BENCH_BODY.read_text().split("\n", 1)
    return deck_text(title, body, corner.process, corner.temp, corner.vdd, include=cell)


def simulate_quad(cell, corner, folder, probe=True):
    """Tune the quad bench to 20 uS at a corner, then read the operating point, phase and noise there.

    The residual Cgd1 - Cgd2 is read from the phase at PHASE_HZ, so that it is known for a quad
    too close to balance to reach 1 degree within the bench's sweep. An extracted cell's devices are
    renumbered, so probe is off for it and no operating point is read."""
    folder = Path(folder)
    vcm = bench_vcm_v()
    if not math.isfinite(vcm):
        raise SpiceError(f"{BENCH_BODY}: no single .param vcm= line")
    bench = run(_bench(cell, corner), folder / "bench", "quad")
    if bench.get("converged") != 1:
        raise SpiceError(f"{folder}: the quad bench did not reach 20 uS at {corner.name}")
    vds = bench["vds_mv"] / 1000
    deck = render(
        "quad_point.sp.j2",
        header=header(corner.process, corner.temp, corner.vdd),
        cell=Path(cell).resolve(),
        vds=f"{vds:.7g}",
        units=UNITS if probe else (),
        quantities=QUANTITIES,
        vcm=f"{vcm:g}",
        frequency_hz=f"{PHASE_HZ:g}",
        noise_hz=f"{NOISE_HZ:g}",
    )
    point = run(deck, folder / "point", "point")
    missing = [f"{unit}_{quantity}" for unit in UNITS for quantity in QUANTITIES
               if probe and f"{unit}_{quantity}" not in point]
    if missing:
        raise SpiceError(f"{folder}: no value for {', '.join(missing)}")
    residual = -point["gm_point_us"] * 1e-6 * math.tan(math.radians(point["lead_deg"])) / (2 * math.pi * PHASE_HZ)
    return {
        "vds_v": vds,
        "gm_s": bench["gm_us"] * 1e-6,
        "f1deg_hz": bench["f1deg_mhz"] * 1e6,
        "lead_deg": point["lead_deg"],
        "delta_cgd_f": residual,
        "noise_v_per_rthz": point["vn_nv"] * 1e-9,
        "operating_point": {key: point[key] for key in point if key.split("_")[0] in UNITS},
    }


def deviation(predicted, simulated):
    """Relative deviation of a prediction; both must be finite and the simulation not zero."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise PredictionError(f"cannot compare {predicted!r} with {simulated!r}")
    return predicted / simulated - 1


# predictions from the fit and the equations

def predict_quad(sizes, fit, corner, vds_v, temp_c, post_layout=False, couplings=None):
    """Gm, signed residual, 1-degree frequency and input noise at 1 MHz of a quad at a VDS.

    post_layout takes the gate-drain capacitance of extracted devices (the kit's pre_layout = 0),
    and couplings adds extracted wiring to Cgd1 and Cgd2, as quad_couplings_f gives it."""
    device = fit.device(corner, "nmos")
    (f1, l1, u1), (f2, l2, u2) = ((m.finger_um, m.l_um, m.units) for m in (sizes.m1, sizes.m2))
    w1, w2 = fitted_width(device, f1), fitted_width(device, f2)
    couplings = couplings or {"m1": 0.0, "m2": 0.0}

    gm1 = u1 * equations.gm_triode_s(f1 * 1e-6, l1 * 1e-6, device.mu_cox_at(l1, w1, vds_v), vds_v)
    gm2 = u2 * equations.gm_triode_s(f2 * 1e-6, l2 * 1e-6, device.mu_cox_at(l2, w2, vds_v), vds_v)

    # residual Cgd1 - Cgd2 by part: the eqn 2b form (the gate area after the fitted length loss,
    # the alpha of each length, the fringe of the narrower gate, and the overlap that the wider
    # M1 keeps), the kit model's departure from that form, the post-layout flag and the
    # extracted wiring; the parts sum to the residual
    cox, dl = device["cox_f_per_m2"], device["cox_dl_um"]
    s1 = equations.cgd_shape(equations.alpha(vds_v, device.vdssat_cdg(l1, w1)))
    s2 = equations.cgd_shape(equations.alpha(vds_v, device.vdssat_cdg(l2, w2)))
    a1, a2 = u1 * f1 * (l1 - dl) * 1e-12, u2 * f2 * (l2 - dl) * 1e-12

    def side(units, finger, width, length, **flag):
        return units * finger / width * device.cgd_f(width, length, vds_v, **flag)

    form = u1 * f1 / w1 * device.cgd_model_f(w1, l1, vds_v) - u2 * f2 / w2 * device.cgd_model_f(w2, l2, vds_v)
    schematic = side(u1, f1, w1, l1) - side(u2, f2, w2, l2)
    cgd1 = side(u1, f1, w1, l1, post_layout=post_layout)
    cgd2 = side(u2, f2, w2, l2, post_layout=post_layout)
    parts = {
        "area": cox * s1 * (a1 - a2),
        "alpha": cox * a2 * (s1 - s2),
        "width": s1 * a1 * (device.cox(w1) - cox) - s2 * a2 * (device.cox(w2) - cox),
        "overlap": equations.delta_cgd_overlap_f(device["cov_f_per_m"], u1 * f1 * 1e-6, u2 * f2 * 1e-6),
        "kit_model": schematic - form,
        "post_layout": (cgd1 - cgd2) - schematic,
        "wiring": couplings["m1"] - couplings["m2"],
    }
    cgd1 += couplings["m1"]
    cgd2 += couplings["m2"]
    delta = cgd1 - cgd2
    if not math.isclose(sum(parts.values()), delta, rel_tol=1e-6, abs_tol=1e-21):
        raise PredictionError(f"the parts of the residual sum to {sum(parts.values()):g} F, not {delta:g} F")
    f1deg, sense = equations.quad_f1deg_hz(gm1, gm2, cgd1, cgd2)

    # white channel noise (the fit's factor over gds, with gds) and flicker at the noise frequency
    # of every device of a side; both scale with the finger width, and the fit's width
    # corrections are held at its range's edge
    noise = {"thermal": 0.0, "flicker": 0.0}
    for finger, length, units, width in ((f1, l1, u1, w1), (f2, l2, u2, w2)):
        gds = device.gds_s(width, length, vds_v) * finger / width
        noise["thermal"] += units * equations.channel_noise_a2_per_hz(gds, device.noise_factor(length, vds_v), temp_c)
        noise["flicker"] += units * device.flicker_a2_per_hz(width, length, vds_v, NOISE_HZ) * finger / width
    gm = gm1 - gm2
    return {
        "gm_s": gm,
        "delta_cgd_f": delta,
        "parts_f": parts,
        "f1deg_hz": f1deg,
        "sense": sense,
        "noise_v_per_rthz": equations.quad_noise_v_per_rthz(gm, noise["thermal"], noise["flicker"]),
        "flicker_share": noise["flicker"] / sum(noise.values()),
    }


# the prediction check: every quad at every corner, each figure within 30 %; the residual of a
# quad near balance within 30 % or 100 aF, whichever is larger, and of the right sense

LIMIT = 0.30
RESIDUAL_FLOOR_F = 100e-18
FIGURES = {
    "gm": ("gm_s", 1e6, "uS"),
    "f1deg": ("f1deg_hz", 1e-6, "MHz, a lead positive"),
    "residual": ("delta_cgd_f", 1e18, "aF, a lead negative"),
    "noise": ("noise_v_per_rthz", 1e9, "nV/rtHz"),
}
WHOLE = ("gm", "f1deg", "residual", "noise")
# a quad near balance may not reach 1 degree within the bench's sweep, so its residual stands for its f1deg
NEAR = ("gm", "residual", "noise")
QUADS = (
    ("sized", "cells/tq_quad.spice", "design/tq_integrator.sizes.toml", WHOLE),
    ("off_optimum", "tests/cases/tq_quad_off_optimum.spice", "tests/cases/tq_quad_off_optimum.sizes.toml", WHOLE),
    ("near_n2_l1", "tests/cases/tq_quad_near_n2_l1.spice", "tests/cases/tq_quad_near_n2_l1.sizes.toml", NEAR),
    ("near_n4_l2", "tests/cases/tq_quad_near_n4_l2.spice", "tests/cases/tq_quad_near_n4_l2.sizes.toml", NEAR),
    ("near_n2_l4", "tests/cases/tq_quad_near_n2_l4.spice", "tests/cases/tq_quad_near_n2_l4.sizes.toml", NEAR),
    ("near_n3_l3", "tests/cases/tq_quad_near_n3_l3.spice", "tests/cases/tq_quad_near_n3_l3.sizes.toml", NEAR),
    ("near06_n2_l1", "tests/cases/tq_quad_near06_n2_l1.spice", "tests/cases/tq_quad_near06_n2_l1.sizes.toml", NEAR),
    ("near06_n4_l2", "tests/cases/tq_quad_near06_n4_l2.spice", "tests/cases/tq_quad_near06_n4_l2.sizes.toml", NEAR),
    ("near05_n2_l1", "tests/cases/tq_quad_near05_n2_l1.spice", "tests/cases/tq_quad_near05_n2_l1.sizes.toml", NEAR),
    ("near05_n4_l2", "tests/cases/tq_quad_near05_n4_l2.spice", "tests/cases/tq_quad_near05_n4_l2.sizes.toml", NEAR),
)
EXTRACTED_FIGURES = ("gm", "f1deg", "residual")


def judge(figure, predicted, simulated):
    """Deviation, share of the allowed error (above 1 fails) and whether the sense agrees, of one figure."""
    change = deviation(predicted, simulated)
    if figure == "residual":
        allowed = max(LIMIT * abs(simulated), RESIDUAL_FLOOR_F)
        return change, abs(predicted - simulated) / allowed, (predicted > 0) == (simulated > 0)
    return change, abs(change) / LIMIT, predicted * simulated > 0


def rows_of(name, corner, predicted, simulated, figures):
    # the 1-degree frequency is compared signed, a lead positive, so that a residual of the
    # wrong sense is a deviation beyond -100 % and not a match
    sign = {"predicted": 1 if predicted["sense"] == "lead" else -1, "simulated": 1 if simulated["lead_deg"] > 0 else -1}
    rows = []
    for figure in figures:
        key, scale, unit = FIGURES[figure]
        values = {side: found[key] * (sign[side] if figure == "f1deg" else 1)
                  for side, found in (("predicted", predicted), ("simulated", simulated))}
        change, share, sense = judge(figure, values["predicted"], values["simulated"])
        rows.append({
            "quad": name, "corner": corner.name, "figure": figure, "unit": unit, "vds_mv": simulated["vds_v"] * 1e3,
            "predicted": values["predicted"] * scale, "simulated": values["simulated"] * scale,
            "deviation": change, "share": share, "sense": sense, "passed": share <= 1 and sense,
        })
    return rows


def compare(name, cell, sizes, fit, corner, folder, figures=WHOLE):
    """Rows of one schematic quad at one corner, with the prediction and the simulation behind them."""
    simulated = simulate_quad(ROOT / cell, corner, folder)
    predicted = predict_quad(sizes, fit, corner.name, simulated["vds_v"], corner.temp)
    return rows_of(name, corner, predicted, simulated, figures), predicted, simulated


# the extracted sized quad as signoff judges it, then without its wiring, then also with the
# schematic's setting of the post-layout flag, which must give the schematic's figures again
EXTRACTED_VARIANTS = (
    ("extracted", 0, True),
    ("extracted_no_wiring", 0, False),
    ("extracted_flag1_no_wiring", 1, False),
)


def compare_extracted(netlist, sizes, fit, corner, folder, name="extracted", pre_layout=0, wiring=True):
    """Rows of an extracted quad at one corner, as drawn or as one of its variants."""
    from trodequad.extracted import quad_couplings_f, read_text, variant, wiring_f

    text = read_text(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "tq_quad.spice"
    cell.write_text(variant(text, pre_layout, wiring))
    couplings = quad_couplings_f(wiring_f(text, str(netlist)), str(netlist)) if wiring else None
    simulated = simulate_quad(cell, corner, folder, probe=False)
    predicted = predict_quad(sizes, fit, corner.name, simulated["vds_v"], corner.temp, post_layout=pre_layout == 0,
                             couplings=couplings)
    return rows_of(name, corner, predicted, simulated, EXTRACTED_FIGURES), predicted, simulated


def worst_row(rows):
    """The row that uses the largest share of its allowed error; a wrong sense counts before any share."""
    if not rows:
        raise PredictionError("no prediction to compare")
    for row in rows:
        if not math.isfinite(row["share"]):
            raise PredictionError(f"{row['quad']} {row['corner']} {row['figure']}: share {row['share']!r}")
    return max(rows, key=lambda row: (not row["sense"], row["share"]))


def table(rows, parts):
    lines = [
        "| quad | corner | VDS mV | figure | predicted | simulated | deviation | share of the allowed error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        share = f"{row['share'] * 100:.0f} %" + ("" if row["sense"] else ", wrong sense")
        lines.append(
            f"| {row['quad']} | {row['corner']} | {row['vds_mv']:.2f} | {row['figure']} ({row['unit']}) | "
            f"{row['predicted']:.4g} | {row['simulated']:.4g} | {row['deviation'] * 100:+.1f} % | {share} |"
        )
    lines += [
        "",
        "| quad | corner | area aF | alpha aF | width aF | overlap aF | kit model aF | post-layout aF | wiring aF "
        "| residual aF | sense | flicker share of noise power |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (name, corner), (split, sense, flicker) in parts.items():
        lines.append(
            f"| {name} | {corner} | " + " | ".join(f"{split[key] * 1e18:+.1f}" for key in PARTS)
            + f" | {sum(split.values()) * 1e18:+.1f} | {sense} | {flicker * 100:.0f} % |"
        )
    return "\n".join(lines)


PARTS = ("area", "alpha", "width", "overlap", "kit_model", "post_layout", "wiring")


def prediction_check(fit, corners, folder, extracted=None, sized=None):
    """Every row of the prediction check and the residual split of each quad and corner; with an
    extracted netlist of the sized quad, its rows too."""
    from trodequad.sizes import read_sizes

    if abs(fit.vgs_v["nmos"] - bench_vcm_v()) > 1e-9:
        raise PredictionError(f"the fit is taken at |VGS| = {fit.vgs_v['nmos']:g} V, but the quad bench runs at "
                              f"vcm = {bench_vcm_v():g} V")
    rows, parts = [], {}
    for name, cell, sizes_path, figures in QUADS:
        sizes = read_sizes(ROOT / sizes_path)
        for corner in corners:
            found, predicted, _ = compare(name, cell, sizes, fit, corner, Path(folder) / name / corner.name, figures)
            rows += found
            parts[(name, corner.name)] = (predicted["parts_f"], predicted["sense"], predicted["flicker_share"])
    if extracted is not None:
        sizes = read_sizes(sized or ROOT / QUADS[0][2])
        for name, pre_layout, wiring in EXTRACTED_VARIANTS:
            for corner in corners:
                found, predicted, _ = compare_extracted(extracted, sizes, fit, corner, Path(folder) / name / corner.name,
                                                        name, pre_layout, wiring)
                rows += found
                parts[(name, corner.name)] = (predicted["parts_f"], predicted["sense"], predicted["flicker_share"])
    return rows, parts


# the sized quad of a sizes file, predicted alone

def predict_sizes(sizes, fit, corners, post_layout=False, couplings=None):
    """Lines CORNER.vds_mv, f1deg_mhz, residual_af and vn_1mhz_nv for Gm = 20 uS with the drains held."""
    from trodequad.sizing.start import GM_TARGET_S, Start, tuned_vds

    start = Start(sizes.n, sizes.m1.l_um, sizes.m2.l_um, sizes.m1.units, sizes.m1.finger_um, sizes.m2.finger_um, {})
    if sizes.m1.units != sizes.m2.units:
        raise PredictionError("predict takes a quad with as many M2 units as M1 units")
    lines, found = [], {}
    for corner in corners:
        vds = tuned_vds(fit, corner.name, start, GM_TARGET_S)
        predicted = predict_quad(sizes, fit, corner.name, vds, corner.temp, post_layout, couplings)
        found[corner.name] = predicted
        lines += [
            f"{corner.name}.vds_mv = {vds * 1e3:.6g}",
            f"{corner.name}.f1deg_mhz = {predicted['f1deg_hz'] / 1e6:.6g}",
            f"{corner.name}.residual_af = {predicted['delta_cgd_f'] * 1e18:.6g}",
            f"{corner.name}.vn_1mhz_nv = {predicted['noise_v_per_rthz'] * 1e9:.6g}",
        ]
    return lines, found


def against_signoff(found, values_text, where="values.csv"):
    """Predicted 1-degree frequencies against the quad_f1deg figures that signoff measured on the layout."""
    import csv

    try:
        records = list(csv.DictReader(values_text.splitlines()))
    except csv.Error as error:
        raise PredictionError(f"{where}: not readable as CSV ({error})") from None
    if not records or not {"row", "where", "value", "netlist"} <= set(records[0]):
        raise PredictionError(f"{where}: no columns row, where, value and netlist")
    measured = {}
    for record in records:
        if record["row"] == "quad_f1deg" and record["netlist"] == "layout":
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PredictionError(f"{where}: quad_f1deg at {record['where']} is {record['value']!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise PredictionError(f"{where}: quad_f1deg at {record['where']} is {value!r}")
            if record["where"] in measured:
                raise PredictionError(f"{where}: quad_f1deg at {record['where']} is given twice")
            measured[record["where"]] = value
    rows = []
    for corner, predicted in found.items():
        if corner not in measured:
            raise PredictionError(f"{where}: no quad_f1deg of the layout at {corner}")
        change = deviation(predicted["f1deg_hz"] / 1e6, measured[corner])
        rows.append({"corner": corner, "predicted": predicted["f1deg_hz"] / 1e6, "measured": measured[corner],
                     "deviation": change, "passed": abs(change) <= LIMIT})
    return rows
