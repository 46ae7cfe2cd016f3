# ============================================================================
# wire_ohm.py  Resistance of drawn metal paths
# ============================================================================
import math

# ----------------------------------------------------------------------------
# Kit figures, typical
# ----------------------------------------------------------------------------
# Sheet resistance in ohm/sq and resistance of one cut in ohm, from the
# extraction section of the kit's Magic technology (style ngspice, the
# typical one): resist and contact lines in milliohms.
SHEET_OHM = {
    "li":   12.8,
    "met1": 0.125,
    "met2": 0.125,
    "met3": 0.047,
}
CUT_OHM = {
    "mcon": 9.3,
    "via1": 4.5,
    "via2": 3.41,
}


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be finite and above zero: {value!r}")
    return float(value)


def wire_ohm(layer, length, width):
    if layer not in SHEET_OHM:
        raise ValueError(f"no sheet resistance for layer {layer!r}")
    return SHEET_OHM[layer] * _positive(length, "length") / _positive(width, "width")


def cut_ohm(layer, count):
    if layer not in CUT_OHM:
        raise ValueError(f"no cut resistance for layer {layer!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"cut count must be a whole number of at least 1: {count!r}")
    return CUT_OHM[layer] / count


def path_ohm(path):
    """Series sum of a path: ("wire", layer, length, width),
    ("cut", layer, count) and ("parallel", [path, ...])."""
    if not isinstance(path, (list, tuple)) or not path:
        raise ValueError("a path needs at least one element")
    total = 0.0
    for element in path:
        if not isinstance(element, (list, tuple)) or not element:
            raise ValueError(f"garbled path element: {element!r}")
        kind = element[0]
        if kind == "wire" and len(element) == 4:
            total += wire_ohm(*element[1:])
        elif kind == "cut" and len(element) == 3:
            total += cut_ohm(*element[1:])
        elif kind == "parallel" and len(element) == 2:
            branches = element[1]
            if not isinstance(branches, (list, tuple)) or not branches:
                raise ValueError("a parallel element needs at least one branch")
            total += 1.0 / sum(1.0 / path_ohm(branch) for branch in branches)
        else:
            raise ValueError(f"garbled path element: {element!r}")
    return total
