import pytest

from trodequad.sizes import SizesError
from trodequad.spice import SpiceError, figures, header, run

OPERATING_POINT = """resistor divider
{header}vin in 0 1.2
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
op
let vout = v(out)
print vout
.endc
.end
"""


def test_figures_reads_name_value_lines():
    log = "Circuit: quad bench\ngm_us = 1.999975e+01\n  vds_mv =  47.3624\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    assert figures(log) == {"gm_us": 19.99975, "vds_mv": 47.3624}


def test_figures_refuses_unreadable_value():
    with pytest.raises(SpiceError, match="cannot read 'abc'"):
        figures("gm_us = abc\n")


def test_run_reads_figures(tmp_path):
    assert run(OPERATING_POINT.format(header=header()), tmp_path)["vout"] == pytest.approx(0.6)


def test_unknown_subckt_refused(tmp_path):
    deck = OPERATING_POINT.format(header=header()).replace("r2 out 0 1k", "x2 out 0 nosuchcell")
    with pytest.raises(SpiceError, match="nosuchcell"):
        run(deck, tmp_path)


def test_unknown_process_refused():
    with pytest.raises(SpiceError, match="process 'xx'"):
        header("xx")


def test_unknown_kit_refused(tmp_path):
    with pytest.raises(SizesError, match="nokit"):
        run(OPERATING_POINT.format(header=header()), tmp_path, kit="nokit")


def test_timeout_refused(tmp_path):
    with pytest.raises(SpiceError, match="did not finish"):
        run(OPERATING_POINT.format(header=header()), tmp_path, timeout=0.001)


def test_deck_command_refuses_a_missing_deck(tmp_path, capsys):
    from trodequad.cli import main

    assert main(["deck", str(tmp_path / "absent.sp"), "--folder", str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err
