from pathlib import Path

import jinja2

from trodequad import ROOT
from trodequad.sizes import read_sizes

TEMPLATES = ROOT / "templates"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _source_name(sizes):
    try:
        return str(Path(sizes.source).resolve().relative_to(ROOT))
    except ValueError:
        return sizes.source


def _format(value):
    return f"{value:.6g}"


def quad_netlist(sizes):
    template = _environment().get_template("tq_quad.spice.j2")
    device = lambda d: {"finger_um": _format(d.finger_um), "l_um": _format(d.l_um), "units": d.units}
    return template.render(
        n=_format(sizes.n),
        l2_ratio=_format(sizes.l2_ratio),
        source=_source_name(sizes),
        m1=device(sizes.m1),
        m2=device(sizes.m2),
    )


def write_quad(sizes_path, out_path):
    sizes = read_sizes(sizes_path)
    text = quad_netlist(sizes)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return text
