#!/usr/bin/env python3
# ============================================================================
# trim300.py  Tester codes and trimmed dies of make trim-300
# ============================================================================
"""Two steps of tools/trim300.sh. 'codes' writes a readings file for each
insertion of each die from the readings bench, runs the tester's command
line on the pair and writes codes.csv. 'summary' reads the trimmed sweeps
and prints the trimmed TC against 15 ppm/C and the VREF window."""
import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from samples import SampleError, read_figure  # noqa: E402
from tester_check import write_readings  # noqa: E402

TESTER_C = (-40, 125)
LIMIT_PPM = 15.0
WINDOW_MV = (1140.0, 1260.0)
CODE_LINE = re.compile(r"^trim code\s+([+-]?\d+)\b")
TRIMMED_LINE = re.compile(r"^trimmed tc\s+(\S+) ppm/C")
STATUS = {0: "pass", 1: "a limit failed, untrimmed or trimmed", 2: "error", 3: "code beyond the range"}
SAME_DIE = ("vbe", "ve2")


def readings_log(out, temp, sample):
    return Path(out) / f"readings_{temp}" / "spec" / "readings" / f"typical_temp_{temp:.1f}_sample_{sample}" / "run.log"


def trimmed_log(out, sample):
    return Path(out) / "trimmed" / "spec" / "trimmed" / f"typical_sample_{sample}" / "command.log"


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def tester(files):
    """Exit status, code (or None) and predicted TC of one die."""
    done = subprocess.run([sys.executable, "-m", "tester", *map(str, files)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    codes = [int(m[1]) for m in map(CODE_LINE.match, done.stdout.splitlines()) if m]
    predicted = [float(m[1]) for m in map(TRIMMED_LINE.match, done.stdout.splitlines()) if m]
    code = codes[0] if done.returncode in (0, 1) and len(codes) == 1 else None
    return done.returncode, code, predicted[0] if predicted else math.nan, done.stdout + done.stderr


def write_codes(out, samples):
    dies = Path(out) / "dies"
    dies.mkdir(parents=True, exist_ok=True)
    rows = []
    for sample in range(1, samples + 1):
        files = []
        for temp in TESTER_C:
            log = readings_log(out, temp, sample)
            files.append(write_readings(log, dies / f"sample_{sample}_{temp}.txt", f"sample_{sample}")
                         if log.is_file() else None)
        if None in files:
            rows.append({"sample": sample, "code": "", "status": "no readings", "predicted_ppm": ""})
            continue
        status, code, predicted, text = tester(files)
        (dies / f"sample_{sample}_tester.log").write_text(text)
        rows.append({"sample": sample, "code": "" if code is None else code,
                     "status": STATUS.get(status, f"exit {status}"),
                     "predicted_ppm": "" if math.isnan(predicted) else f"{predicted:.4f}"})
    path = Path(out) / "codes.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["sample", "code", "status", "predicted_ppm"])
        writer.writeheader()
        writer.writerows(rows)
    given = sum(1 for row in rows if row["code"] != "")
    print(f"wrote {path}: {given} of {samples} dies with a code")
    for row in rows:
        if row["code"] == "":
            print(f"sample {row['sample']}: no code ({row['status']})")
    return rows


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
def figure(log, name):
    if not log.is_file():
        return None
    return read_figure(log, name)


def summary(out, samples, limit=LIMIT_PPM, window=WINDOW_MV):
    """Lines of the summary and True when every die met the limit and window."""
    with open(Path(out) / "codes.csv", newline="") as stream:
        codes = {int(row["sample"]): row for row in csv.DictReader(stream)}
    trimmed, missing, outside = {}, [], []
    gaps = {}
    for sample in range(1, samples + 1):
        log = trimmed_log(out, sample)
        values = {name: figure(log, name) for name in ("tc_ppm", "vref_low_mv", "vref_high_mv", "code")}
        if any(value is None for value in values.values()):
            row = codes.get(sample, {})
            missing.append(f"{sample} ({row.get('status') or 'no trimmed sweep'})")
            continue
        trimmed[sample] = values
        if values["vref_low_mv"] < window[0] or values["vref_high_mv"] > window[1]:
            outside.append(sample)
        swept = [figure(log, f"{name}_{end}_v") for end in ("cold", "hot") for name in SAME_DIE]
        read = [figure(readings_log(out, temp, sample), name) for temp in TESTER_C for name in SAME_DIE]
        if None not in swept and None not in read:
            gaps[sample] = (read, swept)

    lines = [f"Trimmed dies at typical: {len(trimmed)} of {samples} with a code and a trimmed sweep."]
    if trimmed:
        tcs = [values["tc_ppm"] for values in trimmed.values()]
        worst = max(trimmed, key=lambda sample: trimmed[sample]["tc_ppm"])
        met = sum(1 for tc in tcs if tc <= limit)
        lines.append(f"trimmed TC at or under {limit:g} ppm/C: {met} of {samples}; mean "
                     f"{statistics.mean(tcs):.2f} ppm/C, worst {max(tcs):.2f} ppm/C (sample {worst}, "
                     f"code {int(trimmed[worst]['code']):+d})")
        lines.append(f"trimmed VREF outside {window[0]:g} to {window[1]:g} mV at some temperature: "
                     f"{len(outside)} of {len(trimmed)}"
                     + (f" (samples {', '.join(map(str, outside))})" if outside else ""))
        counts = {}
        for values in trimmed.values():
            counts[int(values["code"])] = counts.get(int(values["code"]), 0) + 1
        lines.append("codes: " + ", ".join(f"{code:+d} x{count}" for code, count in sorted(counts.items())))
    if len(gaps) >= 2:
        def gap(first, second):
            return max(abs(a - b) for a, b in zip(first, second))
        own = max(gap(read, swept) for read, swept in gaps.values())
        other = min(gap(gaps[a][0], gaps[b][1]) for a in gaps for b in gaps if a != b)
        lines.append(f"same die: vbe and ve2 read through the pad at -40 and 125 C differ from the "
                     f"trimmed sweep of the same sample by at most {own*1e6:.1f} uV, from that of "
                     f"any other sample by at least {other*1e6:.1f} uV")
    for item in missing:
        lines.append(f"no trimmed figure: sample {item}")
    met_all = len(trimmed) == samples and not outside and all(
        values["tc_ppm"] <= limit for values in trimmed.values())
    return lines, met_all


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("codes", "summary"))
    parser.add_argument("folder", help="output folder of tools/trim300.sh")
    parser.add_argument("--samples", type=int, default=300)
    args = parser.parse_args(argv)
    try:
        if args.step == "codes":
            write_codes(args.folder, args.samples)
            return 0
        lines, met = summary(args.folder, args.samples)
    except (SampleError, OSError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("TRIM 300 " + ("MET" if met else "MISSED"))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
