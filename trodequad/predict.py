import math
from pathlib import Path

from trodequad import equations
from trodequad.sizing.start import fitted_width
from trodequad.spice import ROOT, SpiceError, header, render, run

BENCH_BODY = ROOT / "benches" / "quad.sp"
UNITS = ("m1a", "m2a")
QUANTITIES = ("gm", "gds", "vdss", "vth", "cdg", "cgdol")
PHASE_HZ = 10e6
NOISE_HZ = 1e6


class PredictionError(ValueError):
    pass


def _bench(cell, corner):
    title, body = BENCH_BODY.read_text().split("\n", 1)
    return f"{title}\n{header(corner.process, corner.temp, corner.vdd)}.include {Path(cell).resolve()}\n{body}"


def simulate_quad(cell, corner, folder):
    """Tune the quad bench to 20 uS at a corner, then read the operating point, phase and noise there."""
    folder = Path(folder)
    bench = run(_bench(cell, corner), folder / "bench", "quad")
    if bench.get("converged") != 1:
        raise SpiceError(f"{folder}: the quad bench did not reach 20 uS at {corner.name}")
    vds = bench["vds_mv"] / 1000
    deck = render(
        "quad_point.sp.j2",
        header=header(corner.process, corner.temp, corner.vdd),
        cell=Path(cell).resolve(),
        vds=f"{vds:.7g}",
        units=UNITS,
        quantities=QUANTITIES,
        frequency_hz=f"{PHASE_HZ:g}",
        noise_hz=f"{NOISE_HZ:g}",
    )
    point = run(deck, folder / "point", "point")
    missing = [f"{unit}_{quantity}" for unit in UNITS for quantity in QUANTITIES if f"{unit}_{quantity}" not in point]
    if missing:
        raise SpiceError(f"{folder}: no value for {', '.join(missing)}")
    return {
        "vds_v": vds,
        "gm_s": bench["gm_us"] * 1e-6,
        "f1deg_hz": bench["f1deg_mhz"] * 1e6,
        "lead_deg": point["lead_deg"],
        "noise_v_per_rthz": point["vn_nv"] * 1e-9,
        "operating_point": {key: point[key] for key in point if key.split("_")[0] in UNITS},
    }


