"""Layout and extraction helpers that the layout and prediction tests share."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def klayout(*arguments, cwd):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")

    # the kit's PCells write fixed-name files into the temporary folder, so parallel runs
    # sharing one folder collide
    temporary = Path(cwd) / "tmp"
    temporary.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(temporary)
    return subprocess.run(["klayout", "-zz", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


def generate(folder, sizes):
    out = folder / "tq_quad.gds"
    result = klayout("-rd", f"sizes={sizes}", "-rd", f"out={out}",
                     "-r", str(ROOT / "layout" / "quad.py"), cwd=folder)
    return result, out


def extract(folder, sizes, gds):
    """signoff extract of tq_quad in a folder laid out as the project's root, with the
    schematic built from the sizes file."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    (folder / "cells").mkdir()
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copy(gds, folder / "build" / "gds" / "tq_quad.gds")

    result = subprocess.run([sys.executable, "-m", "trodequad", "netlist", "--sizes", str(sizes),
                             "--out", str(folder / "cells" / "tq_quad.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["signoff", "extract", "signoff/tq_integrator.toml", "tq_quad"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = folder / "build" / "extracted" / "tq_quad.spice"
    if not extracted.is_file():
        pytest.fail(f"signoff extract wrote no {extracted}")
    return extracted.read_text()
