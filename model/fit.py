#!/usr/bin/env python3
# ============================================================================
# fit.py  Model parameters from block runs, and the model's check
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
SOURCE = ROOT / "model" / "sokvar.va"

TEMPS = tuple(range(-40, 126, 5))   # C, the grid of the core's fit
CODES = (-16, 15)                   # trim codes at the ends of the range
# The macro is swept on a 15 C grid, since each of its dc points costs about
# a second. Model and macro are smooth between the points, and the step per
# code is nearly linear in temperature.
MACRO_TEMPS = tuple(range(-40, 126, 15))
TREF = 27.0                         # C, where vref0 is given
CORE_FLOOR = 1e-6                   # A, below it the core is taken as dead
WAKE_BAND = 0.005                   # wake bench's settling band
RIPPLE_AT = 1e3                     # Hz

# Same start-up file as the sign-off runs of the benches
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|failed!|Unable to open")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers of ngspice output
# ----------------------------------------------------------------------------
def read_table(path, names):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path.name} is empty")
    header = lines[0].split()
    if header != list(names):
        raise FitError(f"{path.name}: columns {' '.join(header)}, expected {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path.name} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path.name} line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path.name} line {number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path.name} holds no data")
    return np.array(rows)


def read_figures(text, names):
    """Values of "name = number" lines, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FitError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise FitError(f"{match[1]} is not finite: {match[2]}")
        if match[1] in found:
            raise FitError(f"{match[1]} printed twice")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"not printed: {' '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Core balance at each temperature
# ----------------------------------------------------------------------------
def balance(gate, va, vb, vbg, core, floor=CORE_FLOOR):
    """vbg where va - vb falls through zero with current flowing, as the
    core bench finds it; exactly one such crossing or none is given."""
    diff = np.asarray(va) - np.asarray(vb)
    found = []
    for k in range(len(gate) - 1):
        low, high = k, k + 1
        if core[high] < core[low]:
            low, high = high, low
        live = core[low] >= floor and core[high] >= floor
        if live and diff[low] > 0 and diff[high] <= 0:
            t = diff[low] / (diff[low] - diff[high])
            found.append(vbg[low] + t * (vbg[high] - vbg[low]))
    if len(found) != 1:
        raise FitError(f"{len(found)} balance points, expected one")
    return found[0]


def core_vbg(table, temps=TEMPS):
    """Balanced vbg at each temperature of a two-level sweep, gate line
    inside and temperature outside: columns gate, va, vb, vbg, core."""
    count = len(temps)
    if len(table) % count:
        raise FitError(f"core sweep: {len(table)} points do not split into {count} temperatures")
    size = len(table) // count
    if size < 2:
        raise FitError("core sweep: fewer than two gate-line points a temperature")
    blocks = table.reshape(count, size, table.shape[1])
    values = []
    for temp, block in zip(temps, blocks):
        if not np.array_equal(block[:, 0], blocks[0][:, 0]):
            raise FitError(f"core sweep at {temp} C: gate-line points differ from the first temperature")
        try:
            values.append(balance(*block[:, :5].T))
        except FitError as error:
            raise FitError(f"core sweep at {temp} C: {error}") from None
    return np.array(values)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def on_grid(temps, values, grid=TEMPS, what="sweep"):
    """Temperatures and values sorted, after checking the grid point by point."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise FitError(f"{what}: {temps.size} temperatures for {values.size} values")
    if not np.all(np.isfinite(temps)) or not np.all(np.isfinite(values)):
        raise FitError(f"{what}: a point is not a number")
    order = np.argsort(temps, kind="stable")
    temps, values = temps[order], values[order]
    if len(temps) != len(grid) or np.max(np.abs(temps - np.asarray(grid, dtype=float))) > 1e-6:
        missing = sorted(set(grid) - {round(t, 6) for t in temps})
        raise FitError(f"{what}: temperatures {', '.join(f'{t:g}' for t in temps)} are not "
                       f"the grid of {len(grid)} points" + (f" (missing {missing})" if missing else ""))
    return temps, values


def fit_poly(temps, values, degree, tref=TREF):
    """Least squares in T - tref, scaled by 100 C for conditioning: the
    coefficients from order 0 up and the largest residual."""
    x = (np.asarray(temps, dtype=float) - tref) / 100
    basis = np.column_stack([x**k for k in range(degree + 1)])
    scaled = np.linalg.lstsq(basis, values, rcond=None)[0]
    coefficients = tuple(float(c) / 100**k for k, c in enumerate(scaled))
    residual = float(np.max(np.abs(basis @ scaled - values)))
    return coefficients, residual


def fit_vref(temps, values, tref=TREF, grid=TEMPS):
    """Cubic in T - tref: (v0, tc1, tc2, tc3) and the largest residual."""
    temps, values = on_grid(temps, values, grid, "VREF fit")
    return fit_poly(temps, values, 3, tref)


def vref_poly(coefficients, temps, tref=TREF):
    delta = np.asarray(temps, dtype=float) - tref
    return sum(c * delta**k for k, c in enumerate(coefficients))


