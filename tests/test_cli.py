import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import trodequad.calibrate
import trodequad.corners
from trodequad.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "tq_quad.sizes.toml"


def refused(capsys, argv, phrase):
    """The command exits 1 with one line on stderr that holds the phrase, and writes nothing to stdout."""
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert phrase in err
    assert err.count("\n") == 1, err
    assert out == ""


# outputs

def test_netlist_onto_its_own_sizes_refused(tmp_path, capsys):
    sizes = tmp_path / "tq_quad.sizes.toml"
    shutil.copy(SIZES, sizes)
    refused(capsys, ["netlist", "--sizes", str(sizes), "--out", str(sizes)], "is also an input of the command")
    assert sizes.read_text() == SIZES.read_text()


def test_output_that_is_a_folder_refused(tmp_path, capsys):
    refused(capsys, ["netlist", "--out", str(tmp_path)], "is a folder, not a file to write")


def test_output_below_a_file_refused(tmp_path, capsys):
    (tmp_path / "file").write_text("x")
    refused(capsys, ["netlist", "--out", str(tmp_path / "file" / "tq_quad.spice")], "is a file, so nothing can be written")


def test_start_onto_its_fit_refused(tmp_path, capsys):
    fit = tmp_path / "fit.toml"
    shutil.copy(ROOT / "design" / "sg13g2_lv_fit.toml", fit)
    refused(capsys, ["size", "--start", "--fit", str(fit), "--out", str(fit)], "is also an input of the command")


def test_size_output_folder_refused_before_the_run(tmp_path, capsys):
    refused(capsys, ["size", "--start", "--out", str(tmp_path)], "is a folder")


def test_predict_folder_that_is_a_file_refused_before_any_run(tmp_path, capsys):
    (tmp_path / "file").write_text("x")
    refused(capsys, ["predict", "--folder", str(tmp_path / "file")], "is a file, not a folder for the runs")
    refused(capsys, ["predict", "--folder", str(tmp_path / "file" / "runs")], "is a file, so no folder can be made")


# inputs

def test_garbled_limits_file_refused_by_start(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trodequad.corners, "LIMITS", CASES / "limits_garbled.toml")
    refused(capsys, ["size", "--start", "--out", str(tmp_path / "start.toml")], "not valid TOML")
    assert not (tmp_path / "start.toml").exists()


def test_garbled_limits_file_refused_by_predict(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trodequad.corners, "LIMITS", CASES / "limits_garbled.toml")
    refused(capsys, ["predict", "--folder", str(tmp_path)], "not valid TOML")


