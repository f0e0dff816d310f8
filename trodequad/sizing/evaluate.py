import math
import numbers
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from types import SimpleNamespace
from pathlib import Path

import jinja2

from trodequad import ROOT, spice
from trodequad.cell import _environment as cell_environment, _format
from trodequad.corners import corners as locked_corners
from trodequad.fit import FitError, read_fit
from trodequad.integrator import IntegratorSizes, read_integrator, replica_cascode_um, source_name
from trodequad.predict import predict_quad
from trodequad.sizes import GRID_UM, MAX_SIZE_UM, MIN_FINGER_UM, MIN_LENGTH_UM, SizesError
from trodequad.sizing.start import GM_HIGH_S, GM_LOW_S, GM_TARGET_S
from trodequad.spice import ERROR, FIGURE, KIT, SET_MARK, SpiceError, batch_deck, cells_include, header, kit_root

TEMPLATES = ROOT / "templates"
SIZES = ROOT / "design" / "tq_integrator.sizes.toml"
SIGNOFF = ROOT / "signoff" / "tq_integrator.toml"

PART_MARK = "sizing_part"
GM = "real(i(voutp) - i(voutn))"
# ngspice goes on after an analysis that finds no solution, so these lines mark a candidate, not the tool
FAILURE = re.compile(r"simulation\(s\) aborted|transient op failed|iteration limit reached", re.IGNORECASE)
# the tune bench counts a point as following when neither drain departs from vtune by more than 1 % in ac
FOLLOW_LIMIT_PERCENT = 1.0
TIMEOUT_S = 120
STATUSES = ("converged", "at_bound", "failed")


class EvaluateError(SpiceError):
    def __init__(self, message):
        super().__init__(" ".join(str(message).split()))


# design variables

@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float
    unit: str
    about: str


VARIABLES = (
    Variable("n", 2.0, 4.0, 0.01, "", "W1/W2 of the quad, and L2/L1 over l2_ratio"),
    Variable("l1_um", 0.5, 5.0, 0.01, "um", "length of M1"),
    Variable("w1_over_l1", 0.3, 3.0, 0.01, "", "W1/L1 of a quad side, W1 over all its units"),
    Variable("l2_ratio", 0.8, 1.25, 0.01, "", "L2 over n L1"),
    Variable("vcm_v", 0.5, 0.7, 0.01, "V", "input and output common mode"),
    Variable("cascode_finger_um", 0.3, 10.0, 0.01, "um", "finger of the boosted cascodes and their replicas"),
    Variable("cascode_l_um", 0.13, 2.0, 0.01, "um", "length of the boosted cascodes and their replicas"),
    Variable("load_finger_um", 1.0, 10.0, 0.01, "um", "finger of the PMOS loads and the load diode"),
    Variable("load_l_um", 0.5, 10.0, 0.01, "um", "length of the PMOS loads and the load diode"),
    Variable("load_cascode_finger_um", 1.0, 10.0, 0.01, "um", "finger of the load cascodes"),
    Variable("load_cascode_l_um", 0.13, 4.0, 0.01, "um", "length of the load cascodes"),
    Variable("cmfb_pair_finger_um", 0.5, 10.0, 0.01, "um", "finger of the CMFB pairs"),
    Variable("cmfb_pair_l_um", 0.5, 5.0, 0.01, "um", "length of the CMFB pairs"),
    Variable("cmfb_mirror_finger_um", 0.5, 10.0, 0.01, "um", "finger of the CMFB mirror"),
    Variable("cmfb_mirror_l_um", 0.5, 10.0, 0.01, "um", "length of the CMFB mirror"),
    Variable("booster_pair_finger_um", 1.0, 10.0, 0.01, "um", "finger of the booster's input pair"),
    Variable("booster_pair_l_um", 0.13, 1.0, 0.01, "um", "length of the booster's input pair"),
    Variable("booster_tail_finger_um", 0.3, 1.0, 0.01, "um", "finger of the booster tail, which sets its current"),
    Variable("booster_sink_finger_um", 0.6, 2.4, 0.01, "um", "finger of the booster sinks, which set the fold current"),
    Variable("booster_compensation_um", 5.0, 30.0, 0.01, "um", "side of the square compensation plate"),
)
BY_NAME = {variable.name: variable for variable in VARIABLES}
# variable of a finger width or a length, and the netlist parameter that it sets
FINGERS = {
    "cascode_finger_um": "cascode",
    "load_finger_um": "load",
    "load_cascode_finger_um": "load_cascode",
    "cmfb_pair_finger_um": "cmfb_pair",
    "cmfb_mirror_finger_um": "cmfb_mirror",
    "booster_pair_finger_um": "booster_pair",
    "booster_tail_finger_um": "booster_tail",
    "booster_sink_finger_um": "booster_sink",
}
LENGTHS = {
    "cascode_l_um": "cascode",
    "load_l_um": "load",
    "load_cascode_l_um": "load_cascode",
    "cmfb_pair_l_um": "cmfb_pair",
    "cmfb_mirror_l_um": "cmfb_mirror",
    "booster_pair_l_um": "booster_pair",
}
PLATES = {"booster_compensation_um": "booster_compensation"}
# the replica cascodes take the length of the cascodes
LENGTH_OF = {"replica_cascode": "cascode"}


