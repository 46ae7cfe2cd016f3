#!/usr/bin/env python3
# ============================================================================
# trim.py  Slope trim of one die, tester code and trimmed sweep
# ============================================================================
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "model")]
from fit import ERROR, SPICEINIT  # noqa: E402

# Each dc point of the macro costs about a second in the kit's HSPICE mode
# (design notes, row 112), so the trimmed die is swept on a 15 C grid and its
# box TC takes an interior extreme from the parabola through its neighbours.
# The code-0 run only has to read the insertions and sweeps four points.
TEMPS = tuple(range(-40, 126, 15))
TESTER_C = (-40, 125)
READ_TEMPS = (-40, 15, 70, 125)
ROOM_C = 27
SPAN_C = 165.0
CODE_LINE = re.compile(r"^trim code\s+([+-]?\d+)\b")
TESTER_RANGE = 3

# Start-up test of the readings bench: a die outside the VREF window is
# still read and trimmed, since its TC is what the tester estimates
START_VBG = 0.9
CORE_LOW = 1.5e-6
CORE_HIGH = 4.5e-6
CORE_OHMS = 18.2e3

COLUMNS = ["temp-sweep", "vref", "vbe", "ve2", "vbg", "core"]

# ----------------------------------------------------------------------------
# Deck, the circuit of the tc bench at one code
# ----------------------------------------------------------------------------
DECK = """* trim @NAME@, code @CODE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sokvar.spice
.include @ROOT@/benches/start.inc

Vsup  sup  0 dc {vdd} pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include @ROOT@/benches/trim_pins.inc
.param code = @CODE@
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 gl gl vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
source @ROOT@/benches/start.ctl

* Tolerances of the tc bench, set after the reset of the start, which drops them
option reltol=1e-5
option itl2=200

* Sweep
save vref vbg vb ve2 v(xdut.vbe)
dc temp -40 125 @STEP@
let vbe  = v(xdut.vbe)
let core = (vb - ve2)/@OHMS@
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt vref vbe ve2 vbg core
@ROOMRUN@
.endc
.end
"""

# VREF at 27 C, a sweep of one point
ROOM_RUN = """dc temp @ROOM@ @ROOM@ 1
let room_vref = mean(vref)
print room_vref"""


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_sweep(work, name, code, environment, full=False):
    """Sweep of the die at one code, started by transient: the four reading
    temperatures, or the 5 C grid with VREF at 27 C. Returns the columns and
    VREF at 27 C (nan for the reading run)."""
    if full:
        parts = {"STEP": TEMPS[1] - TEMPS[0], "ROOMRUN": ROOM_RUN}
    else:
        parts = {"STEP": READ_TEMPS[1] - READ_TEMPS[0], "ROOMRUN": ""}
    text = DECK
    for key, value in parts.items():
        text = text.replace(f"@{key}@", str(value))
    for key, value in {"NAME": name, "CODE": code, "HEADER": environment["SIGNOFF_HEADER"],
                       "NETLIST": environment["SIGNOFF_NETLIST"], "ROOT": ROOT,
                       "OHMS": CORE_OHMS, "ROOM": ROOM_C}.items():
        text = text.replace(f"@{key}@", str(value))
    deck = work / f"{name}.sp"
    deck.write_text(text)
    (work / f"{name}.txt").unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    log = done.stdout
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"{deck.name}: ngspice exit code {done.returncode}")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise TrimError(f"{deck.name}: {errors[0]}")
    if not full:
        return read_table(work / f"{name}.txt", READ_TEMPS), math.nan
    columns = read_table(work / f"{name}.txt")
    rooms = re.findall(r"^room_vref = (\S+)\s*$", log, re.M)
    if len(rooms) != 1:
        raise TrimError(f"{deck.name}: VREF at {ROOM_C} C not printed once")
    return columns, finite(rooms[0], f"{deck.name}: VREF at {ROOM_C} C")


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: '{text}' is not finite")
    return value


def read_table(path, grid=TEMPS):
    """Columns of a sweep on its grid, every point finite."""
    if not path.is_file():
        raise TrimError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise TrimError(f"{path.name}: columns {' '.join(lines[0]) if lines else 'none'}, "
                        f"expected {' '.join(COLUMNS)}")
    rows = [[finite(field, f"{path.name} line {number}") for field in fields]
            for number, fields in enumerate(lines[1:], 2)]
    if any(len(row) != len(COLUMNS) for row in rows):
        raise TrimError(f"{path.name}: a row of the wrong length")
    temps = [row[0] for row in rows]
    if len(temps) != len(grid) or any(abs(a - b) > 1e-6 for a, b in zip(temps, grid)):
        raise TrimError(f"{path.name}: {len(temps)} points, not the grid of "
                        f"{', '.join(f'{t:g}' for t in grid)} C")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def running(columns, what):
    """Start-up test at every temperature of a sweep."""
    for temp, vbg, core in zip(columns["temp-sweep"], columns["vbg"], columns["core"]):
        if vbg < START_VBG or not CORE_LOW <= core <= CORE_HIGH:
            raise TrimError(f"{what}: core not running at {temp} C (vbg {vbg:.4f} V, "
                            f"core {core*1e6:.3f} uA)")