def deviation(predicted, simulated):
    """Relative deviation of a prediction; both must be finite and the simulation not zero."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise PredictionError(f"cannot compare {predicted!r} with {simulated!r}")
    return predicted / simulated - 1


# predictions from the fit and the equations

def predict_quad(sizes, fit, corner, vds_v, temp_c):
    """Gm, signed residual, 1-degree frequency and input noise at 1 MHz of a quad at a VDS."""
    device = fit.device(corner, "nmos")
    (f1, l1, u1), (f2, l2, u2) = ((m.finger_um, m.l_um, m.units) for m in (sizes.m1, sizes.m2))
    w1, w2 = fitted_width(device, f1), fitted_width(device, f2)

    gm1 = u1 * equations.gm_triode_s(f1 * 1e-6, l1 * 1e-6, device.mu_cox(l1, w1), vds_v)
    gm2 = u2 * equations.gm_triode_s(f2 * 1e-6, l2 * 1e-6, device.mu_cox(l2, w2), vds_v)

    # residual Cgd1 - Cgd2 (eqn 2b with the fitted cdg VDSSAT, and the overlap) by part: the
    # gate area after the fitted length loss, the alpha of each length, the fringe of the
    # narrower gate, and the overlap that the wider M1 keeps; the parts sum to the residual
    cox, dl = device["cox_f_per_m2"], device["cox_dl_um"]
    s1 = equations.cgd_shape(equations.alpha(vds_v, device.vdssat_cdg(l1, w1)))
    s2 = equations.cgd_shape(equations.alpha(vds_v, device.vdssat_cdg(l2, w2)))
    a1, a2 = u1 * f1 * (l1 - dl) * 1e-12, u2 * f2 * (l2 - dl) * 1e-12
    parts = {
        "area": cox * s1 * (a1 - a2),
        "alpha": cox * a2 * (s1 - s2),
        "width": s1 * a1 * (device.cox(w1) - cox) - s2 * a2 * (device.cox(w2) - cox),
        "overlap": equations.delta_cgd_overlap_f(device["cov_f_per_m"], u1 * f1 * 1e-6, u2 * f2 * 1e-6),
    }
    cgd1 = u1 * device.cgd_f(w1, l1, vds_v) * f1 / w1
    cgd2 = u2 * device.cgd_f(w2, l2, vds_v) * f2 / w2
    delta = cgd1 - cgd2
    if not math.isclose(sum(parts.values()), delta, rel_tol=1e-6, abs_tol=1e-21):
        raise PredictionError(f"the parts of the residual sum to {sum(parts.values()):g} F, not {delta:g} F")
    f1deg, sense = equations.quad_f1deg_hz(gm1, gm2, cgd1, cgd2)

    # white channel noise and flicker at the noise frequency of every device of a side; both
    # scale with the finger width, and the fit's width corrections are held at its range's edge
    kelvin = temp_c + 273.15
    side = {"thermal": 0.0, "flicker": 0.0}
    for finger, length, units, width in ((f1, l1, u1, w1), (f2, l2, u2, w2)):
        gds = device.gds_s(width, length, vds_v) * finger / width
        side["thermal"] += units * 4 * equations.BOLTZMANN * kelvin * gds * device.noise_factor(length, vds_v)
        side["flicker"] += units * device.flicker_a2_per_hz(width, length, vds_v, NOISE_HZ) * finger / width
    gm = gm1 - gm2
    return {
        "gm_s": gm,
        "delta_cgd_f": delta,
        "parts_f": parts,
        "f1deg_hz": f1deg,
        "sense": sense,
        "noise_v_per_rthz": math.sqrt(2 * sum(side.values())) / gm,
        "flicker_share": side["flicker"] / sum(side.values()),
    }


# the comparison of the prediction check: two quads, every corner, three figures

LIMIT = 0.30
FIGURES = (
    ("gm", "gm_s", 1e6, "uS"),
    ("f1deg", "f1deg_hz", 1e-6, "MHz, a lead positive"),
    ("noise", "noise_v_per_rthz", 1e9, "nV/rtHz"),
)
QUADS = (
    ("sized", "cells/tq_quad.spice", "design/tq_quad.sizes.toml"),
    ("off_optimum", "tests/cases/tq_quad_off_optimum.spice", "tests/cases/tq_quad_off_optimum.sizes.toml"),
)


def compare(name, cell, sizes, fit, corner, folder):
    """Rows (quad, corner, figure, predicted, simulated, deviation) of one quad at one corner."""
    simulated = simulate_quad(ROOT / cell, corner, folder)
    predicted = predict_quad(sizes, fit, corner.name, simulated["vds_v"], corner.temp)
    # the 1-degree frequency is compared signed, a lead positive, so that a residual of the
    # wrong sense is a deviation beyond -100 % and not a match
    sign = {"predicted": 1 if predicted["sense"] == "lead" else -1, "simulated": 1 if simulated["lead_deg"] > 0 else -1}
    rows = []
    for figure, key, scale, unit in FIGURES:
        values = {side: found[key] * (sign[side] if figure == "f1deg" else 1)
                  for side, found in (("predicted", predicted), ("simulated", simulated))}
        rows.append({
            "quad": name, "corner": corner.name, "figure": figure, "unit": unit,
            "predicted": values["predicted"] * scale, "simulated": values["simulated"] * scale,
            "deviation": deviation(values["predicted"], values["simulated"]),
        })
    return rows, predicted, simulated


def worst_row(rows):
    """The row whose prediction is furthest from its simulation."""
    if not rows:
        raise PredictionError("no prediction to compare")
    for row in rows:
        if not math.isfinite(row["deviation"]):
            raise PredictionError(f"{row['quad']} {row['corner']} {row['figure']}: deviation {row['deviation']!r}")
    return max(rows, key=lambda row: abs(row["deviation"]))


def table(rows, parts):
    lines = [
        "| quad | corner | VDS mV | figure | predicted | simulated | deviation |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['quad']} | {row['corner']} | {row['vds_mv']:.2f} | {row['figure']} ({row['unit']}) | "
            f"{row['predicted']:.4g} | {row['simulated']:.4g} | {row['deviation'] * 100:+.1f} % |"
        )
    lines += [
        "",
        "| quad | corner | area fF | alpha fF | width fF | overlap fF | residual fF | sense | flicker share of noise power |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (name, corner), (split, sense, flicker) in parts.items():
        lines.append(
            f"| {name} | {corner} | " + " | ".join(f"{split[key] * 1e15:+.3f}" for key in ("area", "alpha", "width", "overlap"))
            + f" | {sum(split.values()) * 1e15:+.3f} | {sense} | {flicker * 100:.0f} % |"
        )
    return "\n".join(lines)


def prediction_check(fit, corners, folder):
    """Every row of the prediction check and the residual split of each quad and corner."""
    from trodequad.sizes import read_sizes

    rows, parts = [], {}
    for name, cell, sizes_path in QUADS:
        sizes = read_sizes(ROOT / sizes_path)
        for corner in corners:
            found, predicted, simulated = compare(name, cell, sizes, fit, corner, Path(folder) / name / corner.name)
            for row in found:
                row["vds_mv"] = simulated["vds_v"] * 1e3
            rows += found
            parts[(name, corner.name)] = (predicted["parts_f"], predicted["sense"], predicted["flicker_share"])
    return rows, parts