def _grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def _on_step(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def read_sizes(sizes=None):
    """The base sizes, whose units, fingers and fixed devices every candidate keeps."""
    if isinstance(sizes, IntegratorSizes):
        return sizes
    try:
        return read_integrator(sizes or SIZES)
    except SizesError as error:
        raise EvaluateError(str(error)) from None


def parts(sizes):
    """Every part of the netlists by its parameter key: the kit device, fingers a unit and units."""
    quad = sizes.quad
    found = {
        "quad_m1": ("nmos", 1, quad.m1.units),
        "quad_m2": ("nmos", 1, quad.m2.units),
        "replica_cascode": ("nmos", sizes.devices["cascode"].ng, sizes.replica_units),
    }
    for prefix, table in (("", sizes.devices), ("booster_", sizes.booster)):
        for name, part in table.items():
            found[prefix + name] = (part.kind, part.ng, part.units)
    return found


def defaults(sizes):
    """The netlist parameters of the base sizes: width of one instance and length of every part in um."""
    quad = sizes.quad
    values = {
        "quad_m1_w": quad.m1.finger_um, "quad_m1_l": quad.m1.l_um,
        "quad_m2_w": quad.m2.finger_um, "quad_m2_l": quad.m2.l_um,
        "replica_cascode_w": replica_cascode_um(sizes.devices["cascode"], quad.m1.units),
    }
    for prefix, table in (("", sizes.devices), ("booster_", sizes.booster)):
        for name, part in table.items():
            values[f"{prefix}{name}_w"] = part.instance_um
            values[f"{prefix}{name}_l"] = part.l_um
    return values


def committed_candidate(sizes=None):
    """The base sizes as a candidate."""
    sizes = read_sizes(sizes)
    quad, table = sizes.quad, parts(sizes)
    values = {
        "n": quad.n,
        "l1_um": quad.m1.l_um,
        "w1_over_l1": round(quad.m1.w_um / quad.m1.l_um, 6),
        "l2_ratio": quad.l2_ratio,
        "vcm_v": sizes.vcm_v,
    }
    base = defaults(sizes)
    for variable, key in FINGERS.items():
        values[variable] = round(base[f"{key}_w"] / table[key][1], 6)
    for variable, key in LENGTHS.items():
        values[variable] = base[f"{key}_l"]
    for variable, key in PLATES.items():
        if base[f"{key}_w"] != base[f"{key}_l"]:
            raise EvaluateError(f"{sizes.source}: the {key} plate is {base[f'{key}_w']:g} by {base[f'{key}_l']:g} um, "
                                "and the sizing takes a square one")
        values[variable] = base[f"{key}_l"]
    return {name: round(round(value / BY_NAME[name].step) * BY_NAME[name].step, 6) for name, value in values.items()}


def check_candidate(candidate, sizes=None):
    """A candidate's variables, each inside its bounds and on its step; a variable not given keeps its base value."""
    if not isinstance(candidate, dict):
        raise EvaluateError(f"a candidate is a dict of design variables, not {type(candidate).__name__}")
    unknown = sorted(set(candidate) - set(BY_NAME))
    if unknown:
        raise EvaluateError(f"unknown design variable {', '.join(map(repr, unknown))}; the variables are "
                            f"{', '.join(BY_NAME)}")
    values = committed_candidate(sizes)
    for name, value in candidate.items():
        variable = BY_NAME[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise EvaluateError(f"{name} = {value!r} is not a finite number")
        if not variable.low - 1e-9 <= value <= variable.high + 1e-9:
            raise EvaluateError(f"{name} = {value:g} {variable.unit}".rstrip() + f" is outside {variable.low:g} to "
                                f"{variable.high:g}")
        if not _on_step(value, variable.step):
            raise EvaluateError(f"{name} = {value:g} is off its step of {variable.step:g}")
        values[name] = float(value)
    return values


def parameters(candidate, sizes=None):
    """The netlist parameters of a candidate and vcm; the quad's W2 and L2 follow from n and go to the 10 nm grid."""
    sizes = read_sizes(sizes)
    values = check_candidate(candidate, sizes)
    table = parts(sizes)
    found = defaults(sizes)
    quad = sizes.quad

    w1_um = values["w1_over_l1"] * values["l1_um"]
    finger1 = _grid(w1_um / quad.m1.units)
    found["quad_m1_w"] = finger1
    found["quad_m1_l"] = values["l1_um"]
    found["quad_m2_w"] = _grid(finger1 * quad.m1.units / values["n"] / quad.m2.units)
    found["quad_m2_l"] = _grid(values["l2_ratio"] * values["n"] * values["l1_um"])

    for variable, key in FINGERS.items():
        found[f"{key}_w"] = round(values[variable] * table[key][1], 6)
    cascode_units = table["cascode"][2]
    found["replica_cascode_w"] = round(found["cascode_w"] * cascode_units / quad.m1.units, 6)
    for variable, key in LENGTHS.items():
        found[f"{key}_l"] = values[variable]
    for variable, key in PLATES.items():
        found[f"{key}_w"] = found[f"{key}_l"] = values[variable]
    found["vcm"] = values["vcm_v"]
    return found


# the quad's row is predicted from the fits of the common modes that hold the vcm variable's range
FIT_VCM_V = (0.5, 0.6, 0.7)


def read_fits(vcms=FIT_VCM_V):
    """The committed fit of each common mode that the quad's prediction interpolates between."""
    try:
        return {vcm: read_fit(vcm_v=vcm) for vcm in vcms}
    except FitError as error:
        raise EvaluateError(str(error)) from None


def bracket(fits, vcm_v):
    """The two fitted common modes around vcm_v and the weight of the upper one; a fitted vcm_v weighs 0."""
    fitted = sorted(fits)
    if not fitted[0] - 1e-9 <= vcm_v <= fitted[-1] + 1e-9:
        raise EvaluateError(f"vcm = {vcm_v:g} V is outside the fitted common modes "
                            f"{', '.join(f'{vcm:g}' for vcm in fitted)} V")
    for low, high in zip(fitted, fitted[1:]):
        if vcm_v <= high + 1e-9:
            return low, high, min(max((vcm_v - low) / (high - low), 0.0), 1.0)
    return fitted[0], fitted[0], 0.0


def quad_f1deg_mhz(found, sizes, fits, corner, vds_v, vcm_v):
    """The bare quad's 1-degree frequency from the fits and the equations, the lower of the schematic's and that
    of the extracted devices (the kit's post-layout flag); a quad in balance gives inf. Between two fitted common
    modes, Gm and the residual Cgd1 - Cgd2 are interpolated linearly in vcm.

    The quad's own row (quad_f1deg, its 0.1 degree share at 2 MHz) holds the compensation, which the cell's
    benches cannot see, because the booster lag swamps the quad's phase there."""
    quad = sizes.quad
    m1 = SimpleNamespace(finger_um=found["quad_m1_w"], l_um=found["quad_m1_l"], units=quad.m1.units)
    m2 = SimpleNamespace(finger_um=found["quad_m2_w"], l_um=found["quad_m2_l"], units=quad.m2.units)
    side = SimpleNamespace(m1=m1, m2=m2)
    low, high, weight = bracket(fits, vcm_v)
    lowest = math.inf
    for flag in (False, True):
        ends = [predict_quad(side, fits[vcm], corner.name, vds_v, corner.temp, post_layout=flag) for vcm in (low, high)]
        gm, delta = ((1 - weight) * ends[0][key] + weight * ends[1][key] for key in ("gm_s", "delta_cgd_f"))
        if delta != 0:
            lowest = min(lowest, gm * math.tan(math.radians(1)) / (2 * math.pi * abs(delta)))
    # a balanced quad never departs 1 degree; it reads as the quad bench's sweep end, 10 GHz
    return min(lowest, 10e9) / 1e6


def size_excess_um(found, sizes):
    """Largest excess of a finger or a length over the range of the lv model, 0 when every device is inside."""
    excess = 0.0
    for key, (kind, ng, _) in parts(sizes).items():
        if kind == "cmim":
            continue
        finger = found[f"{key}_w"] / ng
        length = found[f"{LENGTH_OF.get(key, key)}_l"]
        excess = max(excess, finger - MAX_SIZE_UM, MIN_FINGER_UM - finger, length - MAX_SIZE_UM, MIN_LENGTH_UM - length)
    return round(max(excess, 0.0), 6)


# templates

def _environment():
    return cell_environment(TEMPLATES)


def _template_error(error, name):
    if isinstance(error, jinja2.TemplateSyntaxError):
        return EvaluateError(f"templates/{error.name or name}:{error.lineno}: {error.message}")
    if isinstance(error, jinja2.TemplateNotFound):
        return EvaluateError(f"templates/{error.name}: not found under {TEMPLATES}")
    return EvaluateError(f"templates/{name}: {error}")


def _render(name, **values):
    try:
        return _environment().get_template(name).render(**values)
    except jinja2.TemplateError as error:
        raise _template_error(error, name) from None


def _macro(template, macro, *arguments):
    source = f'{{% from "{template}" import {macro} %}}{{{{ {macro}(*arguments) }}}}'
    try:
        return _environment().from_string(source).render(arguments=arguments)
    except jinja2.TemplateError as error:
        raise _template_error(error, template) from None


def netlists(sizes):
    """The quad and the integrator with every width and length a parameter, its default the base size."""
    base = defaults(sizes)
    table = parts(sizes)
    values = lambda keys: {name: _format(value) for name, value in base.items() if name.rsplit("_", 1)[0] in keys}
    device = lambda key: {"kind": table[key][0], "ng": table[key][1], "units": table[key][2], "key": key}
    quad = sizes.quad
    quad_text = _render(
        "sizing/tq_quad_param.spice.j2",
        source=source_name(sizes.source),
        parameters=values({"quad_m1", "quad_m2"}),
        m1={"units": quad.m1.units},
        m2={"units": quad.m2.units},
    )
    integrator_text = _render(
        "sizing/tq_integrator_param.spice.j2",
        source=source_name(sizes.source),
        parameters=values(set(table) - {"quad_m1", "quad_m2"}),
        d={name: device(name) for name in sizes.devices},
        b={name: device(f"booster_{name}") for name in sizes.booster},
        replica={"units": sizes.replica_units},
    )
    return quad_text, integrator_text


@dataclass(frozen=True)
class Part:
    name: str
    circuit: str
    bench: str
    target_us: float


# the held circuit is the noise bench's, which holds the gm and supply benches' circuit; the free one is the
# integrator bench's, whose held copy runs the search; the loop circuit is the loop bench's two cells
PARTS = (
    Part("gm_20", "held", "gm", GM_TARGET_S * 1e6),
    Part("noise_20", "held", "noise", GM_TARGET_S * 1e6),
    Part("supply_40", "held", "supply", GM_HIGH_S * 1e6),
    Part("point_40", "held", "point", GM_HIGH_S * 1e6),
    Part("point_10", "free", "point", GM_LOW_S * 1e6),
    Part("integrator_10", "free", "integrator", GM_LOW_S * 1e6),
    Part("loop_20", "loop", "loop", GM_TARGET_S * 1e6),
)
CIRCUITS = {"held": "noise", "free": "integrator", "loop": "loop"}
LOOP = "loop"


@dataclass(frozen=True)
class Circuit:
    name: str
    title: str
    text: str
    measure: str
    parts: tuple
    required: tuple


def _bench(name, sizes):
    text = _render(f"benches/{name}.sp.j2", source=source_name(sizes.source), vcm=_format(sizes.vcm_v),
                   ibias_ua=_format(sizes.ibias_ua))
    _, _, body = text.partition("\n")
    circuit, found, rest = body.partition("\n.control\n")
    control, ended, _ = rest.partition("\n.endc")
    if not found or not ended:
        raise EvaluateError(f"templates/benches/{name}.sp.j2: no .control block")
    circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith("* generated by"))
    return circuit, control


def _lines(text):
    return {line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")}


def _after_search(name, control, search):
    head, found, part = control.partition(search)
    if not found or head.strip() != "set num_threads=1":
        raise EvaluateError(f"templates/benches/{name}.sp.j2: its control block does not begin with the search of "
                            "templates/benches/search.j2, so its measurement cannot follow a shared search")
    return part.strip("\n")


def _printed(text):
    return tuple(word for line in text.splitlines() if line.strip().startswith("print ") for word in line.split()[1:])


def search_bounds_mv():
    """The vtune bounds of the benches' search, in mV."""
    search = _macro("benches/search.j2", "search", GM)
    bounds = []
    for name in ("vtune_low", "vtune_high"):
        match = re.search(rf"^let {name} = (\S+)$", search, flags=re.MULTILINE)
        if not match:
            raise EvaluateError(f"templates/benches/search.j2: no line 'let {name} = ...'")
        bounds.append(float(match.group(1)) * 1e3)
    return tuple(bounds)


def _shared_search():
    """The benches' search, with each vtune step applied by alter on the vtune source.

    The bench steps vtune by alterparam and reset, and a reset here expands the kit's device
    subcircuits again, which costs as much as the operating point itself.
    """
    search = _macro("benches/search.j2", "search", GM)
    adapted, count = re.subn(r"^(\s*)alterparam vtune = (\S+)\n\s*reset$", r"\1alter vtuning dc = \2", search,
                             flags=re.MULTILINE)
    if count < 2 or "reset" in adapted or "alterparam" in adapted:
        raise EvaluateError("templates/benches/search.j2: its vtune steps are not 'alterparam vtune' and 'reset' "
                            "pairs, so the evaluator cannot apply them by alter")
    return search, adapted


def circuits(sizes):
    """The held and free circuits with the measurement of one candidate on each."""
    search, adapted = _shared_search()
    benches = {name: _bench(name, sizes) for name in {part.bench for part in PARTS} | set(CIRCUITS.values())
               if name != "point"}
    found = {}
    for circuit, host in CIRCUITS.items():
        text = benches[host][0]
        lines, required, target = [], [], None
        chosen = tuple(part for part in PARTS if part.circuit == circuit)
        for index, part in enumerate(chosen):
            if part.bench == "point":
                # the tune bench's grid point at or above the 40 uS vtune, and at or below the 10 uS one
                measure = _macro("sizing/point.j2", "point", "above" if part.target_us > GM_TARGET_S * 1e6 else "below", GM)
            else:
                if not _lines(benches[part.bench][0]) <= _lines(text):
                    raise EvaluateError(f"templates/benches/{part.bench}.sp.j2: its circuit is not part of the "
                                        f"{host} bench's, which the {circuit} circuit of the sizing runs")
                measure = _after_search(part.bench, benches[part.bench][1], search)
            if part.target_us != target:
                # the search's vectors go to the const plot, where the analyses of the later parts still find them
                lines += ["setplot const", f"let gm_target_us = {part.target_us:g}", adapted]
                target = part.target_us
            lines += [f"echo {PART_MARK} = {index}", measure]
            printed = _printed(measure)
            if not printed:
                raise EvaluateError(f"{part.name}: the measurement prints no figure")
            required.append(printed)
        title = f"sizing {circuit} circuit: tq_integrator of the {host} bench, candidates set by alterparam"
        found[circuit] = Circuit(circuit, title, text, "\n".join(lines), chosen, tuple(required))
    return found


# rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    unit: str
    spec: str = ""
    margin: float = 0.0


# the flow's own margin on the tuning ends, tighter than the specification's rows: the tune bench judges the
# ends at its grid points, and a point that sits within a step's fraction of 10 or 40 uS there has nothing left
# for the layout or mismatch
TUNE_MARGIN = 0.02

ROWS = (
    Row("gm_target", "gm_20.gm_us", "target", "uS"),
    Row("gm_tune_low", "point_10.gm_us", "target", "uS"),
    Row("gm_tune_high", "point_40.gm_us", "target", "uS"),
    Row("f1deg", "gm_20.f1deg_mhz", "min", "MHz", "f1deg"),
    Row("noise", "noise_20.vn_1mhz_nv", "max", "nV/rtHz", "noise"),
    Row("idd", "supply_40.idd_ua", "max", "uA", "idd"),
    Row("drain_error", "gm_20.drain_error_mv", "max", "mV", "drain_error"),
    Row("drain_error_low", "point_10.drain_error_mv", "max", "mV", "drain_error"),
    Row("drain_error_high", "point_40.drain_error_mv", "max", "mV", "drain_error"),
    Row("following_low", "point_10.follow_percent", "max", "%"),
    Row("following_high", "point_40.follow_percent", "max", "%"),
    Row("grid_gm_low", "point_10.grid_gm_us", "max", "uS", "gm_tune_low", TUNE_MARGIN),
    Row("grid_gm_high", "point_40.grid_gm_us", "min", "uS", "gm_tune_high", TUNE_MARGIN),
    Row("dc_gain", "integrator_10.dc_gain", "min", "", "dc_gain"),
    Row("cmfb_peaking", "integrator_10.cmfb_peaking_db", "max", "dB", "cmfb_peaking"),
    Row("booster_peaking", "integrator_10.booster_peaking_db", "max", "dB", "booster_peaking"),
    Row("cm_error", "integrator_10.cm_error_mv", "max", "mV", "cm_error"),
    Row("gm_loop", "loop_20.gm_us", "target", "uS"),
    Row("out_of_latch", "loop_20.out_of_latch", "min", "", "out_of_latch"),
    Row("quad_f1deg", "quad.f1deg_mhz", "min", "MHz", "quad_f1deg"),
    Row("sizes", "", "max", "um"),
)
# each search is read from the first part that follows it
SEARCHES = {"gm_20": GM_TARGET_S * 1e6, "point_40": GM_HIGH_S * 1e6, "point_10": GM_LOW_S * 1e6,
            "loop_20": GM_TARGET_S * 1e6}
LOOP_ROWS = ("gm_loop", "out_of_latch")


def spec_rows(path=SIGNOFF):
    path = Path(path)
    specs = {}
    try:
        data = tomllib.loads(path.read_text())
        tables = list(data.get("spec", []))
        if "include" in data:
            tables = list(tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])) + tables
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EvaluateError(f"{path}: cannot be read ({error})") from None
    for table in tables:
        specs.setdefault(table.get("name"), table)
    return specs


