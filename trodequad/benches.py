from pathlib import Path

from trodequad.cell import _environment, _format
from trodequad.integrator import read_integrator, source_name

BENCHES = ("quad", "gm", "supply", "noise", "tune", "thd", "integrator", "loop", "offset")


def bench_text(name, sizes):
    """A sign-off bench rendered from templates/benches with the common mode and reference of the sizes file."""
    if name not in BENCHES:
        raise ValueError(f"bench {name!r} is not one of {', '.join(BENCHES)}")
    template = _environment().get_template(f"benches/{name}.sp.j2")
    return template.render(source=source_name(sizes.source), vcm=_format(sizes.vcm_v), ibias_ua=_format(sizes.ibias_ua))


def write_benches(sizes_path, folder):
    sizes = read_integrator(sizes_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(bench_text(name, sizes))
        written.append(path)
    return written
