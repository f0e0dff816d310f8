import math
import re
import time
from dataclasses import dataclass

from trodequad import equations
from trodequad.equations import EquationError
from trodequad.spice import SpiceError, render, run_batch, worker_folder

TEMPLATE = "letter_quad.sp.j2"
VDS_V = (0.01, 0.1, 1.0)
N_VALUES = (2, 3, 5, 10)
W1_M = 50e-6
L1_M = 10e-6
NRD1 = 0.04
DIFFUSION_M = 15e-6
TOX_MISMATCH = 0.01

# Table 2 of the letter in MHz; its VDS = 1 V column is limited by non-quasi-static effects
LETTER_MHZ = {
    None: (0.026, 0.27, 3.5),
    2: (0.59, 6.0, 35.0),
    3: (0.38, 3.9, 22.0),
    5: (0.23, 2.3, 12.0),
    10: (0.10, 1.1, 6.1),
}

SWEEP = "ac dec 100 100 10e9"

PHASE = f"""{SWEEP}
let iout = i(vxa) - i(vxb)
let phase = cph(iout) * 180 / pi
let shift = phase - phase[0]
let deviation = abs(shift)
meas ac f1deg when deviation=1 cross=1
meas ac shift_deg find shift when deviation=1 cross=1
"""

OPERATING_POINT = """op
let vdsat1 = @m1a[vdsat]
let gm1 = @m1a[gm]
let cgd1 = @m1a[cgd]
print vdsat1 gm1 cgd1
"""

OPERATING_POINT_M2 = """let gm2 = @m2a[gm]
let cgd2 = @m2a[cgd]
print gm2 cgd2
"""


@dataclass(frozen=True)
class Row:
    n: int | None
    f1deg_mhz: tuple
    letter_mhz: tuple
    runs: tuple

    @property
    def name(self):
        return "uncompensated" if self.n is None else f"n = {self.n:g}"

    @property
    def ratios(self):
        return tuple(value / letter for value, letter in zip(self.f1deg_mhz, self.letter_mhz))


@dataclass(frozen=True)
class Timing:
    sets: int
    one_process_s: float
    separate_s: float
    largest_difference: float