def limits(path=SIGNOFF):
    """The limit of every row: a spec's min or max, tightened by the row's margin, a search's target, the tune
    bench's 1 % and 0 um."""
    specs = spec_rows(path)
    found = {}
    for row in ROWS:
        if row.sense == "target":
            found[row.name] = SEARCHES[row.figure.split(".")[0]]
        elif row.spec:
            if row.spec not in specs or row.sense not in specs[row.spec]:
                raise EvaluateError(f"{path}: no {row.sense} of spec {row.spec!r}, which row {row.name} needs")
            value = float(specs[row.spec][row.sense])
            found[row.name] = value * (1 - row.margin) if row.sense == "max" else value * (1 + row.margin)
        elif row.name.startswith("following"):
            found[row.name] = FOLLOW_LIMIT_PERCENT
        else:
            found[row.name] = 0.0
    return found


def _shortfall(row, limit, figures):
    """Violation of a row, positive and in the row's unit; a figure that was not measured falls short by its limit."""
    if row.name == "sizes":
        return figures.get("sizes_um", 0.0)
    value = figures.get(row.figure)
    if value is None or not math.isfinite(value):
        return abs(limit) or 1.0
    if row.sense == "target":
        if figures.get(row.figure.split(".")[0] + ".converged") == 1:
            return 0.0
        # a search stopped outside its tolerance has missed by at least the tolerance
        return max(abs(value - limit), 1e-3 * limit)
    if row.sense == "min":
        return max(limit - value, 0.0)
    return max(value - limit, 0.0)


