# ============================================================================
# procedure.py  Die TC estimate from two tester insertions
# ============================================================================
import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15

TYPICAL = Path(__file__).with_name("typical.csv")
READINGS = ("vbe", "ve2", "vss", "vref")

TYPICAL_LIMIT_PPM = 15.0
CORNER_LIMIT_PPM = 40.0

# Plausibility bounds. A zero reading beyond a few millivolts means that the
# pad path or the code is wrong, and close insertions would multiply every
# reading error by 165 C over their distance.
VSS_LIMIT = 0.005
MIN_DISTANCE_C = 40.0
MARGIN_C = 10.0

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class TesterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Typical die
# ----------------------------------------------------------------------------
class Typical:
    """The simulated typical die: PTAT ratio and VREF on a temperature grid."""

    def __init__(self, temps, ratios, vrefs, source="typical data"):
        self.temps = list(temps)
        self.ratios = list(ratios)
        self.vrefs = list(vrefs)
        self.source = str(source)
        if len(self.temps) < 3 or not len(self.temps) == len(self.ratios) == len(self.vrefs):
            raise TesterError(f"{self.source}: fewer than three points or columns of unequal length")
        if any(b <= a for a, b in zip(self.temps, self.temps[1:])):
            raise TesterError(f"{self.source}: temperatures do not rise")
        if any(not 1.5 < r < 3.0 for r in self.ratios):
            raise TesterError(f"{self.source}: PTAT ratio outside 1.5 to 3")

    @classmethod
    def load(cls, path=TYPICAL):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise TesterError(f"{path}: {error.strerror}")
        rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
        if not rows or [c.strip() for c in rows[0].split(",")] != ["temp_c", "ptat_ratio", "vref_v"]:
            raise TesterError(f"{path}: header temp_c,ptat_ratio,vref_v missing")
        columns = ([], [], [])
        for number, row in enumerate(rows[1:], 2):
            fields = row.split(",")
            if len(fields) != 3:
                raise TesterError(f"{path}: data row {number} has {len(fields)} fields")
            for column, field in zip(columns, fields):
                column.append(_number(field, f"{path}: data row {number}"))
        return cls(*columns, source=path)

    @property
    def span_c(self):
        return self.temps[-1] - self.temps[0]

    def ratio_at(self, temp_c):
        return _interpolate(temp_c, self.temps, self.ratios)

    def vref_at(self, temp_c):
        return _interpolate(temp_c, self.temps, self.vrefs)

    def die_temperature(self, ptat_v):
        """Die temperature (C) whose PTAT term vbe - ve2 is ptat_v."""
        if not ptat_v > 0:
            raise TesterError(f"vbe - ve2 = {ptat_v*1e3:.3f} mV is not positive (codes 1 and 2 swapped?)")
        temp_c = self.temps[0]
        for _ in range(100):
            kelvin = ptat_v / (BOLTZMANN_OVER_Q * self.ratio_at(temp_c))
            if abs(kelvin - KELVIN - temp_c) < 1e-9:
                break
            temp_c = kelvin - KELVIN
        low, high = self.temps[0] - MARGIN_C, self.temps[-1] + MARGIN_C
        if not low <= temp_c <= high:
            raise TesterError(f"vbe - ve2 = {ptat_v*1e3:.3f} mV gives a die at {temp_c:.1f} C, "
                              f"outside {low:g} to {high:g} C")
        return temp_c


def _interpolate(x, xs, ys):
    """Piecewise linear, extended along the end segments."""
    index = 0
    while index < len(xs) - 2 and x > xs[index + 1]:
        index += 1
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TesterError(f"{where}: '{text.strip()}' is not a number")
    if not math.isfinite(value):
        raise TesterError(f"{where}: '{text.strip()}' is not finite")
    return value


# ----------------------------------------------------------------------------
# Readings of one insertion
# ----------------------------------------------------------------------------
@dataclass
class Insertion:
    source: str
    vbe: float
    ve2: float
    vss: float
    vref: float
    die: str = ""
    temp_c: float = math.nan

    @property
    def ptat(self):
        return self.vbe - self.ve2

    @property
    def level(self):
        return self.vref - self.vss


def read_insertion(path):
    """Pad readings of one insertion from a file of 'name = value' lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TesterError(f"{path}: {error.strerror}")
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise TesterError(f"{path}:{number}: not a 'name = value' line: {raw.strip()}")
        name, value = match.groups()
        if name not in READINGS and name != "die":
            raise TesterError(f"{path}:{number}: unknown reading '{name}'")
        if name in values:
            raise TesterError(f"{path}:{number}: '{name}' given twice")
        values[name] = value if name == "die" else _number(value, f"{path}:{number}")
    missing = [name for name in READINGS if name not in values]
    if missing:
        raise TesterError(f"{path}: reading missing: {', '.join(missing)}")
    if abs(values["vss"]) > VSS_LIMIT:
        raise TesterError(f"{path}: vss reads {values['vss']*1e3:.3f} mV, more than "
                          f"{VSS_LIMIT*1e3:g} mV from zero")
    return Insertion(str(path), values["vbe"], values["ve2"], values["vss"], values["vref"],
                     values.get("die", ""))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
@dataclass
class Estimate:
    insertions: list
    temps: list
    curve: list
    tc_ppm: float

    @property
    def vref_min(self):
        return min(self.curve)

    @property
    def vref_max(self):
        return max(self.curve)

    def verdicts(self):
        return [(limit, self.tc_ppm <= limit) for limit in (TYPICAL_LIMIT_PPM, CORNER_LIMIT_PPM)]


def estimate(first, second, typical):
    """Box TC of the die read in two insertions, in either order."""
    if first.die and second.die and first.die != second.die:
        raise TesterError(f"the insertions read different dies: '{first.die}' and '{second.die}'")
    for insertion in (first, second):
        try:
            insertion.temp_c = typical.die_temperature(insertion.ptat)
        except TesterError as error:
            raise TesterError(f"{insertion.source}: {error}")
    return fit(first, second, typical)


def fit(first, second, typical):
    """Box TC from two insertions whose die temperatures are known."""
    cold, hot = sorted((first, second), key=lambda insertion: insertion.temp_c)
    distance = hot.temp_c - cold.temp_c
    if distance < MIN_DISTANCE_C:
        raise TesterError(f"the insertions are {distance:.1f} C apart ({cold.temp_c:.1f} and "
                          f"{hot.temp_c:.1f} C), less than {MIN_DISTANCE_C:g} C")
    for insertion in (cold, hot):
        if not insertion.level > insertion.vbe - insertion.vss:
            raise TesterError(f"{insertion.source}: vref reads below vbe (codes 0 and 1 swapped?)")

    # Typical curve, moved to the die's two points
    offset = cold.level - typical.vref_at(cold.temp_c)
    slope = (hot.level - typical.vref_at(hot.temp_c) - offset) / distance
    curve = [vref + offset + slope * (temp - cold.temp_c)
             for temp, vref in zip(typical.temps, typical.vrefs)]

    mean = sum(curve) / len(curve)
    tc_ppm = (max(curve) - min(curve)) / (mean * typical.span_c) * 1e6
    return Estimate([cold, hot], list(typical.temps), curve, tc_ppm)
