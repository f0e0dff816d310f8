import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import trodequad.corners
import trodequad.fit
from trodequad.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "tq_integrator.sizes.toml"
# the start point at vcm = 0.6 V, whose quad the prediction cases below were measured on
START = ROOT / "design" / "tq_integrator.start.sizes.toml"


def refused(capsys, argv, phrase):
    """The command exits 1 with one line on stderr that holds the phrase, and writes nothing to stdout."""
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert phrase in err
    assert err.count("\n") == 1, err
    assert out == ""


# outputs

def test_netlist_onto_its_own_sizes_refused(tmp_path, capsys):
    sizes = tmp_path / "tq_integrator.sizes.toml"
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
    shutil.copy(ROOT / "design" / "sg13g2_lv_fit_vcm0.6.toml", fit)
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


def check_with(monkeypatch, share, sense=True):
    import trodequad.predict as predict

    row = {"quad": "sized", "corner": "tt", "figure": "f1deg", "unit": "MHz", "vds_mv": 60.0,
           "predicted": 100.0 * (1 + 0.3 * share), "simulated": 100.0, "deviation": 0.3 * share, "share": share,
           "sense": sense, "passed": share <= 1 and sense}
    monkeypatch.setattr(predict, "prediction_check", lambda fit, corners, folder, extracted=None: ([row], {}))
    monkeypatch.setattr(trodequad.fit, "read_fit", lambda **vcm: None)