def search_status(figures, part, bounds_mv):
    if figures.get(f"{part}.converged") == 1:
        return "converged"
    vtune = figures.get(f"{part}.vtune_mv")
    if vtune is not None and any(abs(vtune - bound) < 1e-3 for bound in bounds_mv):
        return "at_bound"
    return "failed"


@dataclass
class CornerResult:
    status: str
    figures: dict
    violations: dict
    failures: list


@dataclass
class Evaluation:
    candidate: dict
    parameters: dict
    status: str
    noise_nv: float
    violations: dict
    corners: dict
    looped: bool = False

    @property
    def constraints(self):
        """Violations in the order of ROWS, for a constrained search."""
        return [self.violations[row.name] for row in ROWS]

    @property
    def feasible(self):
        return all(value <= 0 for value in self.violations.values())

    def worst(self, figure, sense):
        """A figure at its worst corner, sense "min" for one that must stay high; a corner without it gives nan."""
        values = [result.figures.get(figure, math.nan) for result in self.corners.values()]
        if any(math.isnan(value) for value in values):
            return math.nan
        return min(values) if sense == "min" else max(values)


def _corner_result(figures, failures, row_limits, bounds_mv, looped=True):
    """The status and violations of one corner; without looped, the loop search is left out of the status and the
    loop rows fall short by their limits, since their figures were never measured."""
    figures = dict(figures)
    measured = not failures
    for name, value in list(figures.items()):
        if not math.isfinite(value):
            failures.append(f"{name} is {value}")
            measured = False
    searches = [search_status(figures, part, bounds_mv) for part in SEARCHES if looped or part != "loop_20"]
    if not measured or "failed" in searches:
        status = "failed"
    elif "at_bound" in searches:
        status = "at_bound"
    else:
        status = "converged"
    violations = {row.name: _shortfall(row, row_limits[row.name], figures) for row in ROWS}
    return CornerResult(status, figures, violations, failures)


