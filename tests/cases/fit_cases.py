"""Writes the fit_*.toml cases of tests/test_fit.py from the tt corner of the committed fit.

Run from the repository's root: build/venv/bin/python tests/cases/fit_cases.py
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIT = ROOT / "design" / "sg13g2_lv_fit_vcm0.6.toml"  # the start point's fit
CASES = ROOT / "tests" / "cases"


def tt_only(text):
    """The fit's header, without its first comment line, and its tt corner."""
    sections = re.split(r"\n(?=\[)", text)
    kept = [section for section in sections[1:] if re.match(r"\[+corner\.tt[.\]]", section)]
    return "\n".join([sections[0].split("\n", 1)[1], *kept])


def spot(text, polarity, name):
    match = re.search(rf"\[\[corner\.tt\.{polarity}\.spot\]\]\nname = \"{name}\"\n(?:\w+ = .*\n)*", text)
    if not match:
        raise SystemExit(f"no tt {polarity} {name} spot record in {FIT}")
    return match


def value(record, key):
    return float(re.search(rf"^{key} = (\S+)$", record, flags=re.MULTILINE).group(1))


def replace(record, key, text):
    changed, count = re.subn(rf"^{key} = .*$", f"{key} = {text}", record, count=1, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"no {key} in a spot record")
    return changed


def cases(text):
    source = f"the tt corner of design/sg13g2_lv_fit_vcm0.6.toml ({text.splitlines()[0][2:].split(';')[0]})"
    base = tt_only(text)

    changed = base.replace("\nwidth_um = 2.0\n", "\nwidth_um = 2.000001\n", 1)
    yield "fit_width_um_changed.toml", f"{source}, with width_um = 2.000001 in place of 2.0", changed

    match = spot(base, "pmos", "flicker")
    yield ("fit_spot_missing.toml", f"{source}, with the pmos flicker spot record removed",
           base[:match.start()] + base[match.end():].lstrip("\n"))

    match = spot(base, "nmos", "cgd")
    yield ("fit_spot_repeated.toml", f"{source}, with the nmos cgd spot record given twice",
           base[:match.end()] + "\n" + match.group(0) + base[match.end():])

    match = spot(base, "nmos", "cov")
    simulated = value(match.group(0), "simulated")
    predicted = float(f"{simulated * 1.030010:.7g}")
    record = replace(replace(match.group(0), "predicted", f"{predicted:.7g}"), "deviation", f"{predicted / simulated - 1:.10g}")
    yield ("fit_spot_out_of_tolerance.toml",
           f"{source}, with the nmos cov spot predicted at {predicted:.7g} F, "
           f"{(predicted / simulated - 1) * 100:.4f} % above the simulation",
           base[:match.start()] + record + base[match.end():])

    match = spot(base, "nmos", "gds")
    predicted, simulated = value(match.group(0), "predicted"), value(match.group(0), "simulated")
    true = predicted / simulated - 1
    written = true + 1.1e-5 * predicted / simulated
    record = replace(match.group(0), "deviation", f"{written:.10g}")
    yield ("fit_spot_deviation_disagrees.toml",
           f"{source}, with the nmos gds deviation at {written:.10g}, 1.1e-5 of predicted/simulated above the "
           f"{true:.10g} its two values give",
           base[:match.start()] + record + base[match.end():])


def main():
    text = FIT.read_text()
    for name, about, body in cases(text):
        (CASES / name).write_text(f"# {about}; written by tests/cases/fit_cases.py\n{body}")
        print(f"wrote tests/cases/{name}")


if __name__ == "__main__":
    main()
