"""The gm, thd, loop and integrator benches on the committed cell at the corner crossings, outside CI:
build/venv/bin/python studies/crossings.py [--workers 3]."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trodequad import ROOT  # noqa: E402
from trodequad.sizing.evaluate import spec_rows  # noqa: E402
from trodequad.spice import SpiceError, cells_include, deck_text, run, worker_folder  # noqa: E402

CROSSINGS = (
    ("ss", -40, "cap_typ"),
    ("ff", 85, "cap_typ"),
    ("ss", 85, "cap_bcs"),
    ("ss", 85, "cap_wcs"),
    ("ff", -40, "cap_bcs"),
    ("ff", -40, "cap_wcs"),
)
BENCHES = (("gm", None), ("thd", None), ("loop", None), ("integrator", 10), ("integrator", 20), ("integrator", 40))
FIGURES = {
    "gm": ("gm_us", "converged", "f1deg_mhz", "drain_error_mv"),
    "thd": ("gm_us", "converged", "thd_db"),
    "loop": ("gm_us", "converged", "out_of_latch", "escape_us"),
    "integrator": ("gm_error_percent", "converged", "dc_gain", "cm_error_mv", "cmfb_peaking_db", "booster_peaking_db"),
}
# each figure is judged against the row of signoff/tq_integrator.toml that holds it
ROW_OF = {
    "f1deg_mhz": "f1deg", "drain_error_mv": "drain_error", "thd_db": "thd", "out_of_latch": "out_of_latch",
    "dc_gain": "dc_gain", "cm_error_mv": "cm_error", "cmfb_peaking_db": "cmfb_peaking",
    "booster_peaking_db": "booster_peaking", "converged": "gm_converged", "gm_error_percent": "integrator_gm",
    "gm_us": "gm_gm",
}


def limits():
    specs = spec_rows()
    found = {}
    for figure, row in ROW_OF.items():
        if row not in specs:
            raise SpiceError(f"signoff/tq_integrator.toml: no row {row}, which {figure} is judged by")
        found[figure] = (specs[row].get("min"), specs[row].get("max"))
    return found


def one(job):
    (process, temp, cap), (bench, gm_target) = job
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    if gm_target is not None:
        body = body.replace(".param gm_target_us=20\n", f".param gm_target_us={gm_target}\n", 1)
    folder = worker_folder(f"crossing-{bench}")
    cells = [(ROOT / "cells" / name).read_text() for name in ("tq_quad.spice", "tq_integrator.spice")]
    include = cells_include(folder, cells, cap=cap)
    found = run(deck_text(title, body, process, temp, 1.2, include=include), folder, bench)
    missing = [name for name in FIGURES[bench] if name not in found]
    if missing:
        raise SpiceError(f"{folder}: {bench} printed no {', '.join(missing)}")
    return job, {name: found[name] for name in FIGURES[bench]}


def misses(figures, bounds):
    out = []
    for name, value in figures.items():
        low, high = bounds.get(name, (None, None))
        if (low is not None and value < low) or (high is not None and value > high):
            out.append(f"{name} = {value:g}")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args()
    bounds = limits()
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    failed = 0
    with ThreadPoolExecutor(options.workers) as pool:
        for ((process, temp, cap), (bench, gm_target)), figures in pool.map(one, jobs):
            where = f"{process} {temp:g} C {cap} {bench}" + (f" {gm_target} uS" if gm_target else "")
            text = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
            missed = misses(figures, bounds)
            failed += bool(missed)
            print(f"{where}: {text}" + (f"  MISSED {'; '.join(missed)}" if missed else ""))
    print(f"{len(jobs)} runs, {failed} with a missed row")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpiceError as error:
        sys.exit(f"crossings: {error}")
