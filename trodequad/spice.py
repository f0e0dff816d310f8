import os
import re
import shutil
import subprocess
from pathlib import Path

from trodequad.sizes import check_kit

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror\b.*:|measure.*failed|no such vector|could not find", re.IGNORECASE)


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


def _prepare(folder, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run(deck, folder, name="run", kit=KIT, timeout=600):
    """Run a deck in batch ngspice in its own folder and return the figures it printed."""
    folder = _prepare(folder, kit)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=kit)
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
    return figures(log, str(path))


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
        values[name] = value
    return values
