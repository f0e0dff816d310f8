from concurrent.futures import ThreadPoolExecutor

import pytest

from misses import check
from trodequad import spice
from trodequad.sizes import SizesError
from trodequad.spice import SpiceError, deck_text, figures, header, read_raw, render, run, run_batch, worker_folder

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


# runner on decks without the kit

DIVIDER = """divider batch
.param ratio=1
vin in 0 1.2
r1 in out 1k
r2 out 0 {1k*ratio}
"""

DIVIDER_MEASURE = """op
let vout = v(out)
print vout
"""


def test_batch_returns_each_set_in_order(tmp_path):
    results = run_batch(DIVIDER, [{"ratio": 1.0}, {"ratio": 3.0}, {"ratio": 0.5}], DIVIDER_MEASURE, tmp_path, kit=None)
    assert [result["vout"] for result in results] == pytest.approx([0.6, 0.9, 0.4])


def test_batch_needs_a_set(tmp_path):
    with pytest.raises(SpiceError, match="at least one parameter set"):
        run_batch(DIVIDER, [], DIVIDER_MEASURE, tmp_path, kit=None)


def test_syntax_error_names_the_deck(tmp_path):
    deck = DIVIDER.replace("r2 out 0", "r2 out") + ".control\nop\nprint v(out)\n.endc\n.end\n"
    with pytest.raises(SpiceError) as error:
        run(deck, tmp_path, name="broken", kit=None)
    assert "broken.sp" in str(error.value)


def test_failed_measure_names_the_deck(tmp_path):
    measure = "ac dec 10 1k 1meg\nmeas ac never when vm(out)=5\nprint never\n"
    deck = DIVIDER.replace("vin in 0 1.2", "vin in 0 dc 1.2 ac 1")
    with pytest.raises(SpiceError) as error:
        run_batch(deck, [{"ratio": 1.0}], measure, tmp_path, name="nomeasure", kit=None)
    assert "nomeasure.sp" in str(error.value)


def test_missing_model_names_the_deck(tmp_path):
    deck = DIVIDER + "m1 out in 0 0 nomodel w=1u l=1u\n.control\nop\nprint v(out)\n.endc\n.end\n"
    with pytest.raises(SpiceError) as error:
        run(deck, tmp_path, name="nomodel_deck", kit=None)
    assert "nomodel_deck.sp" in str(error.value)