def fit_supply(freq, ripple, at=RIPPLE_AT):
    """Gain below the zero, zero and pole of the ripple from vdd to vref.

    The gain is the ripple at the lowest frequency, with its sign. The pole
    sits where the model's rise meets the curve's highest value, and the
    zero then puts the model on the curve at 1 kHz."""
    freq = np.asarray(freq, dtype=float)
    ripple = np.asarray(ripple, dtype=complex)
    if freq.ndim != 1 or freq.shape != ripple.shape or len(freq) < 3:
        raise FitError("ripple curve: too few points or unequal lengths")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(ripple)):
        raise FitError("ripple curve: a point is not a number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("ripple curve: frequencies not rising")
    if not freq[0] <= at / 10 or not freq[-1] >= at * 10:
        raise FitError(f"ripple curve: {freq[0]:g} to {freq[-1]:g} Hz does not reach a decade each side of {at:g} Hz")
    magnitude = np.abs(ripple)
    if np.any(magnitude <= 0) or ripple[0].real == 0:
        raise FitError("ripple curve: zero ripple")

    gain0 = math.copysign(magnitude[0], ripple[0].real)
    at_ripple = ripple_at(freq, magnitude, at)
    rise = (at_ripple / abs(gain0))**2
    peak = float(np.max(magnitude)) / abs(gain0)
    if rise <= 1 + 1e-9:
        raise FitError(f"ripple curve does not rise from {freq[0]:g} Hz to {at:g} Hz, so no zero can be placed")
    if peak**2 <= rise * (1 + 1e-9):
        raise FitError(f"ripple curve peaks at {at:g} Hz, so no pole can be placed above the zero")
    f_zero = at * math.sqrt((1 - rise / peak**2) / (rise - 1))
    return gain0, f_zero, peak * f_zero


def ripple_at(freq, magnitude, at=RIPPLE_AT):
    """Magnitude at one frequency, interpolated on log scales."""
    return math.exp(np.interp(math.log(at), np.log(freq), np.log(magnitude)))


def supply_ripple(gain0, f_zero, f_pole, freq):
    s = 1j * np.asarray(freq, dtype=float)
    return gain0 * (1 + s / f_zero) / (1 + s / f_pole)


def fit_step(temps, low, high, codes=CODES, tref=TREF, grid=MACRO_TEMPS):
    """Quadratic in T - tref of VREF's step per code, from sweeps at two codes:
    (step0, step1, step2) and the largest residual."""
    if codes[1] == codes[0]:
        raise FitError("step fit: the two codes are equal")
    temps_low, low = on_grid(temps[0], low, grid, f"sweep at code {codes[0]}")
    temps_high, high = on_grid(temps[1], high, grid, f"sweep at code {codes[1]}")
    return fit_poly(temps_low, (high - low) / (codes[1] - codes[0]), 2, tref)


def wake_tau(t_wake):
    """First-order time constant that settles into the band in t_wake."""
    if not math.isfinite(t_wake) or t_wake <= 0:
        raise FitError(f"wake time {t_wake} is not a positive number")
    return t_wake / math.log(1 / WAKE_BAND)


def worst_error(model_temps, model_values, macro_temps, macro_values, grid=MACRO_TEMPS):
    """Largest |model - macro| over the grid, and its temperature."""
    model_temps, model_values = on_grid(model_temps, model_values, grid, "model sweep")
    macro_temps, macro_values = on_grid(macro_temps, macro_values, grid, "macro sweep")
    error = np.abs(model_values - macro_values)
    worst = int(np.argmax(error))
    return float(error[worst]), float(macro_temps[worst])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def deck_text(name, replacements, text=None):
    """A deck from model/decks (or the text given) with its fields filled in."""
    if text is None:
        text = (DECKS / name).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise FitError(f"{name}: {' '.join(sorted(set(left)))} not replaced")
    return text


def start_deck(name, folder, init, text):
    """Starts ngspice on a deck written into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    return subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=env,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")


def finish_deck(name, folder, process):
    """Waits for a run of start_deck; returns its log."""
    log, _ = process.communicate()
    (folder / name).with_suffix(".log").write_text(log)
    if process.returncode != 0:
        raise FitError(f"{name}: ngspice exit code {process.returncode}")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise FitError(f"{name}: {errors[0]}")
    return log


def run_deck(name, work, replacements, text=None):
    """Runs a deck from model/decks (or the text given) in work; returns its log."""
    process = start_deck(name, work, work, deck_text(name, replacements, text))
    return finish_deck(name, work, process)


def run_decks(decks, work):
    """Runs decks side by side, each in a folder of its own under work, so
    that their output files do not meet; returns their logs by name. Every
    run is waited for before the first failure is raised."""
    started = {name: start_deck(name, work / Path(name).stem, work, text)
               for name, text in decks.items()}
    logs, failures = {}, []
    for name, process in started.items():
        try:
            logs[name] = finish_deck(name, work / Path(name).stem, process)
        except FitError as error:
            failures.append(error)
    if failures:
        raise failures[0]
    return logs


def compile_model(work):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise FitError("openvaf is not on PATH")
    target = work / "sokvar.osdi"
    done = subprocess.run([openvaf, str(SOURCE), "-o", str(target)], cwd=work,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    if done.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf: {done.stdout.strip().splitlines()[-1:] or done.returncode}")
    return target


def model_card(parameters):
    return "\n".join(f"+ {name:<9}= {value:.10g}" for name, value in parameters.items())


def run_corner(environment):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise FitError(f"{' '.join(missing)} not set; the model bench runs under signoff")
    work = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    (work / ".spiceinit").write_text(SPICEINIT)
    osdi = compile_model(work)
    replacements = {"HEADER": environment["SIGNOFF_HEADER"],
                    "NETLIST": environment["SIGNOFF_NETLIST"],
                    "ROOT": ROOT, "VDD": f"{vdd:g}"}

    # Block runs. VREF(T) is fitted to the core alone, balanced by its driven
    # gate line as a perfect EA would hold it, so the offsets of the EA and
    # the buffer stay out of the fit and any slip in them shows in err_mv.
    # The six runs are independent and go side by side, since signoff runs
    # the corners of a planted fault's model row one after another.
    step = MACRO_TEMPS[1] - MACRO_TEMPS[0]
    decks = {"core.sp": deck_text("core.sp", replacements)}
    for code in (0,) + CODES:
        decks[f"tc_code{code}.sp"] = deck_text(
            f"tc_code{code}.sp", dict(replacements, CODE=code, STEP=step),
            (DECKS / "tc.sp").read_text())
    decks["psrr.sp"] = deck_text("psrr.sp", replacements)
    decks["wake.sp"] = deck_text("wake.sp", replacements)
    logs = run_decks(decks, work)
    core = core_vbg(read_table(work / "core" / "core.txt", ["v-sweep", "va", "vb", "vbg", "core"]))
    macro = {code: read_table(work / f"tc_code{code}" / "tc.txt", ["temp-sweep", "vref", "vbg"])
             for code in (0,) + CODES}
    curve = read_table(work / "psrr" / "psrr.txt", ["frequency", "ripple", "ripple"])
    t_wake = read_figures(logs["wake.sp"], ["t_wake_us"])["t_wake_us"] * 1e-6

    # Fits
    (vref0, tc1, tc2, tc3), residual = fit_vref(TEMPS, core)
    gain0, f_zero, f_pole = fit_supply(curve[:, 0], curve[:, 1] + 1j * curve[:, 2])
    tau = wake_tau(t_wake)
    (step0, step1, step2), step_residual = fit_step(
        [macro[code][:, 0] for code in CODES], *[macro[code][:, 1] for code in CODES])
    parameters = {"vref0": vref0, "tref": TREF, "tc1": tc1, "tc2": tc2, "tc3": tc3,
                  "step0": step0, "step1": step1, "step2": step2,
                  "vdd_nom": vdd, "gain0": gain0, "f_zero": f_zero, "f_pole": f_pole,
                  "tau_wake": tau}

    # Compiled model against the macro, at code 0 and at both ends
    errors = {}
    for code in (0,) + CODES:
        log = run_deck(f"model_code{code}.sp", work,
                       dict(replacements, CODE=code, STEP=step, OSDI=osdi,
                            PARAMS=model_card(parameters)),
                       text=(DECKS / "model.sp").read_text())
        model = read_table(work / "model_tc.txt", ["temp-sweep", "vref"])
        errors[code] = worst_error(model[:, 0], model[:, 1], macro[code][:, 0], macro[code][:, 1],
                                   MACRO_TEMPS)
        if code == 0:
            own = read_figures(log, ["psrr_db", "tau_us", "pd_v"])
            if abs(own["pd_v"]) > 0.05:
                raise FitError(f"model: vref {own['pd_v']:g} V in power-down")
    error, error_at = errors[0]
    error_ends, error_ends_at = max(errors[code] for code in CODES)
    macro_psrr = -20 * math.log10(ripple_at(curve[:, 0], np.hypot(curve[:, 1], curve[:, 2])))

    return [("err_mv", error * 1e3, 4), ("err_at_c", error_at, 4),
            ("err_ends_mv", error_ends * 1e3, 4), ("err_ends_at_c", error_ends_at, 4),
            ("step_residual_uv", step_residual * 1e6, 3),
            ("psrr_db", own["psrr_db"], 4), ("tau_us", own["tau_us"], 4),
            ("psrr_macro_db", macro_psrr, 4), ("t_wake_macro_us", t_wake * 1e6, 4),
            ("fit_residual_mv", residual * 1e3, 3),
            ("vref0", vref0, 8), ("tc1", tc1, 5), ("tc2", tc2, 5), ("tc3", tc3, 5),
            ("step0", step0, 5), ("step1", step1, 5), ("step2", step2, 5),
            ("vdd_nom", vdd, 4), ("gain0", gain0, 5), ("f_zero", f_zero, 5),
            ("f_pole", f_pole, 5), ("tau_wake", tau, 5)]


def main():
    try:
        figures = run_corner(os.environ)
    except FitError as error:
        print(f"Error: {error}")
        return 1
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