# runs

def _ngspice(deck, folder, name, kit, timeout):
    """Run a deck with its log in the order ngspice wrote it, so that every message falls in its parameter set."""
    folder = spice._prepare(folder, kit)
    path = folder / f"{name}.sp"
    path.write_text(spice._seeded(deck))
    if shutil.which("ngspice") is None:
        raise EvaluateError(f"{path}: ngspice is not on PATH")
    environment = dict(os.environ, PDK=kit)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise EvaluateError(f"{path}: ngspice did not finish within {timeout} s") from None
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode < 0:
        raise EvaluateError(f"{path}: ngspice was stopped by signal {-result.returncode}")
    if result.returncode != 0:
        raise EvaluateError(f"{path}: ngspice exited with {result.returncode}")
    return log


def read_sets(log, where, count, circuit):
    """Figures of every parameter set by part, and the lines that show a set's analysis found no solution."""
    sets = []
    for line in log.splitlines():
        text = line.strip()
        if FAILURE.search(line):
            if not sets:
                raise EvaluateError(f"{where}: {text}")
            sets[-1]["failures"].append(text)
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name == SET_MARK:
                if value != str(len(sets)):
                    raise EvaluateError(f"{where}: parameter sets out of order at {text!r}")
                sets.append({"parts": [], "failures": [], "errors": []})
                continue
            if not sets:
                raise EvaluateError(f"{where}: figure before the first parameter set: {text!r}")
            found = sets[-1]["parts"]
            if name == PART_MARK:
                if value != str(len(found)) or len(found) == len(circuit.parts):
                    raise EvaluateError(f"{where}: parts out of order at {text!r}")
                found.append({})
                continue
            try:
                number = float(value)
            except ValueError:
                raise EvaluateError(f"{where}: cannot read {value!r} in line {text!r}") from None
            if not found:
                raise EvaluateError(f"{where}: figure before the first part of set {len(sets) - 1}: {text!r}")
            if name in found[-1]:
                raise EvaluateError(f"{where}: {name} is printed more than once in part "
                                    f"{circuit.parts[len(found) - 1].name} of set {len(sets) - 1}")
            found[-1][name] = number
            continue
        if ERROR.search(line):
            if not sets:
                raise EvaluateError(f"{where}: {text}")
            sets[-1]["errors"].append(text)
    if len(sets) != count:
        raise EvaluateError(f"{where}: {len(sets)} of {count} parameter sets ran")

    results = []
    for index, found in enumerate(sets):
        figures = {}
        for part, printed in zip(circuit.parts, found["parts"]):
            figures.update({f"{part.name}.{name}": value for name, value in printed.items()})
        if not found["failures"]:
            if found["errors"]:
                raise EvaluateError(f"{where}: set {index}: {found['errors'][0]}")
            for part, required in zip(circuit.parts, circuit.required):
                missing = [name for name in required if f"{part.name}.{name}" not in figures]
                if missing:
                    raise EvaluateError(f"{where}: set {index} printed no {part.name}.{missing[0]}")
        results.append((figures, found["failures"]))
    return results


