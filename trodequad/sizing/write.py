from pathlib import Path

from trodequad.integrator import parse_integrator
from trodequad.sizes import SizesError
from trodequad.sizing.cell_start import sizes_file_text
from trodequad.sizing.evaluate import EvaluateError, check_candidate, committed_candidate, parameters, parts, read_sizes


def candidate_text(candidate, comments, sizes=None):
    """The integrator's sizes file of a candidate; every unit count, finger count and fixed device is the base's."""
    sizes = read_sizes(sizes)
    values = check_candidate(candidate, sizes)
    found = parameters(candidate, sizes)
    table = parts(sizes)
    quad = sizes.quad

    m1 = (round(found["quad_m1_w"] * quad.m1.units, 6), found["quad_m1_l"], quad.m1.units)
    m2 = (round(found["quad_m2_w"] * quad.m2.units, 6), found["quad_m2_l"], quad.m2.units)
    quad_rule = (values["n"], values["l2_ratio"], m1, m2)

    def rules(names, prefix):
        found_rules = {}
        for name in names:
            key = prefix + name
            _, ng, units = table[key]
            found_rules[name] = (round(found[f"{key}_w"] * units, 6), found[f"{key}_l"], ng, units)
        return found_rules

    devices = rules(sizes.devices, "")
    booster = rules(sizes.booster, "booster_")
    text = sizes_file_text(comments, quad_rule, devices, booster, sizes.kit, found["vcm"], sizes.ibias_ua,
                           sizes.replica_units)

    try:
        written = parse_integrator(text, "written sizes")
    except SizesError as error:
        raise EvaluateError(f"the sizes of the candidate are refused by the reader: {error}") from None
    # W1/L1 on its 0.01 step and the fingers on the 10 nm grid do not map one to one, so the netlists are compared
    again = parameters(committed_candidate(written), written)
    moved = [name for name in found if abs(again[name] - found[name]) > 1e-9]
    if moved:
        name = moved[0]
        raise EvaluateError(f"the written sizes read back with {name} = {again[name]:g}, not {found[name]:g}")
    return text


def write_candidate(candidate, out, comments, sizes=None):
    text = candidate_text(candidate, comments, sizes)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
