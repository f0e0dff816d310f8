"""Writes the near05_ quads of the prediction check: the letter's rule with L2 shortened by the l2_ratio
that brings the simulated residual Cgd1 - Cgd2 closest to zero at vcm = 0.5 V, the quad bench's common
mode, the worst corner counting.

Run from the repository's root, with benches/quad.sp at vcm = 0.5 V:
    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 build/venv/bin/python tests/cases/near_balance.py
Each quad's l2_ratio steps along the 10 nm grid of L2, and each step runs the quad bench at every corner.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from trodequad.cell import write_quad  # noqa: E402
from trodequad.corners import corners  # noqa: E402
from trodequad.predict import bench_vcm_v, simulate_quad  # noqa: E402
from trodequad.sizes import read_sizes  # noqa: E402

CASES = ROOT / "tests" / "cases"
VCM_V = 0.5
# name, n, L1 in um, M1 width over all units in um, and the l2_ratio steps tried
QUADS = (
    ("near05_n2_l1", 2, 1.0, 1.2, [1 - 0.005 * step for step in range(3, 7)]),
    ("near05_n4_l2", 4, 2.0, 2.4, [1 - 0.00125 * step for step in range(29, 38)]),
)


def text(name, n, l1, w1, ratio):
    l2 = round(ratio * n * l1, 2)
    short = (1 - ratio) * 100
    return (f"# near-balanced quad of the prediction check at vcm = {VCM_V:g} V: the letter's rule at n = {n:g} and "
            f"L1 = {l1:g} um with L2 {short:.4g} % short; written by tests/cases/near_balance.py\n"
            f'kit = "ihp-sg13g2"\ncell = "tq_quad"\nn = {n:g}\nl2_ratio = {ratio:.6g}\n\n'
            f"[m1]\nw_um = {w1:g}\nl_um = {l1:g}\nunits = 2\n\n[m2]\nw_um = {w1 / n:g}\nl_um = {l2:g}\nunits = 2\n")


def share(sizes_path, cell, folder):
    """The largest |Cgd1 - Cgd2| over the Cgd of one M1 side at any corner, and its signed residuals in aF."""
    sizes = read_sizes(sizes_path)
    worst, residuals = 0.0, []
    for corner in corners():
        found = simulate_quad(cell, corner, folder / corner.name)
        point = found["operating_point"]
        cgd1 = sizes.m1.units * (point["m1a_cdg"] + point["m1a_cgdol"])
        worst = max(worst, abs(found["delta_cgd_f"]) / cgd1)
        residuals.append(found["delta_cgd_f"] * 1e18)
    return worst, residuals


def main():
    if abs(bench_vcm_v() - VCM_V) > 1e-9:
        raise SystemExit(f"benches/quad.sp runs at vcm = {bench_vcm_v():g} V, not {VCM_V:g} V")
    work = ROOT / "build" / "runs" / "near_balance"
    for name, n, l1, w1, ratios in QUADS:
        best = None
        for ratio in ratios:
            folder = work / f"{name}_{ratio:.6g}"
            folder.mkdir(parents=True, exist_ok=True)
            sizes_path, cell = folder / "sizes.toml", folder / "tq_quad.spice"
            sizes_path.write_text(text(name, n, l1, w1, ratio))
            write_quad(sizes_path, cell)
            worst, residuals = share(sizes_path, cell, folder)
            print(f"{name} l2_ratio {ratio:.6g}: residual " + ", ".join(f"{value:+.1f}" for value in residuals)
                  + f" aF, worst {worst * 100:.3f} % of Cgd1", flush=True)
            if best is None or worst < best[0]:
                best = (worst, ratio)
        sizes_path = CASES / f"tq_quad_{name}.sizes.toml"
        sizes_path.write_text(text(name, n, l1, w1, best[1]))
        write_quad(sizes_path, CASES / f"tq_quad_{name}.spice")
        print(f"wrote {sizes_path.relative_to(ROOT)} at l2_ratio {best[1]:.6g}, {best[0] * 100:.3f} % of Cgd1")


if __name__ == "__main__":
    main()
