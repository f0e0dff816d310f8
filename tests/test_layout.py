import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = {"inp", "inn", "xa", "xb", "vss"}

# label layer -> drawn metal layer
READER = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
print("top", top.name)
metals = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
for (text_layer, text_type), (metal_layer, metal_type) in metals.items():
    texts = layout.find_layer(text_layer, text_type)
    metal = layout.find_layer(metal_layer, metal_type)
    if texts is None:
        continue
    region = pya.Region(top.begin_shapes_rec(metal)) if metal is not None else pya.Region()
    for shape in top.shapes(texts).each():
        point = shape.text.trans.disp
        on_metal = not region.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1))).is_empty()
        print("label", shape.text.string, text_layer, on_metal)
"""


def klayout(*arguments, cwd):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return subprocess.run(["klayout", "-zz", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


def generate(tmp_path, sizes):
    out = tmp_path / "tq_quad.gds"
    result = klayout("-rd", f"root={ROOT}", "-rd", f"sizes={sizes}", "-rd", f"out={out}",
                     "-r", str(ROOT / "layout" / "quad.py"), cwd=tmp_path)
    return result, out


def labels(tmp_path, gds):
    script = tmp_path / "read_labels.py"
    script.write_text(READER)
    result = klayout("-rd", f"gds={gds}", "-r", str(script), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    top = [line[1] for line in lines if line[0] == "top"]
    found = {line[1]: line[3] == "True" for line in lines if line[0] == "label"}
    return top, found


def test_top_cell_carries_every_port_label_on_metal(tmp_path):
    result, gds = generate(tmp_path, ROOT / "design" / "tq_quad.sizes.toml")
    assert result.returncode == 0, result.stderr
    top, found = labels(tmp_path, gds)
    assert top == ["tq_quad"]
    assert set(found) == PORTS
    assert all(found.values()), found


def test_garbled_sizes_file_fails(tmp_path):
    result, gds = generate(tmp_path, CASES / "sizes_garbled.toml")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert not gds.exists()


def test_missing_sizes_file_fails(tmp_path):
    result, gds = generate(tmp_path, tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert not gds.exists()