def test_prediction_beyond_its_limit_exits_1(tmp_path, capsys, monkeypatch):
    check_with(monkeypatch, 1.01)
    assert main(["predict", "--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "1 missed" in out
    assert "1 of 1 comparisons missed, the furthest sized tt f1deg at 101 % of its allowed error" in err
    assert err.count("\n") == 1


def test_prediction_just_inside_its_limit_exits_0(tmp_path, capsys, monkeypatch):
    check_with(monkeypatch, 0.99)
    assert main(["predict", "--folder", str(tmp_path)]) == 0
    assert "0 missed" in capsys.readouterr().out


def test_prediction_of_the_wrong_sense_exits_1(tmp_path, capsys, monkeypatch):
    check_with(monkeypatch, 0.2, sense=False)
    assert main(["predict", "--folder", str(tmp_path)]) == 1
    assert "of the wrong sense" in capsys.readouterr().err


# study decks

def test_deck_prints_its_figure_at_the_given_supply(tmp_path, capsys):
    assert main(["deck", str(CASES / "deck_divider.sp"), "--vdd", "1.1", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "vmid = 0.55\n"


@pytest.mark.parametrize("name, phrase", [
    ("deck_no_title.sp", "the first line must be a title, but it reads 'vsupply top 0 {vdd}'"),
    ("deck_no_figure.sp", "printed no figure"),
])
def test_bad_deck_refused(tmp_path, capsys, name, phrase):
    refused(capsys, ["deck", str(CASES / name), "--folder", str(tmp_path)], phrase)


def test_supply_of_a_deck_that_ignores_it_refused(tmp_path, capsys):
    refused(capsys, ["deck", str(CASES / "deck_fixed_supply.sp"), "--vdd", "1.1", "--folder", str(tmp_path)],
            "no supply is fed from {vdd}")


def test_deck_without_supply_runs_at_the_nominal_one(tmp_path, capsys):
    assert main(["deck", str(CASES / "deck_fixed_supply.sp"), "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "vmid = 0.6\n"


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


@pytest.mark.parametrize("command", ["netlist", "benches", "deck", "equations", "reproduce", "calibrate", "size", "predict"])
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
    assert set(subcommands()) == {"netlist", "benches", "deck", "equations", "reproduce", "calibrate", "size", "predict"}


# the bench of make all after a sizes edit

def make_tree_with_lagging(tmp_path, lagging_name):
    """A copy of the sources with every built netlist and bench newer than its inputs; the one named lags its committed copy."""
    for name in ("Makefile", "pyproject.toml", "design/tq_integrator.sizes.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    for folder in ("templates", "trodequad", "cells", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "build" / "venv").mkdir(parents=True)
    (tmp_path / "build" / "venv" / "installed").write_text("")
    later = os.stat(tmp_path / "build" / "venv" / "installed").st_mtime + 10
    for folder, suffix in (("cells", ".spice"), ("benches", ".sp")):
        (tmp_path / "build" / folder).mkdir()
        for committed in sorted((ROOT / folder).glob("*" + suffix)):
            text = committed.read_text()
            if f"{folder}/{committed.name}" == lagging_name:
                lagged = (re.sub(r" l=[\d.]+u", " l=6u", text, count=1) if folder == "cells"
                          else re.sub(r"^\.param vtune=\S+$", ".param vtune=0.0777", text, count=1, flags=re.MULTILINE))
                assert lagged != text
                text = lagged
            built = tmp_path / "build" / folder / committed.name
            built.write_text(text)
            os.utime(built, (later, later))


@pytest.mark.parametrize("lagging_name, message", [
    ("cells/tq_quad.spice", "cells/tq_quad.spice differs from the netlist built from its sizes"),
    ("benches/gm.sp", "benches/gm.sp differs from the bench built from its template"),
])
def test_bench_refuses_a_netlist_or_bench_that_lags_its_sources(tmp_path, lagging_name, message):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    make_tree_with_lagging(tmp_path, lagging_name)
    result = subprocess.run(["make", "-s", "bench"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
    assert "signoff" not in result.stdout


# predict of one quad

def figures_of(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in lines}


def test_predict_sizes_prints_four_figures_a_corner(capsys):
    assert main(["predict", "--sizes", str(START)]) == 0
    found = figures_of(capsys.readouterr().out)
    corners = [corner.name for corner in trodequad.corners.corners()]
    assert sorted(found) == sorted(f"{corner}.{figure}" for corner in corners
                                   for figure in ("vds_mv", "f1deg_mhz", "residual_af", "vn_1mhz_nv"))
    # the started quad is a lead of about 0.94 fF at every corner, -944.8, -943.4 and -943.0 aF
    # in the run of `trodequad predict --sizes design/tq_integrator.sizes.toml` of 2026-12-25, when the
    # start point was the committed design
    assert all(-1150 < found[f"{corner}.residual_af"] < -750 for corner in corners)


def test_predict_sizes_at_one_corner_and_after_extraction(capsys):
    assert main(["predict", "--sizes", str(START), "--corner", "tt"]) == 0
    schematic = figures_of(capsys.readouterr().out)
    assert sorted(schematic) == ["tt.f1deg_mhz", "tt.residual_af", "tt.vds_mv", "tt.vn_1mhz_nv"]
    assert main(["predict", "--sizes", str(START), "--corner", "tt", "--post-layout"]) == 0
    devices = figures_of(capsys.readouterr().out)
    assert main(["predict", "--sizes", str(START), "--corner", "tt", "--post-layout",
                 "--wiring", str(CASES / "extracted_quad_wiring.spice")]) == 0
    wired = figures_of(capsys.readouterr().out)
    # the flag removes Cgd in proportion to width, so the wider M1 loses more and the lead grows;
    # the wiring adds (0.192 + 0.139 - 0.104 - 0.113)/2 fF = 57.1 aF back
    assert devices["tt.residual_af"] < schematic["tt.residual_af"] - 300
    assert wired["tt.residual_af"] - devices["tt.residual_af"] == pytest.approx(57.1, abs=0.1)
    assert devices["tt.vds_mv"] == schematic["tt.vds_mv"]


def test_predict_sizes_of_a_balanced_quad_prints_inf(capsys, monkeypatch):
    import trodequad.predict as predict

    real = predict.predict_quad
    monkeypatch.setattr(predict, "predict_quad", lambda *args, **kwargs: dict(
        real(*args, **kwargs), delta_cgd_f=0.0, f1deg_hz=float("inf")))
    assert main(["predict", "--sizes", str(START), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "tt.f1deg_mhz = inf\n" in out and "tt.residual_af = 0\n" in out


@pytest.mark.parametrize("options, phrase", [
    (["--post-layout"], "--post-layout needs --sizes"),
    (["--wiring", "x.spice"], "--wiring needs --sizes"),
    (["--sizes", str(START), "--wiring", str(CASES / "extracted_quad_wiring.spice")], "so it needs --post-layout"),
    (["--sizes", str(START), "--post-layout", "--against", str(CASES / "values_quad.csv")], "so it needs --wiring"),
    (["--sizes", str(START), "--extracted", "x.spice"], "--extracted belongs to the prediction check"),
    (["--sizes", str(START), "--corner", "nokit_corner"], "corner 'nokit_corner' is not in the limits file"),
    (["--sizes", str(CASES / "sizes_n_one.toml")], "n = 1 must be above 1"),
    (["--sizes", str(START), "--post-layout", "--wiring", str(CASES / "deck_divider.sp")], "no wiring capacitor"),
])
def test_predict_options_that_do_not_fit_refused(capsys, options, phrase):
    refused(capsys, ["predict", *options], phrase)


# values_quad.csv is spec/values.csv of `signoff run signoff/tq_integrator.toml` of 2026-12-25 on the
# start point's sizes, committed at the time, and each other values_quad_*.csv changes one row of it; a CSV has no
# comment line
def against(capsys, values):
    argv = ["predict", "--sizes", str(START), "--post-layout", "--wiring", str(CASES / "extracted_quad_wiring.spice"),
            "--against", str(CASES / values)]
    return main(argv), capsys.readouterr()


def test_predict_against_signoff_within_30_percent(capsys):
    status, captured = against(capsys, "values_quad.csv")
    assert status == 0, captured.err
    found = figures_of(captured.out)
    assert found["tt.signoff_f1deg_mhz"] == pytest.approx(43.47751, rel=1e-6)
    assert abs(found["ff_cold.f1deg_deviation_percent"]) < 30


@pytest.mark.parametrize("values, phrase", [
    ("values_quad_far.csv", "1 of 3 1-degree frequencies are beyond 30 % of signoff's, the furthest at ff_cold"),
    ("values_quad_no_layout_corner.csv", "no quad_f1deg of the layout at ff_cold"),
    ("values_quad_garbled.csv", "quad_f1deg at tt is 'forty-three'"),
])
def test_predict_against_signoff_that_misses_or_is_garbled_exits_1(capsys, values, phrase):
    status, captured = against(capsys, values)
    assert status == 1
    assert phrase in captured.err and captured.err.count("\n") == 1


@pytest.mark.parametrize("options, phrase", [
    (["--cell", "--vcm", "0.5"], "--vcm belongs to the quad's prediction"),
    (["--vcm", "0.5"], "--vcm needs --sizes"),
    (["--sizes", str(START), "--vcm", "0.6"], "--vcm belongs to a quad's sizes file"),
])
def test_predict_vcm_where_it_does_not_fit_refused(capsys, options, phrase):
    refused(capsys, ["predict", *options], phrase)


def test_calibrate_vcm_that_is_not_a_number_refused(capsys, tmp_path):
    assert main(["calibrate", "--vcm", "half", "--out", str(tmp_path / "fit.toml")]) == 1
    error = capsys.readouterr().err
    assert "'half' is not a number" in error and error.count("\n") == 1
