import math

import pytest
from misses import check

from trodequad import letter
from trodequad.equations import EquationError
from trodequad.spice import SpiceError, render, run, run_batch

# letter, Table 1 (model parameters of M1)
TABLE1 = {
    "vto": 0.627, "kp": 693e-7, "gamma": 0.73, "phi": 0.60, "ld": 227e-9, "wd": 696e-9,
    "tox": 25e-9, "nsub": 224e15, "nfs": 10e9, "xj": 350e-9, "vmax": 209e3, "delta": 0.211,
    "theta": 347e-4, "eta": 0.1, "kappa": 8.83, "rsh": 24, "js": 150e-7, "pb": 0.94,
    "cj": 336e-6, "mj": 0.97, "cjsw": 134e-12, "mjsw": 0.65, "cgso": 120e-12, "cgdo": 120e-12,
    "cgbo": 340e-12,
}

# ngspice keeps the given delta under another name and reports the scaled one as delta
READ_BACK = {"delta": "input_delta"}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return letter.reproduce(folder=tmp_path_factory.mktemp("letter"))


def test_uncompensated_at_100mv_lands_on_the_letter(rows):
    value = rows[0].f1deg_mhz[letter.VDS_V.index(0.1)]
    print(f"uncompensated at VDS = 0.1 V: {value:.4g} MHz, letter 0.27 MHz")
    assert value == pytest.approx(0.27, rel=0.20)


def test_uncompensated_against_equations(rows):
    point = rows[0].runs[letter.VDS_V.index(0.1)]
    predicted = letter.predicted_uncompensated_hz(0.1, point["vdsat1"])
    ratio = point["f1deg"] / predicted
    print(f"level 3 over eqns 2a and 2b: {ratio:.3f}")
    assert ratio == pytest.approx(1.0, rel=0.25)


def test_compensated_rows_take_the_worse_tox(rows, capsys):
    for row in rows[1:]:
        for column, value in enumerate(row.f1deg_mhz):
            high, low = row.runs[2 * column], row.runs[2 * column + 1]
            assert value == min(high["f1deg"], low["f1deg"]) / 1e6
            # a thicker oxide on M2 must lower its Cgd, or alterparam missed the model card
            assert high["cgd2"] < low["cgd2"]
            assert low["cgd2"] / high["cgd2"] == pytest.approx(1.02, abs=0.003)
        with capsys.disabled():
            print(f"\n{row.name}: " + ", ".join(
                f"{value:.3g} MHz (letter {table:g})" for value, table in zip(row.f1deg_mhz, row.letter_mhz)))


def test_every_departure_is_a_lag(rows):
    for row in rows:
        for index, run in enumerate(row.runs):
            check("letter_departure_lag", run["shift_deg"] < 0,
                  f"{row.name}, run {index}: shift {run['shift_deg']:+.3f} degree at {run['f1deg'] / 1e6:.3g} MHz")


def test_thicker_oxide_is_the_worse_set(rows):
    for row in rows[1:]:
        for column, vds in enumerate(letter.VDS_V):
            high, low = row.runs[2 * column], row.runs[2 * column + 1]
            check("letter_thicker_oxide_worse", high["f1deg"] < low["f1deg"],
                  f"{row.name}, VDS = {vds} V: TOX2 +1 % at {high['f1deg'] / 1e6:.4g} MHz, "
                  f"-1 % at {low['f1deg'] / 1e6:.4g} MHz")


def test_worse_f1deg_is_the_lower_in_both_orders():
    assert letter.worse_f1deg({"f1deg": 2e6}, {"f1deg": 3e6}) == 2e6
    assert letter.worse_f1deg({"f1deg": 3e6}, {"f1deg": 2e6}) == 2e6


@pytest.mark.parametrize("first", [True, False], ids=["missing_high", "missing_low"])
def test_worse_f1deg_without_a_frequency_fails(first):
    high, low = ({}, {"f1deg": 2e6}) if first else ({"f1deg": 2e6}, {})
    with pytest.raises(EquationError, match=f"TOX2 {'[+]' if first else '-'}1 % has no f1deg"):
        letter.worse_f1deg(high, low)


@pytest.mark.parametrize("first", [True, False], ids=["nan_high", "nan_low"])
def test_worse_f1deg_of_a_garbled_frequency_fails(first):
    garbled, good = {"f1deg": math.nan}, {"f1deg": 2e6}
    high, low = (garbled, good) if first else (good, garbled)
    try:
        picked = letter.worse_f1deg(high, low)
    except EquationError as error:
        check("letter_worse_f1deg_nan", "f1deg = nan" in str(error),
              f"NaN against 2 MHz is refused as {str(error)!r}")
    else:
        check("letter_worse_f1deg_nan", False, f"NaN against 2 MHz returns {picked} instead of an error")


@pytest.mark.parametrize("value", [0.0, -2e6, math.inf, "2e6", None])
@pytest.mark.parametrize("first", [True, False], ids=["high", "low"])
def test_worse_f1deg_of_a_frequency_not_positive_fails(first, value):
    high, low = ({"f1deg": value}, {"f1deg": 3e6}) if first else ({"f1deg": 3e6}, {"f1deg": value})
    with pytest.raises(EquationError, match="is not a positive frequency"):
        letter.worse_f1deg(high, low)