def test_empty_kit_folder_refused(tmp_path, capsys, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    refused(capsys, ["deck", str(CASES / "deck_divider.sp"), "--folder", str(tmp_path / "run")], ".spiceinit")


def test_prediction_beyond_30_percent_exits_1(tmp_path, capsys, monkeypatch):
    import trodequad.predict as predict

    row = {"quad": "sized", "corner": "tt", "figure": "f1deg", "unit": "MHz", "vds_mv": 60.0,
           "predicted": 131.0, "simulated": 100.0, "deviation": 0.31}
    monkeypatch.setattr(predict, "prediction_check", lambda fit, corners, folder: ([row], {}))
    monkeypatch.setattr(trodequad.calibrate, "read_fit", lambda: None)
    assert main(["predict", "--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "1 beyond 30 %" in out
    assert "1 of 1 comparisons are beyond 30 %" in err and err.count("\n") == 1


def test_prediction_just_inside_30_percent_exits_0(tmp_path, capsys, monkeypatch):
    import trodequad.predict as predict

    row = {"quad": "sized", "corner": "tt", "figure": "f1deg", "unit": "MHz", "vds_mv": 60.0,
           "predicted": 129.0, "simulated": 100.0, "deviation": 0.29}
    monkeypatch.setattr(predict, "prediction_check", lambda fit, corners, folder: ([row], {}))
    monkeypatch.setattr(trodequad.calibrate, "read_fit", lambda: None)
    assert main(["predict", "--folder", str(tmp_path)]) == 0
    assert "0 beyond 30 %" in capsys.readouterr().out


# study decks

def test_deck_prints_its_figure_at_the_given_supply(tmp_path, capsys):
    assert main(["deck", str(CASES / "deck_divider.sp"), "--vdd", "1.1", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "vmid = 0.55\n"


@pytest.mark.parametrize("name, phrase", [
    ("deck_no_title.sp", "the first line must be a title, but it reads 'vsupply top 0 {vdd}'"),
    ("deck_fixed_supply.sp", "no supply is fed from {vdd}"),
    ("deck_no_figure.sp", "printed no figure"),
])
def test_bad_deck_refused(tmp_path, capsys, name, phrase):
    refused(capsys, ["deck", str(CASES / name), "--folder", str(tmp_path)], phrase)


@pytest.mark.parametrize("option, value, phrase", [
    ("--temp", "150.1", "--temp 150.1 is outside -55 to 150 C"),
    ("--temp", "-55.1", "--temp -55.1 is outside -55 to 150 C"),
    ("--temp", "1e6", "--temp 1e+06 is outside"),
    ("--vdd", "1.33", "--vdd 1.33 is outside 0 to 1.32 V"),
    ("--vdd", "0", "--vdd 0 is outside 0 to 1.32 V"),
    ("--vdd", "1e3", "--vdd 1000 is outside"),
    ("--temp", "nan", "'nan' is not a finite number"),
    ("--vdd", "inf", "'inf' is not a finite number"),
    ("--process", "xx", "process 'xx' is not one of"),
])
def test_deck_condition_out_of_range_refused(tmp_path, capsys, option, value, phrase):
    refused(capsys, ["deck", str(CASES / "deck_divider.sp"), option, value, "--folder", str(tmp_path)], phrase)


def test_deck_at_the_edges_of_its_range_runs(tmp_path, capsys):
    assert main(["deck", str(CASES / "deck_divider.sp"), "--temp", "150", "--vdd", "1.32", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "vmid = 0.66\n"


def test_missing_deck_refused(tmp_path, capsys):
    refused(capsys, ["deck", str(tmp_path / "absent.sp"), "--folder", str(tmp_path)], "cannot be read")


# the command as a process

def test_usage_fault_is_one_line_and_exit_1(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "trodequad", "deck", str(CASES / "deck_divider.sp"), "--temp", "nan"],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "not a finite number" in result.stderr


def test_runs_outside_the_repository(tmp_path):
    out = tmp_path / "tq_quad.spice"
    result = subprocess.run([sys.executable, "-m", "trodequad", "netlist", "--out", str(out)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "cells" / "tq_quad.spice").read_text()


def subcommands():
    import argparse

    from trodequad.cli import parser

    top = parser()
    choices = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction)).choices
    return choices


@pytest.mark.parametrize("command", ["netlist", "deck", "equations", "reproduce", "calibrate", "size", "predict"])
def test_help_gives_every_option_a_line_with_its_default(command):
    from trodequad.cli import Help

    command_parser = subcommands()[command]
    formatter = Help(command)
    for action in command_parser._actions:
        assert action.help, f"{command} {action.dest} has no help"
        shown = formatter._get_help_string(action)
        if action.default not in (None, False, "==SUPPRESS=="):
            assert "default" in shown, f"{command} {action.dest}: {shown}"


def test_help_names_every_subcommand():
    assert set(subcommands()) == {"netlist", "deck", "equations", "reproduce", "calibrate", "size", "predict"}


# the bench of make all after a sizes edit

def test_bench_refuses_a_netlist_that_lags_its_sizes(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    for name in ("Makefile", "pyproject.toml", "design/tq_quad.sizes.toml", "templates/tq_quad.spice.j2",
                 "trodequad/cell.py", "trodequad/sizes.py", "cells/tq_quad.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "build" / "venv").mkdir(parents=True)
    (tmp_path / "build" / "venv" / "installed").write_text("")
    (tmp_path / "build" / "cells").mkdir()
    built = tmp_path / "build" / "cells" / "tq_quad.spice"
    built.write_text((ROOT / "cells" / "tq_quad.spice").read_text().replace("l=8u", "l=6u"))
    later = os.stat(tmp_path / "build" / "venv" / "installed").st_mtime + 10
    os.utime(built, (later, later))

    result = subprocess.run(["make", "-s", "bench"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cells/tq_quad.spice differs from the netlist built from its sizes" in result.stderr
    assert "signoff" not in result.stdout
