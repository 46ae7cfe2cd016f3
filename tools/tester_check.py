#!/usr/bin/env python3
# ============================================================================
# tester_check.py  Tester estimates against the box TC of each die
# ============================================================================
"""Reads the runs of tools/tester_check.sh, writes a readings file for each
insertion, runs the tester procedure on each die and compares its estimate
with the tc bench's box TC of the same die. Exits 1 where the target is
missed or a run is missing."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from samples import SampleError, read_figure  # noqa: E402
from tester.procedure import READINGS, TesterError, Typical, estimate, read_insertion  # noqa: E402

TESTER_C = (-40, 125)
CORNERS = ("typical", "slow_cold", "fast_hot")
SAMPLES = 30
TOLERANCE_PPM = 2.0
SAMPLES_NEEDED = 27
SWEEP_LINE = re.compile(r"^\s*(temp_c|vref_v|vbe_v|ve2_v)\s*=\s*(\S+)\s*$")
SAME_DIE = ("vref", "vbe", "ve2")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_log(folder, name):
    """run.log of one run, found by its folder name."""
    log = Path(folder) / name / "run.log"
    if not log.is_file():
        raise SampleError(f"{log}: missing")
    return log


def write_readings(log, path, die):
    """Readings file of one insertion from a readings run, or None."""
    values = {name: read_figure(log, name) for name in READINGS}
    if any(value is None for value in values.values()):
        return None
    lines = [f"# {path.name}  pad readings taken from {log}", f"die  = {die}"]
    lines += [f"{name:4s} = {values[name]!r}" for name in READINGS]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_point(log, temp_c):
    """vref, vbe and ve2 of a sweep run at one temperature, or None."""
    columns = {"temp_c": [], "vref_v": [], "vbe_v": [], "ve2_v": []}
    for line in log.read_text(errors="replace").splitlines():
        match = SWEEP_LINE.match(line)
        if match:
            columns[match.group(1)].append(float(match.group(2)))
    temps = columns["temp_c"]
    if any(len(column) != len(temps) for column in columns.values()) or temp_c not in temps:
        return None
    index = temps.index(temp_c)
    return tuple(columns[f"{name}_v"][index] for name in SAME_DIE)


def sweep_box(log):
    """Box TC of a sweep run's whole curve, printed or not."""
    vrefs = [float(match.group(2)) for match in map(SWEEP_LINE.match, log.read_text(errors="replace").splitlines())
             if match and match.group(1) == "vref_v"]
    if len(vrefs) < 2:
        return None
    return (max(vrefs) - min(vrefs)) / (sum(vrefs) / len(vrefs) * 165) * 1e6


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare(label, estimate_ppm, box_ppm, tolerance=TOLERANCE_PPM):
    """One table row: label, estimate, box, difference and miss reason."""
    if estimate_ppm is None:
        return (label, None, box_ppm, None, "no estimate")
    if box_ppm is None:
        return (label, estimate_ppm, None, None, "no box TC printed by the tc bench")
    difference = estimate_ppm - box_ppm
    reason = "" if abs(difference) <= tolerance else f"off by more than {tolerance:g} ppm/C"
    return (label, estimate_ppm, box_ppm, difference, reason)


def verdict(corner_rows, sample_rows, needed=SAMPLES_NEEDED):
    corners_ok = all(not row[4] for row in corner_rows)
    within = sum(1 for row in sample_rows if not row[4])
    return corners_ok and within >= needed, within


def same_die(pairs):
    """Largest gap between the readings and the sweep of one sample, and the
    smallest between different samples, from {sample: (readings, sweep)}
    with equal tuples of figures."""
    def gap(first, second):
        return max(abs(a - b) for a, b in zip(first, second))
    own = max(gap(reading, sweep) for reading, sweep in pairs.values())
    other = min(gap(pairs[a][0], pairs[b][1]) for a in pairs for b in pairs if a != b)
    return own, other