def test_model_card_holds_table1(tmp_path):
    card = letter.model_card("nch1")
    assert card["level"] == 3
    for name, value in TABLE1.items():
        assert card[name] == pytest.approx(value), name
    assert letter.model_card("nch2")["tox"] == "{tox2}"

    names = list(TABLE1)
    control = "\n".join(f"let {name} = @nch1[{READ_BACK.get(name, name)}]" for name in names)
    deck = letter.deck(False) + f".control\nset num_threads=1\nop\n{control}\nprint {' '.join(names)}\n.endc\n.end\n"
    read = run(deck, tmp_path, "card", kit=None)
    for name, value in TABLE1.items():
        assert read[name] == pytest.approx(value), name


def test_m2_follows_eqn3_with_rectangular_diffusions():
    values = letter.m2_parameters(2, 25e-9)
    assert values["w2"] == pytest.approx(25e-6)
    assert values["l2"] == pytest.approx(20e-6)
    assert values["ad2"] == pytest.approx(375e-12)
    assert values["pd2"] == pytest.approx(80e-6)
    assert values["nrd2"] == pytest.approx(0.08)


def test_cgd_shares_against_hand_calculation():
    card = letter.model_card()
    assert (card["wd"], card["ld"], card["tox"], card["cgdo"]) == (696e-9, 227e-9, 25e-9, 120e-12)
    # M1 after LD and WD: (50 - 2*0.696)(10 - 2*0.227) = 48.608 * 9.546 = 464.012 um2
    # M2 at n = 2: (25 - 2*0.696)(20 - 2*0.227) = 23.608 * 19.546 = 461.442 um2
    # Cox = 3.9 * 8.8542e-12 / 25e-9 = 1.38125 mF/m2, alpha = 1 - 0.1/1.4875 = 0.93277
    # Cgd/(W L Cox) = 2/3 * (0.93277^2 + 2*0.93277) / 1.93277^2 = 0.48820
    # intrinsic Cgd1 = 464.012e-12 * 1.38125e-3 * 0.48820 = 312.90 fF, and CGDO*W1 = 120e-12 * 50e-6 = 6.00 fF
    # area: (464.012 - 461.442)/464.012 * 312.90/318.90 = 0.5434 %
    # overlap: 120e-12 * (50 - 25)e-6 / 318.90 fF = 3.00/318.90 = 0.9407 %
    # TOX: 1 % * 312.90/318.90 = 0.9812 %
    shares = letter.cgd_shares(2, 0.1, 1.4875)
    assert shares["area"] == pytest.approx(0.5434e-2, rel=1e-3)
    assert shares["overlap"] == pytest.approx(0.9407e-2, rel=1e-3)
    assert shares["tox"] == pytest.approx(0.9812e-2, rel=1e-3)


def test_ld_wd_share_grows_with_n():
    shares = [letter.cgd_shares(n, 0.1, 1.4875)["area"] for n in letter.N_VALUES]
    assert shares == sorted(shares)
    assert shares[0] > 0


@pytest.mark.parametrize("n", [1, 0.999, -2, float("nan"), "two"])
def test_garbled_n_refused(n):
    with pytest.raises(EquationError, match="n = "):
        letter.m2_parameters(n, 25e-9)


@pytest.mark.parametrize("vds", [0, -0.1, float("inf"), "abc", None])
def test_garbled_vds_refused(vds, tmp_path):
    with pytest.raises(EquationError, match="VDS = "):
        letter.uncompensated((vds,), tmp_path)


def test_rows_outside_table2_refused(tmp_path):
    with pytest.raises(EquationError, match="not a row of Table 2"):
        letter.reproduce(n_values=(4,), folder=tmp_path)
    with pytest.raises(EquationError, match="not a column of Table 2"):
        letter.reproduce(vds_values=(0.2,), folder=tmp_path)


def test_deck_without_its_values_refused():
    with pytest.raises(SpiceError, match="compensated"):
        render(letter.TEMPLATE, title="letter quad")


def test_sweep_that_never_reaches_one_degree_fails(tmp_path):
    # a 1 kHz ceiling holds even the uncompensated lag far below 1 degree
    measure = (letter.OPERATING_POINT + letter.PHASE).replace(letter.SWEEP, "ac dec 100 100 1e3")
    with pytest.raises(SpiceError, match="f1deg"):
        run_batch(letter.deck(False), [{"vds": 0.1}], measure, tmp_path, kit=None)


def test_timing_of_one_process_against_eight(tmp_path):
    timing = letter.timing(repeats=1, folder=tmp_path)
    print(f"{timing.sets} sets: {timing.one_process_s:.3f} s in one process, {timing.separate_s:.3f} s apart")
    assert timing.sets == 8
    assert timing.largest_difference < 1e-6
    with pytest.raises(EquationError, match="repeats"):
        letter.timing(repeats=0, folder=tmp_path)


def test_reproduce_command(tmp_path, monkeypatch, capsys):
    from trodequad import cli, spice

    monkeypatch.setattr(spice, "worker_folder", lambda tag: tmp_path / tag)
    assert cli.main(["reproduce"]) == 0
    out = capsys.readouterr().out
    assert "uncompensated" in out and "n = 10" in out
    assert "3.5*" in out