def extremes(curve):
    """Lowest and highest value of a curve on an even grid. An interior
    sample that is a local extreme is replaced by the vertex of the parabola
    through it and its two neighbours, which lies within half a step."""
    if len(curve) < 3:
        raise TrimError(f"a box TC needs at least 3 points, not {len(curve)}")
    low, high = min(curve), max(curve)
    for before, here, after in zip(curve, curve[1:], curve[2:]):
        bend = before - 2 * here + after
        if bend and (here >= max(before, after) or here <= min(before, after)):
            vertex = here - (after - before) ** 2 / (8 * bend)
            low, high = min(low, vertex), max(high, vertex)
    return low, high


def box_ppm(curve):
    """Box TC of a sweep over SPAN_C, against the mean of its samples."""
    low, high = extremes(curve)
    return (high - low) / (sum(curve) / len(curve) * SPAN_C) * 1e6


# ----------------------------------------------------------------------------
# Insertions and the tester
# ----------------------------------------------------------------------------
def write_readings(work, columns, die):
    """Readings files of both insertions, taken from the nodes of the code-0
    sweep. The tmux bench's pad_error row holds the pad path (1 Gohm and
    10 pF, 16 us dwells) to 0.028 mV of each node, so the nodes stand for
    the pad here; make trim-300 reads the pad itself."""
    paths = []
    for temp in TESTER_C:
        index = READ_TEMPS.index(temp)
        path = work / f"insertion_{temp}.txt"
        lines = [f"# {path.name}  code-0 sweep nodes at {temp} C", f"die  = {die}",
                 f"vbe  = {columns['vbe'][index]!r}", f"ve2  = {columns['ve2'][index]!r}",
                 "vss  = 0.0", f"vref = {columns['vref'][index]!r}"]
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def tester_code(paths, work, typical=None):
    """Code from the tester's command line, or TrimError."""
    extra = ["--typical", str(typical)] if typical else []
    done = subprocess.run([sys.executable, "-m", "tester", *map(str, paths), *extra], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (work / "tester.log").write_text(done.stdout + done.stderr)
    print(done.stdout + done.stderr, end="")
    codes = [int(match[1]) for match in map(CODE_LINE.match, done.stdout.splitlines()) if match]
    if done.returncode == TESTER_RANGE:
        raise TrimError(f"the tester places the best code beyond the range (nearest {codes[0]:+d})"
                        if codes else "the tester places the best code beyond the range")
    if done.returncode not in (0, 1) or len(codes) != 1:
        raise TrimError(f"the tester gave no code (exit status {done.returncode})")
    predicted = re.search(r"^trimmed tc\s+(\S+) ppm/C", done.stdout, re.M)
    return codes[0], float(predicted[1]) if predicted else math.nan


def code_of(path, seed):
    """Code of one sample from a codes file of make trim-300."""
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row.get("sample") == seed]
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    if len(rows) != 1 or not re.fullmatch(r"[+-]?\d+", rows[0].get("code") or ""):
        raise TrimError(f"{path}: no code for sample {seed or 'nominal'}")
    return int(rows[0]["code"])


def trimmed_figures(swept, room):
    low, high = extremes(swept["vref"])
    return [("tc_ppm", box_ppm(swept["vref"]), ".4f"), ("vref_mv", room * 1e3, ".4f"),
            ("vref_low_mv", low * 1e3, ".4f"), ("vref_high_mv", high * 1e3, ".4f"),
            ("vbe_cold_v", swept["vbe"][0], ".7f"), ("ve2_cold_v", swept["ve2"][0], ".7f"),
            ("vbe_hot_v", swept["vbe"][-1], ".7f"), ("ve2_hot_v", swept["ve2"][-1], ".7f")]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(environment, codes=None):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise TrimError(f"{' '.join(missing)} not set; the trim bench runs under signoff")
    work = Path(environment["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(SPICEINIT)
    seed = environment.get("SIGNOFF_SEED", "")
    die = environment.get("SIGNOFF_CORNER", "corner") + (f"_sample_{seed}" if seed else "")
    started = time.monotonic()

    # Code from the pad readings of make trim-300
    if codes:
        code = code_of(ROOT / codes, seed)
        swept, room = run_sweep(work, "trimmed", code, environment, full=True)
        running(swept, f"sweep at code {code}")
        print(f"die {die}: sweep at code {code:+d} in {time.monotonic() - started:.1f} s")
        return [("code", code, "d")] + trimmed_figures(swept, room)

    # Code 0, the insertions and the tester
    untrimmed, _ = run_sweep(work, "code0", 0, environment)
    running(untrimmed, "code-0 sweep")
    code, predicted = tester_code(write_readings(work, untrimmed, die), work)

    # Sweep at the code
    swept, room = run_sweep(work, "trimmed", code, environment, full=True)
    running(swept, f"sweep at code {code}")
    print(f"die {die}: code-0 readings, tester and sweep at code {code:+d} in "
          f"{time.monotonic() - started:.1f} s")
    cold, hot = (untrimmed["vref"][READ_TEMPS.index(temp)] for temp in TESTER_C)
    return ([("code", code, "d"), ("predicted_ppm", predicted, ".4f"),
             ("untrimmed_cold_mv", cold * 1e3, ".4f"), ("untrimmed_hot_mv", hot * 1e3, ".4f")]
            + trimmed_figures(swept, room))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Trim flow on the die of one signoff run.")
    parser.add_argument("--codes", help="codes file of make trim-300 (sample,code); the die is "
                                        "then swept at its code alone")
    args = parser.parse_args()
    try:
        figures = main(os.environ, args.codes)
    except TrimError as error:
        print(f"Error: {error}")
        sys.exit(1)
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