def cell(value, digits=2, sign=False):
    if value is None:
        return ""
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def tester_estimate(files, typical, notes):
    if any(path is None for path in files):
        return None, None
    try:
        result = estimate(*(read_insertion(path) for path in files), typical)
    except TesterError as error:
        notes.append(str(error))
        return None, None
    return result.tc_ppm, [insertion.temp_c for insertion in result.insertions]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of tools/tester_check.sh")
    args = parser.parse_args(argv)
    out = Path(args.folder)
    dies = out / "dies"
    dies.mkdir(exist_ok=True)
    notes = []
    cold, hot = TESTER_C

    try:
        typical = Typical.load()
        corner_rows = []
        for corner in CORNERS:
            files = []
            for temp in TESTER_C:
                log = run_log(out / f"readings_corners_{temp}/spec/readings", f"{corner}_temp_{temp:.1f}")
                files.append(write_readings(log, dies / f"{corner}_{temp}.txt", corner))
            tc, temps = tester_estimate(files, typical, notes)
            box = read_figure(run_log(out / "tc_corners/spec/tc", corner), "tc_ppm")
            corner_rows.append(compare(corner, tc, box) + (temps,))

        sample_rows = []
        pairs = {}
        for sample in range(1, SAMPLES + 1):
            files = []
            for temp in TESTER_C:
                log = run_log(out / f"readings_samples_{temp}/spec/readings",
                              f"typical_temp_{temp:.1f}_sample_{sample}")
                files.append(write_readings(log, dies / f"sample_{sample}_{temp}.txt", f"sample_{sample}"))
            tc, temps = tester_estimate(files, typical, notes)
            box = read_figure(run_log(out / "tc_samples/spec/tc", f"typical_sample_{sample}"), "tc_ppm")
            sweep_log = run_log(out / "sweep_samples/spec/sweep", f"typical_sample_{sample}")
            printed_box = read_figure(sweep_log, "tc_ppm")
            row = compare(f"sample {sample}", tc, box) + (temps,)
            if box is not None and printed_box is not None and abs(box - printed_box) > 0.01:
                row = row[:4] + (f"tc bench {box:.3f} and sweep {printed_box:.3f} ppm/C disagree", temps)
            sample_rows.append(row)
            readings, swept = [], []
            for temp in TESTER_C:
                log = run_log(out / f"readings_samples_{temp}/spec/readings",
                              f"typical_temp_{temp:.1f}_sample_{sample}")
                readings += [read_figure(log, name) for name in SAME_DIE]
                swept += list(sweep_point(sweep_log, temp) or [None] * len(SAME_DIE))
            if None not in readings and None not in swept:
                pairs[sample] = (tuple(readings), tuple(swept))
            if box is None and tc is not None:
                whole = sweep_box(sweep_log)
                if whole is not None:
                    notes.append(f"sample {sample}: the tc bench printed no box TC (VREF leaves its window); "
                                 f"the sweep bench's whole curve gives {whole:.2f} ppm/C, "
                                 f"{tc - whole:+.2f} ppm/C from the estimate")
    except (SampleError, TesterError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"Tester insertions at {cold} and {hot} C; estimates against the tc bench's box TC,")
    print(f"target within {TOLERANCE_PPM:g} ppm/C at every corner and in {SAMPLES_NEEDED} of {SAMPLES} samples.")
    print()
    print("| Die | Die temperatures (C) | Estimate (ppm/C) | Box TC (ppm/C) | Difference (ppm/C) | Miss |")
    print("|---|---|---|---|---|---|")
    for label, tc, box, difference, reason, temps in corner_rows + sample_rows:
        shown = " / ".join(f"{t:.2f}" for t in temps) if temps else ""
        print(f"| {label} | {shown} | {cell(tc)} | {cell(box)} | {cell(difference, sign=True)} | {reason} |")
    print()
    if len(pairs) >= 2:
        own, other = same_die(pairs)
        print(f"Same die: vref, vbe and ve2 read at {cold} and {hot} C differ from the sweep of the same "
              f"sample by at most {own*1e6:.1f} uV, from that of any other sample by at least {other*1e6:.1f} uV.")
    else:
        print("Same-die check: fewer than two samples printed vref in both benches.")
        notes.append("same-die check could not run")
    for note in notes:
        print(f"note: {note}")
    met, within = verdict(corner_rows, sample_rows)
    corner_misses = [row[0] for row in corner_rows if row[4]]
    sample_misses = [row[0] for row in sample_rows if row[4]]
    print(f"corners within {TOLERANCE_PPM:g} ppm/C: {len(CORNERS) - len(corner_misses)} of {len(CORNERS)}"
          + (f" (missed: {', '.join(corner_misses)})" if corner_misses else ""))
    print(f"samples within {TOLERANCE_PPM:g} ppm/C: {within} of {SAMPLES}"
          + (f" (missed: {', '.join(sample_misses)})" if sample_misses else ""))
    print("TESTER CHECK " + ("MET" if met and len(pairs) >= 2 else "MISSED"))
    return 0 if met and len(pairs) >= 2 else 1


if __name__ == "__main__":
    sys.exit(main())