@dataclass(frozen=True)
class Job:
    circuit: Circuit
    corner: object
    indices: tuple
    sets: tuple
    include_texts: tuple
    base: Path
    kit: str


def _run_job(job):
    folder = spice.worker_folder(f"sizing-{job.corner.name}-{job.circuit.name}", job.base)
    include = cells_include(folder, job.include_texts, job.kit)
    corner = job.corner
    circuit = (f"{job.circuit.title}\n{header(corner.process, corner.temp, corner.vdd, job.kit)}"
               f".include {include.resolve()}\n{job.circuit.text}")
    deck = batch_deck(circuit, list(job.sets), job.circuit.measure)
    log = _ngspice(deck, folder, job.circuit.name, job.kit, TIMEOUT_S * (1 + len(job.sets)))
    return read_sets(log, str(folder / f"{job.circuit.name}.sp"), len(job.sets), job.circuit)


def _chunks(indices, count):
    count = max(1, min(count, len(indices)))
    size, extra = divmod(len(indices), count)
    chunks, start = [], 0
    for number in range(count):
        end = start + size + (1 if number < extra else 0)
        chunks.append(tuple(indices[start:end]))
        start = end
    return chunks


def _jobs(circuits, corners, indices, found, workers, batched, include_texts, base, kit):
    jobs = []
    for corner in corners:
        for circuit in circuits:
            chunks = _chunks(indices, workers) if batched else [(index,) for index in indices]
            for chunk in chunks:
                if chunk:
                    jobs.append(Job(circuit, corner, chunk, tuple(found[index] for index in chunk), include_texts,
                                    base, kit))
    return jobs


