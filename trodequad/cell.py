from pathlib import Path

import jinja2

from trodequad import ROOT
from trodequad.integrator import read_integrator, replica_cascode_um, source_name
from trodequad.sizes import SizesError, read_sizes

TEMPLATES = ROOT / "templates"


def _environment(folder=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _format(value):
    return f"{value:.6g}"


def quad_netlist(sizes):
    template = _environment().get_template("tq_quad.spice.j2")
    device = lambda d: {"finger_um": _format(d.finger_um), "l_um": _format(d.l_um), "units": d.units}
    return template.render(
        n=_format(sizes.n),
        l2_ratio=_format(sizes.l2_ratio),
        source=source_name(sizes.source),
        m1=device(sizes.m1),
        m2=device(sizes.m2),
    )


def _part(part):
    return {"kind": part.kind, "instance_um": _format(part.instance_um), "l_um": _format(part.l_um), "ng": part.ng,
            "units": part.units}


def integrator_netlist(sizes):
    quad = sizes.quad
    cascode = sizes.devices["cascode"]
    template = _environment().get_template("tq_integrator.spice.j2")
    return template.render(
        vcm=_format(sizes.vcm_v),
        source=source_name(sizes.source),
        d={name: _part(part) for name, part in sizes.devices.items()},
        b={name: _part(part) for name, part in sizes.booster.items()},
        quad={"m1_finger": _format(quad.m1.finger_um), "m1_l": _format(quad.m1.l_um),
              "m2_finger": _format(quad.m2.finger_um), "m2_l": _format(quad.m2.l_um)},
        # a replica unit copies one unit of each side, with the cascode width that one unit of a side has
        replica={"units": sizes.replica_units, "cascode_um": _format(replica_cascode_um(cascode, quad.m1.units))},
    )


def write_cell(cell, sizes_path, out_path):
    """Write the netlist of tq_quad or tq_integrator from a sizes file."""
    if cell == "tq_quad":
        text = quad_netlist(read_sizes(sizes_path))
    elif cell == "tq_integrator":
        text = integrator_netlist(read_integrator(sizes_path))
    else:
        raise SizesError(f"cell {cell!r} has no netlist writer; the cells are tq_quad and tq_integrator")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return text


def write_quad(sizes_path, out_path):
    return write_cell("tq_quad", sizes_path, out_path)
