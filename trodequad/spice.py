import itertools
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from trodequad import ROOT
from trodequad.sizes import check_kit

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SEED = 20261224
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# ngspice drops a malformed instance with only a warning and simulates the rest, so those count too
ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror\b.*:|measure.*failed|no such vector|could not find|unknown model"
    r"|instance line, ignored|can't find model|unknown parameter|is not available or has zero length",
    re.IGNORECASE,
)
SET_MARK = "batch_set"


class SpiceError(RuntimeError):
    pass


def kit_root(kit=KIT):
    check_kit(kit)
    return Path(os.environ["PDK_ROOT"]) / kit


def header(process="tt", temp=27.0, vdd=1.2, kit=KIT):
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    return (
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
    )


def deck_text(title, body, process="tt", temp=27.0, vdd=1.2, include=None):
    """A deck of a title line, the kit header, an .include of a cell when one is given, and a body."""
    if not title.strip() or "\n" in title:
        raise SpiceError(f"deck title {title!r} must be one line of text")
    cell = "" if include is None else f".include {Path(include).resolve()}\n"
    return f"{title}\n{header(process, temp, vdd)}{cell}{body}"


def render(template, **values):
    """Render a deck from templates/; a value the template names but is not given is an error."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(template).render(**values)
    except jinja2.TemplateError as error:
        raise SpiceError(f"templates/{template}: {error}") from None


_counter = itertools.count()


def worker_folder(tag="run", base=None):
    """A new run folder under build/runs that no other worker is given."""
    base = Path(base or ROOT / "build" / "runs")
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{tag}-{os.getpid()}-{next(_counter)}-", dir=base))


def _prepare(folder, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kit is not None:
        shutil.copy(kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def _seeded(deck):
    title, _, body = deck.partition("\n")
    return f"{title}\n.options seed={SEED}\n{body}"


CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")


def cells_include(folder, texts, kit=KIT, cap="cap_typ"):
    """One include file of the capacitor models that cap_cmim needs and the given netlist texts, in order."""
    if cap not in CAP_CORNERS:
        raise SpiceError(f"capacitor corner {cap!r} is not one of {', '.join(CAP_CORNERS)}")
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".lib {models / 'cornerCAP.lib'} {cap}\n" + "".join(texts))
    return path


def run_log(deck, folder, name="run", kit=KIT, timeout=600):
    """Run a deck in batch ngspice in its own folder and return its log, after checking it."""
    folder = _prepare(folder, kit)
    path = folder / f"{name}.sp"
    path.write_text(_seeded(deck))
    environment = dict(os.environ)
    if kit is not None:
        environment["PDK"] = kit
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{path}: ngspice is not on PATH")
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if ERROR.search(line):
            raise SpiceError(f"{path}: {line.strip()}")
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}")
    return log


def run(deck, folder, name="run", kit=KIT, timeout=600):
    """Run a deck and return the figures it printed as 'name = value'."""
    log = run_log(deck, folder, name, kit, timeout)
    return figures(log, str(Path(folder) / f"{name}.sp"))


def batch_deck(circuit, sets, measure):
    """A deck that runs measure once for each parameter set, with alterparam and reset.

    circuit holds the title line, models, .param defaults and netlist; measure is the
    control text of one set and prints its figures.
    """
    if not sets:
        raise SpiceError("a batch needs at least one parameter set")
    lines = [circuit.rstrip("\n"), ".control", "set num_threads=1"]
    for index, values in enumerate(sets):
        for parameter, value in values.items():
            lines.append(f"alterparam {parameter} = {value:.9g}" if isinstance(value, float)
                         else f"alterparam {parameter} = {value}")
        lines += ["reset", f"echo {SET_MARK} = {index}", measure.strip("\n"), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_batch(circuit, sets, measure, folder, name="batch", kit=KIT, timeout=600):
    """Run a batch in one ngspice process and return one figures dict per set, in order."""
    log = run_log(batch_deck(circuit, sets, measure), folder, name, kit, timeout)
    where = str(Path(folder) / f"{name}.sp")
    results = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == SET_MARK:
            if int(float(match.group(2))) != len(results):
                raise SpiceError(f"{where}: parameter sets out of order at {line.strip()!r}")
            results.append({})
        elif match:
            if not results:
                raise SpiceError(f"{where}: figure before the first parameter set: {line.strip()!r}")
            for figure, value in figures(line, where).items():
                if figure in results[-1]:
                    raise SpiceError(f"{where}: {figure} is printed more than once in parameter set "
                                     f"{len(results) - 1} ({results[-1][figure]:g} and {value:g})")
                results[-1][figure] = value
    if len(results) != len(sets):
        raise SpiceError(f"{where}: {len(results)} of {len(sets)} parameter sets ran")
    for index, result in enumerate(results):
        if not result:
            raise SpiceError(f"{where}: parameter set {index} printed no figure")
    return results


def figures(log, where="log"):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{where}: cannot read {text!r} in line {line.strip()!r}") from None
        if name in values:
            raise SpiceError(f"{where}: {name} is printed more than once ({values[name]:g} and {value:g})")
        values[name] = value
    return values


def read_raw(path, *traces):
    """Traces of an ngspice raw file as numpy arrays, through spicelib."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        trace_names = raw.get_trace_names()
    except Exception as error:
        raise SpiceError(f"{path}: cannot be read as a raw file ({error})") from None
    if not trace_names:
        raise SpiceError(f"{path}: cannot be read as a raw file (no traces)")
    names = {name.lower(): name for name in trace_names}
    values = {}
    for trace in traces:
        if trace.lower() not in names:
            raise SpiceError(f"{path}: no trace {trace!r}")
        values[trace] = raw.get_trace(names[trace.lower()]).get_wave(0)
    return values
