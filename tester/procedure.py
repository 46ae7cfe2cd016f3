# ============================================================================
# procedure.py  Die TC estimate from two tester insertions
# ============================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15

TYPICAL = Path(__file__).with_name("typical.csv")
READINGS = ("vbe", "ve2", "vss", "vref")

TYPICAL_LIMIT_PPM = 15.0
CORNER_LIMIT_PPM = 40.0

# Trim word, two's complement on trim4 to trim0; code 0 is the untrimmed die
CODE_MIN = -16
CODE_MAX = 15
ROOM_C = 27.0
# Predicted TCs this close count as equal, far below the estimate's own error,
# and the smaller code magnitude is then taken
TIE_PPM = 0.01
# A step outside this range means a wrong column or a swapped code sign
STEP_LOW_V = 0.1e-3
STEP_HIGH_V = 5e-3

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
    """The simulated typical die: PTAT ratio, VREF at code 0 and VREF's step
    per code on a temperature grid."""

    COLUMNS = ["temp_c", "ptat_ratio", "vref_v", "step_v"]

    def __init__(self, temps, ratios, vrefs, steps, source="typical data"):
        self.temps = list(temps)
        self.ratios = list(ratios)
        self.vrefs = list(vrefs)
        self.steps = list(steps)
        self.source = str(source)
        columns = (self.temps, self.ratios, self.vrefs, self.steps)
        if len(self.temps) < 3 or any(len(column) != len(self.temps) for column in columns):
            raise TesterError(f"{self.source}: fewer than three points or columns of unequal length")
        if any(b <= a for a, b in zip(self.temps, self.temps[1:])):
            raise TesterError(f"{self.source}: temperatures do not rise")
        if any(not 1.5 < r < 3.0 for r in self.ratios):
            raise TesterError(f"{self.source}: PTAT ratio outside 1.5 to 3")
        if any(not STEP_LOW_V < step < STEP_HIGH_V for step in self.steps):
            raise TesterError(f"{self.source}: step per code outside {STEP_LOW_V*1e3:g} to "
                              f"{STEP_HIGH_V*1e3:g} mV")

    @classmethod
    def load(cls, path=TYPICAL):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise TesterError(f"{path}: {error.strerror}")
        rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
        if not rows or [c.strip() for c in rows[0].split(",")] != cls.COLUMNS:
            raise TesterError(f"{path}: header {','.join(cls.COLUMNS)} missing")
        columns = tuple([] for _ in cls.COLUMNS)
        for number, row in enumerate(rows[1:], 2):
            fields = row.split(",")
            if len(fields) != len(cls.COLUMNS):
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

    def step_at(self, temp_c):
        return _interpolate(temp_c, self.temps, self.steps)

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

    return Estimate([cold, hot], list(typical.temps), curve, box_ppm(curve, typical.span_c))


def box_ppm(curve, span_c):
    mean = sum(curve) / len(curve)
    return (max(curve) - min(curve)) / (mean * span_c) * 1e6


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------
@dataclass
class Trim:
    code: int
    tc_ppm: float
    vref_room: float
    step_room: float
    beyond: int = 0
    tc_by_code: dict = field(default_factory=dict)

    @property
    def in_range(self):
        return self.beyond == 0

    def verdicts(self):
        return [(limit, self.tc_ppm <= limit) for limit in (TYPICAL_LIMIT_PPM, CORNER_LIMIT_PPM)]


def trimmed(result, typical, code):
    """Predicted VREF(T) of the estimated die at one code."""
    return [vref + code * typical.step_at(temp) for temp, vref in zip(result.temps, result.curve)]


def choose_code(result, typical, low=CODE_MIN, high=CODE_MAX):
    """Code of least predicted box TC, ties to the smaller magnitude.

    The best code lies beyond the range when the least TC falls on an end
    code and the next code past that end, predicted the same way, is lower
    still. The nearest code is then returned, with beyond +1 or -1."""
    def tc_at(code):
        return box_ppm(trimmed(result, typical, code), typical.span_c)

    tcs = {code: tc_at(code) for code in range(low, high + 1)}
    least = min(tcs.values())
    code = min((c for c, tc in tcs.items() if tc <= least + TIE_PPM), key=lambda c: (abs(c), c))
    beyond = 0
    if code == high and tc_at(high + 1) < tcs[high] - TIE_PPM:
        beyond = 1
    elif code == low and tc_at(low - 1) < tcs[low] - TIE_PPM:
        beyond = -1
    vref_room = _interpolate(ROOM_C, result.temps, trimmed(result, typical, code))
    return Trim(code, tcs[code], vref_room, typical.step_at(ROOM_C), beyond, tcs)