def _collect(jobs, workers, collected):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(_run_job, jobs))
    for job, outcome in zip(jobs, outcomes):
        for index, (figures, failures) in zip(job.indices, outcome):
            collected[index, job.corner.name][0].update(figures)
            collected[index, job.corner.name][1].extend(failures)


def combine(candidate, found, results, looped=True):
    """One candidate's Evaluation from its corners: the worst status, noise and violation of any corner."""
    statuses = [result.status for result in results.values()]
    status = next(name for name in reversed(STATUSES) if name in statuses)
    noise = max(result.figures.get("noise_20.vn_1mhz_nv", math.inf) for result in results.values())
    violations = {row.name: max(result.violations[row.name] for result in results.values()) for row in ROWS}
    return Evaluation(candidate, found, status, noise, violations, results, looped)


def evaluate(candidates, corners=None, workers=1, batched=True, sizes=None, kit=KIT, folder=None):
    """Evaluate candidates at every corner; one Evaluation a candidate, in order.

    With batched, each worker runs its share of the candidates in one ngspice process a circuit and
    corner; without, every candidate has its own processes. The loop bench's transient costs as much
    as the other two circuits together, so it runs only on the candidates that meet every other row at
    every corner; the rest are infeasible already, and their loop rows fall short by their limits.
    """
    try:
        kit_root(kit)
    except SizesError as error:
        raise EvaluateError(str(error)) from None
    sizes = read_sizes(sizes)
    corners = list(corners) if corners is not None else locked_corners()
    if not corners:
        raise EvaluateError("no corner to evaluate at")
    candidates = list(candidates)
    values = [check_candidate(candidate, sizes) for candidate in candidates]
    found = [parameters(candidate, sizes) for candidate in candidates]
    excess = [size_excess_um(netlist, sizes) for netlist in found]
    row_limits = limits()
    bounds_mv = search_bounds_mv()
    fits = read_fits()
    include_texts = netlists(sizes)
    built = circuits(sizes)
    base = Path(folder) if folder else ROOT / "build" / "runs"
    workers = max(1, min(int(workers), os.cpu_count() or 1))

    def results(index, looped):
        found_corners = {}
        for corner in corners:
            figures, failures = collected[index, corner.name]
            if excess[index] > 0:
                failures = [f"a finger or length is {excess[index]:g} um outside the range of the lv model"]
            figures = dict(figures, sizes_um=excess[index])
            vtune_mv = figures.get("gm_20.vtune_mv")
            device = fits[FIT_VCM_V[0]].device(corner.name, "nmos")
            # the fit covers the VDS of its tables only, so a quad tuned outside them stays unmeasured and falls short
            if (figures.get("gm_20.converged") == 1 and excess[index] <= 0
                    and min(device.noise_vds_mv) <= vtune_mv <= max(device.vds_mv)):
                figures["quad.f1deg_mhz"] = quad_f1deg_mhz(found[index], sizes, fits, corner, vtune_mv / 1e3,
                                                           found[index]["vcm"])
            found_corners[corner.name] = _corner_result(figures, list(failures), row_limits, bounds_mv, looped)
        return found_corners

    collected = {(index, corner.name): ({}, []) for index in range(len(candidates)) for corner in corners}
    simulated = [index for index, amount in enumerate(excess) if amount <= 0]
    others = [circuit for name, circuit in built.items() if name != LOOP]
    _collect(_jobs(others, corners, simulated, found, workers, batched, include_texts, base, kit), workers, collected)
    first = {index: results(index, False) for index in range(len(candidates))}

    gated = []
    for index in simulated:
        rows = [result.violations[row.name] for result in first[index].values() for row in ROWS
                if row.name not in LOOP_ROWS]
        if all(value <= 0 for value in rows):
            gated.append(index)
    if gated:
        jobs = _jobs([built[LOOP]], corners, gated, found, workers, batched, include_texts, base, kit)
        _collect(jobs, workers, collected)

    evaluations = []
    for index, candidate in enumerate(candidates):
        looped = index in gated
        found_corners = results(index, True) if looped else first[index]
        evaluations.append(combine(values[index], found[index], found_corners, looped))
    return evaluations


@dataclass(frozen=True)
class Speed:
    candidates: int
    workers: int
    batched_per_s: float
    single_per_s: float
    batched: list
    single: list

    @property
    def ratio(self):
        return self.batched_per_s / self.single_per_s


def measure_speed(candidates, corner, workers=1, sizes=None, folder=None):
    """Candidates a second at one corner, batched against one ngspice process a candidate and circuit."""
    candidates = list(candidates)
    rates, results = {}, {}
    for batched in (True, False):
        start = time.perf_counter()
        results[batched] = evaluate(candidates, [corner], workers, batched, sizes, folder=folder)
        rates[batched] = len(candidates) / (time.perf_counter() - start)
    return Speed(len(candidates), workers, rates[True], rates[False], results[True], results[False])