def check_vds(vds_v):
    try:
        value = float(vds_v)
    except (TypeError, ValueError):
        raise EquationError(f"VDS = {vds_v!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise EquationError(f"VDS = {vds_v!r} V must be positive; the quad has no gm at or below 0 V")
    return value


def check_n(n):
    n = equations.check_n(n)
    if n == 1:
        raise EquationError("n = 1 makes M2 equal to M1, so the quad has no output")
    return n


def deck(compensated):
    title = "letter quad, cross-coupled" if compensated else "letter quad, uncompensated pair"
    return render(TEMPLATE, title=title, compensated=compensated)


def model_card(name="nch1"):
    """The parameters of a model card of the deck by lower-case name; a value given as an
    expression stays text."""
    text = deck(compensated=True)
    match = re.search(rf"^\.model {name} nmos (.*?)(?=^[^+])", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise SpiceError(f"templates/{TEMPLATE}: no model card {name}")
    values = {}
    for key, value in re.findall(r"(\w+)=(\S+)", match.group(1)):
        try:
            values[key.lower()] = float(value)
        except ValueError:
            values[key.lower()] = value
    return values


def m2_parameters(n, tox2_m):
    """Parameters of M2 at W1/n by n*L1, with the drain and source diffusions kept 15 um long."""
    n = check_n(n)
    w2, l2 = equations.letter_rule_m(n, W1_M, L1_M)
    # a rectangular diffusion of fixed length has n times the squares at 1/n the width
    return {
        "w2": w2,
        "l2": l2,
        "ad2": w2 * DIFFUSION_M,
        "pd2": 2 * (w2 + DIFFUSION_M),
        "nrd2": NRD1 * n,
        "tox2": float(tox2_m),
    }


def uncompensated(vds_values=VDS_V, folder=None):
    """Figures of the M1 pair alone, one dict per VDS."""
    sets = [{"vds": check_vds(vds)} for vds in vds_values]
    folder = folder or worker_folder("letter-uncompensated")
    return run_batch(deck(False), sets, OPERATING_POINT + PHASE, folder, "uncompensated", kit=None)


def compensated_sets(n_values=N_VALUES, vds_values=VDS_V):
    tox = model_card()["tox"]
    sets = []
    for n in n_values:
        for vds in vds_values:
            for sign in (1, -1):
                values = m2_parameters(n, tox * (1 + sign * TOX_MISMATCH))
                values["vds"] = check_vds(vds)
                sets.append(values)
    return sets


def compensated(n_values=N_VALUES, vds_values=VDS_V, folder=None):
    """Figures of the quad, one dict per n, VDS and TOX2 (+1 % then -1 %), in that order."""
    sets = compensated_sets(n_values, vds_values)
    folder = folder or worker_folder("letter-compensated")
    measure = OPERATING_POINT + OPERATING_POINT_M2 + PHASE
    return run_batch(deck(True), sets, measure, folder, "compensated", kit=None)


def worse_f1deg(high, low):
    """The lower 1-degree frequency in Hz of the runs at TOX2 +1 % and -1 %."""
    frequencies = []
    for name, run in (("TOX2 +1 %", high), ("TOX2 -1 %", low)):
        if "f1deg" not in run:
            raise EquationError(f"the run at {name} has no f1deg")
        value = run["f1deg"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EquationError(f"f1deg = {value!r} at {name} is not a positive frequency")
        frequencies.append(float(value))
    return min(frequencies)


def reproduce(n_values=N_VALUES, vds_values=VDS_V, folder=None):
    """Table 2 on the level-3 card of Table 1, one Row per line; a compensated entry is the
    lower 1-degree frequency of TOX2 at +1 % and -1 %."""
    for n in n_values:
        if n not in LETTER_MHZ:
            raise EquationError(f"n = {n!r} is not a row of Table 2 ({', '.join(map(str, N_VALUES))})")
    for vds in vds_values:
        if check_vds(vds) not in VDS_V:
            raise EquationError(f"VDS = {vds!r} V is not a column of Table 2 ({', '.join(map(str, VDS_V))})")
    column = [VDS_V.index(vds) for vds in vds_values]
    base = folder or worker_folder("letter")

    runs = uncompensated(vds_values, base / "uncompensated")
    rows = [Row(None, tuple(run["f1deg"] / 1e6 for run in runs),
                tuple(LETTER_MHZ[None][index] for index in column), tuple(runs))]

    # sets come in pairs, TOX2 at +1 % then -1 %, for each n and VDS
    runs = compensated(n_values, vds_values, base / "compensated")
    size = 2 * len(vds_values)
    for position, n in enumerate(n_values):
        kept = runs[position * size:(position + 1) * size]
        worst = tuple(worse_f1deg(high, low) / 1e6 for high, low in zip(kept[0::2], kept[1::2]))
        rows.append(Row(n, worst, tuple(LETTER_MHZ[n][index] for index in column), tuple(kept)))
    return rows


def predicted_uncompensated_hz(vds_v, vdssat_v):
    """1-degree frequency of the M1 pair by eqns 2a and 2b, with Weff = W - 2WD and
    Leff = L - 2LD, plus the overlap CGDO*W."""
    card = model_card()
    weff = W1_M - 2 * card["wd"]
    leff = L1_M - 2 * card["ld"]
    gm = equations.gm_triode_s(weff, leff, card["kp"], check_vds(vds_v))
    cox = equations.cox_f_per_m2(card["tox"])
    cgd = equations.cgd_triode_f(weff, leff, cox, vds_v, vdssat_v) + equations.cgd_overlap_f(card["cgdo"], W1_M)
    frequency, _ = equations.quad_f1deg_hz(gm, 0.0, cgd, 0.0)
    return frequency


def cgd_shares(n, vds_v, vdssat_v):
    """Cgd1 - Cgd2 over Cgd1 split by cause: the gate areas after LD and WD, the overlap
    CGDO*(W1 - W2), and 1 % of TOX on M2."""
    n = check_n(n)
    card = model_card()
    w2, l2 = equations.letter_rule_m(n, W1_M, L1_M)
    area1 = (W1_M - 2 * card["wd"]) * (L1_M - 2 * card["ld"])
    area2 = (w2 - 2 * card["wd"]) * (l2 - 2 * card["ld"])
    cox = equations.cox_f_per_m2(card["tox"])
    intrinsic1 = equations.cgd_triode_f(W1_M - 2 * card["wd"], L1_M - 2 * card["ld"], cox, check_vds(vds_v), vdssat_v)
    cgd1 = intrinsic1 + equations.cgd_overlap_f(card["cgdo"], W1_M)
    return {
        "area": (area1 - area2) / area1 * intrinsic1 / cgd1,
        "overlap": equations.delta_cgd_overlap_f(card["cgdo"], W1_M, w2) / cgd1,
        "tox": TOX_MISMATCH * intrinsic1 / cgd1,
    }


def timing(repeats=3, folder=None):
    """Wall time of the eight sets at VDS = 0.1 V (four n, TOX2 at +1 % and -1 %) in one
    ngspice process against one process per set, the best of some repeats, and the largest
    relative difference of the 1-degree frequencies between the two."""
    if not isinstance(repeats, int) or repeats < 1:
        raise EquationError(f"repeats = {repeats!r} must be a whole number of at least 1")
    sets = compensated_sets(N_VALUES, (0.1,))
    circuit = deck(True)
    measure = OPERATING_POINT + OPERATING_POINT_M2 + PHASE
    base = folder or worker_folder("letter-timing")
    one_process = separate = math.inf
    difference = 0.0

    for repeat in range(repeats):
        start = time.perf_counter()
        together = run_batch(circuit, sets, measure, base / f"one{repeat}", "batch", kit=None)
        one_process = min(one_process, time.perf_counter() - start)

        start = time.perf_counter()
        apart = [run_batch(circuit, [values], measure, base / f"set{repeat}-{index}", "batch", kit=None)[0]
                 for index, values in enumerate(sets)]
        separate = min(separate, time.perf_counter() - start)

        for a, b in zip(together, apart):
            difference = max(difference, abs(a["f1deg"] - b["f1deg"]) / b["f1deg"])
    return Timing(len(sets), one_process, separate, difference)