def test_workers_never_share_a_folder(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = list(pool.map(lambda index: worker_folder("letter", base=tmp_path), range(8)))
    assert len(set(folders)) == 8
    assert all(folder.is_dir() and folder.parent == tmp_path for folder in folders)


def test_parallel_batches_keep_their_results(tmp_path):
    def one(ratio):
        folder = worker_folder("divider", base=tmp_path)
        return folder, run_batch(DIVIDER, [{"ratio": ratio}], DIVIDER_MEASURE, folder, kit=None)[0]["vout"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(one, [1.0, 3.0]))
    assert outcomes[0][0] != outcomes[1][0]
    assert [vout for _, vout in outcomes] == pytest.approx([0.6, 0.9])


def test_render_refuses_a_missing_value():
    with pytest.raises(SpiceError, match="undefined"):
        render("tq_quad.spice.j2")


def test_raw_file_read_and_refused(tmp_path):
    deck = DIVIDER + ".control\nop\nwrite divider.raw v(out)\n.endc\n.end\n"
    run(deck, tmp_path, kit=None)
    assert read_raw(tmp_path / "divider.raw", "v(out)")["v(out)"][0] == pytest.approx(0.6)
    with pytest.raises(SpiceError, match="no trace"):
        read_raw(tmp_path / "divider.raw", "v(nowhere)")
    with pytest.raises(SpiceError, match="no raw file"):
        read_raw(tmp_path / "absent.raw", "v(out)")
    (tmp_path / "garbled.raw").write_text("not a raw file\n")
    with pytest.raises(SpiceError, match="cannot be read"):
        read_raw(tmp_path / "garbled.raw", "v(out)")


# runner failure paths

def test_missing_ngspice_refused(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    deck = DIVIDER + ".control\n" + DIVIDER_MEASURE + ".endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run(deck, tmp_path / "run", kit=None)


def test_nonzero_exit_refused(tmp_path):
    deck = DIVIDER + ".control\nop\nlet vout = v(out)\nprint vout\nquit 1\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="quits.sp: ngspice exited with 1"):
        run(deck, tmp_path, name="quits", kit=None)


def canned(monkeypatch, log):
    monkeypatch.setattr(spice, "run_log", lambda *arguments, **options: log)


def test_batch_set_without_a_figure_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 0\nvout = 0.6\nbatch_set = 1\nbatch_set = 2\nvout = 0.4\n")
    with pytest.raises(SpiceError, match="parameter set 1 printed no figure"):
        run_batch(DIVIDER, [{"ratio": 1.0}, {"ratio": 3.0}, {"ratio": 0.5}], DIVIDER_MEASURE, tmp_path, kit=None)


def test_batch_with_fewer_sets_run_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 0\nvout = 0.6\nbatch_set = 1\nvout = 0.9\n")
    with pytest.raises(SpiceError, match="2 of 3 parameter sets ran"):
        run_batch(DIVIDER, [{"ratio": 1.0}, {"ratio": 3.0}, {"ratio": 0.5}], DIVIDER_MEASURE, tmp_path, kit=None)


def test_batch_with_more_sets_run_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 0\nvout = 0.6\nbatch_set = 1\nvout = 0.9\n")
    with pytest.raises(SpiceError, match="2 of 1 parameter sets ran"):
        run_batch(DIVIDER, [{"ratio": 1.0}], DIVIDER_MEASURE, tmp_path, kit=None)


def test_batch_sets_out_of_order_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 1\nvout = 0.9\nbatch_set = 0\nvout = 0.6\n")
    with pytest.raises(SpiceError, match="out of order"):
        run_batch(DIVIDER, [{"ratio": 1.0}, {"ratio": 3.0}], DIVIDER_MEASURE, tmp_path, kit=None)


def test_batch_figure_before_the_first_set_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "vout = 0.6\nbatch_set = 0\nvout = 0.6\n")
    with pytest.raises(SpiceError, match="figure before the first parameter set"):
        run_batch(DIVIDER, [{"ratio": 1.0}], DIVIDER_MEASURE, tmp_path, kit=None)


def test_repeated_figure_refused():
    try:
        values = figures("gm_us = 19.9\nvds_mv = 47.3\ngm_us = 21.4\n")
    except SpiceError as error:
        check("repeated_figure", "gm_us is printed more than once (19.9 and 21.4)" in str(error),
              f"gm_us printed twice is refused as {str(error)!r}")
    else:
        check("repeated_figure", False,
              f"gm_us printed twice (19.9 and 21.4) was read as {values['gm_us']:g} without an error")


def test_repeated_figure_in_a_batch_set_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 0\nvout = 0.6\nvout = 0.9\n")
    try:
        results = run_batch(DIVIDER, [{"ratio": 1.0}], DIVIDER_MEASURE, tmp_path, kit=None)
    except SpiceError as error:
        check("repeated_batch_figure", "vout is printed more than once in parameter set 0 (0.6 and 0.9)" in str(error),
              f"vout printed twice in set 0 is refused as {str(error)!r}")
    else:
        check("repeated_batch_figure", False,
              f"vout printed twice in set 0 (0.6 and 0.9) was read as {results[0]['vout']:g} without an error")


def test_repeated_figure_in_the_second_batch_set_refused(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 0\nvout = 0.6\nbatch_set = 1\nvout = 0.9\nvout = 0.6\n")
    with pytest.raises(SpiceError, match="vout is printed more than once in parameter set 1"):
        run_batch(DIVIDER, [{"ratio": 1.0}, {"ratio": 3.0}], DIVIDER_MEASURE, tmp_path, kit=None)


def test_same_figure_in_each_batch_set_accepted(tmp_path, monkeypatch):
    canned(monkeypatch, "batch_set = 0\nvout = 0.6\nbatch_set = 1\nvout = 0.9\n")
    results = run_batch(DIVIDER, [{"ratio": 1.0}, {"ratio": 3.0}], DIVIDER_MEASURE, tmp_path, kit=None)
    assert [result["vout"] for result in results] == [0.6, 0.9]


def test_run_refuses_a_figure_printed_twice(tmp_path):
    deck = DIVIDER + ".control\nop\nlet vout = v(out)\nprint vout\nprint vout\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="twice.sp: vout is printed more than once"):
        run(deck, tmp_path, name="twice", kit=None)


# deck assembly

def test_deck_text_places_title_header_cell_and_body(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = deck_text("quad bench", "vin in 0 1\n.end\n", "ss", 85.0, 1.08, include="cell.spice")
    assert deck == f"quad bench\n{header('ss', 85.0, 1.08)}.include {tmp_path.resolve() / 'cell.spice'}\nvin in 0 1\n.end\n"
    assert deck_text("divider", "r1 a 0 1k\n") == f"divider\n{header('tt', 27.0, 1.2)}r1 a 0 1k\n"


@pytest.mark.parametrize("title", ["", "  ", "two\nlines"])
def test_deck_title_that_is_not_one_line_refused(title):
    with pytest.raises(SpiceError, match="must be one line of text"):
        deck_text(title, "r1 a 0 1k\n")
