import re
from pathlib import Path

from trodequad import read


class ExtractedError(ValueError):
    pass


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# gate-drain couplings of the quad by the device whose gate-drain capacitance they add to
QUAD_COUPLINGS = {"m1": (("xa", "inp"), ("xb", "inn")), "m2": (("xa", "inn"), ("xb", "inp"))}


def wiring_f(text, where="extracted netlist"):
    """Wiring capacitance in F by pair of nets, from the Cw lines of signoff's extracted netlist."""
    wiring = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("Cw"):
            continue
        if len(words) != 4 or words[1] == words[2] or not NUMBER.match(words[3]) or float(words[3]) <= 0:
            raise ExtractedError(f"{where}: garbled wiring capacitor {line.strip()!r}")
        pair = frozenset(words[1:3])
        wiring[pair] = wiring.get(pair, 0.0) + float(words[3])
    if not wiring:
        raise ExtractedError(f"{where}: no wiring capacitor (Cw lines)")
    return wiring


def read_text(path):
    return read.file_text(Path(path), ExtractedError)


def read_wiring(path):
    return wiring_f(read_text(path), str(path))


def quad_couplings_f(wiring, where="extracted netlist"):
    """Half the wiring from each drain to the gate of M1 and of M2 on its side, which adds to Cgd1 and Cgd2."""
    couplings = {}
    for device, pairs in QUAD_COUPLINGS.items():
        missing = [f"{a} to {b}" for a, b in pairs if frozenset((a, b)) not in wiring]
        if missing:
            raise ExtractedError(f"{where}: no wiring capacitance {', '.join(missing)}")
        couplings[device] = sum(wiring[frozenset(pair)] for pair in pairs) / 2
    return couplings


def variant(text, pre_layout=None, wiring=True):
    """The extracted netlist with its devices' pre_layout flag set and, unless wiring, its Cw lines dropped."""
    lines = []
    for line in text.splitlines():
        if not wiring and line.split()[:1] and line.split()[0].startswith("Cw"):
            continue
        if pre_layout is not None:
            line, count = re.subn(r"\bpre_layout=\d\b", f"pre_layout={pre_layout}", line)
            if line.split()[:1] and line.split()[0].upper().startswith("X") and "sg13_lv" in line and not count:
                raise ExtractedError(f"device line without a pre_layout flag: {line.strip()!r}")
        lines.append(line)
    return "\n".join(lines) + "\n"
