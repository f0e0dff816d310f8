import argparse
import csv
import math
import sys
from pathlib import Path

from trodequad.sizing.search import pareto

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.8, 100


class PlotError(ValueError):
    pass


def read_trials(folder):
    path = Path(folder) / "trials.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    needed = {"number", "feasible", "repeat_of", "noise_nv", "f1deg_mhz", "idd_ua"}
    if not rows or not needed <= set(rows[0]):
        raise PlotError(f"{path}: not the trials table of a search, which has the columns {', '.join(sorted(needed))}")
    trials = []
    for row in rows:
        try:
            trials.append({
                "number": int(row["number"]),
                "feasible": row["feasible"] == "1",
                "repeat": row["repeat_of"] != "",
                "noise": float(row["noise_nv"]),
                "f1deg": float(row["f1deg_mhz"]),
                "idd": float(row["idd_ua"]),
            })
        except ValueError as error:
            raise PlotError(f"{path}: trial {row.get('number')!r} cannot be read ({error})") from None
    return trials


def front_plot(folder, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    trials = [trial for trial in read_trials(folder) if not trial["repeat"]]
    feasible = [trial for trial in trials if trial["feasible"]]
    measured = [trial for trial in trials if not trial["feasible"]
                and all(math.isfinite(trial[key]) for key in ("noise", "f1deg", "idd"))]
    front = [feasible[index] for index in pareto([(t["noise"], -t["f1deg"], t["idd"]) for t in feasible])]

    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.scatter([t["f1deg"] for t in measured], [t["noise"] for t in measured], s=6, color="0.8",
                 label=f"infeasible ({len(measured)} measured)")
    if feasible:
        low = min(t["idd"] for t in feasible)
        high = max(t["idd"] for t in feasible)
        axes.scatter([t["f1deg"] for t in feasible], [t["noise"] for t in feasible], s=10,
                     c=[t["idd"] for t in feasible], cmap="viridis", vmin=low, vmax=high, label="feasible")
        shown = axes.scatter([t["f1deg"] for t in front], [t["noise"] for t in front], s=36,
                             c=[t["idd"] for t in front], cmap="viridis", vmin=low, vmax=high, edgecolors="black",
                             linewidths=0.8, label=f"front ({len(front)})")
        colours = figure.colorbar(shown, ax=axes)
        colours.set_label("supply current at 40 uS, worst corner (uA)")
        best = min(feasible, key=lambda t: (t["noise"], t["number"]))
        axes.scatter([best["f1deg"]], [best["noise"]], s=140, marker="*", color="red", edgecolors="black",
                     linewidths=0.6, label=f"least noise (trial {best['number']})", zorder=3)
    axes.set_xlabel("f1deg at the worst corner (MHz)")
    axes.set_ylabel("input noise at 1 MHz, worst corner (nV/sqrt(Hz))")
    axes.set_title(f"{Path(folder).resolve().name}: {len(feasible)} of {len(trials)} trials feasible", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)
    return out, len(front)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trodequad.sizing.plot",
                                     description="Plot the front of a search from its trials.csv.")
    parser.add_argument("run", type=Path, help="run folder of the search, runs/NAME")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        out, count = front_plot(args.run, args.out)
    except (PlotError, OSError) as error:
        print(f"trodequad.sizing.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {count} points on the front, {out.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
