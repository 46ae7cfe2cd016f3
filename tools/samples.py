#!/usr/bin/env python3
# ============================================================================
# samples.py  Statistics of one figure over mismatch samples
# ============================================================================
"""Reads the run.log of every sample folder (NAME_sample_N) under a bench's
run folder and prints count, mean, sigma, extremes and the samples that
printed no figure or fell outside a window."""
import argparse
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_(\d+)$")


class SampleError(Exception):
    pass


def read_figure(log, figure):
    """The value printed as 'figure = number' in one log, or None."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            if value is not None:
                raise SampleError(f"{log}: {figure} printed twice")
            try:
                value = float(match.group(1))
            except ValueError:
                raise SampleError(f"{log}: {figure} is not a number: {match.group(1)}")
            if not math.isfinite(value):
                raise SampleError(f"{log}: {figure} is not finite: {match.group(1)}")
    return value


def collect(folder, figure):
    """Sample number to value (None where no figure was printed)."""
    folders = [path for path in Path(folder).iterdir() if SAMPLE.search(path.name)]
    if not folders:
        raise SampleError(f"{folder}: no sample folders")
    values = {}
    for path in folders:
        log = path / "run.log"
        if not log.is_file():
            raise SampleError(f"{log}: missing")
        values[int(SAMPLE.search(path.name).group(1))] = read_figure(log, figure)
    return values


def summarise(values, low=None, high=None):
    found = {k: v for k, v in values.items() if v is not None}
    if len(found) < 2:
        raise SampleError("fewer than two samples printed the figure")
    count = len(found)
    mean = sum(found.values()) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in found.values()) / (count - 1))
    lowest = min(found, key=lambda k: found[k])
    highest = max(found, key=lambda k: found[k])
    outside = sorted(k for k, v in found.items()
                     if (low is not None and v < low) or (high is not None and v > high))
    return {
        "samples": len(values),
        "printed": count,
        "mean": mean,
        "sigma": sigma,
        "min": found[lowest],
        "min_sample": lowest,
        "max": found[highest],
        "max_sample": highest,
        "no_figure": sorted(k for k, v in values.items() if v is None),
        "outside": outside,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="bench run folder holding NAME_sample_N folders")
    parser.add_argument("figure")
    parser.add_argument("--low", type=float)
    parser.add_argument("--high", type=float)
    args = parser.parse_args(argv)
    try:
        result = summarise(collect(args.folder, args.figure), args.low, args.high)
    except (SampleError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        if isinstance(value, list):
            value = " ".join(str(k) for k in value) or "none"
        elif isinstance(value, float):
            value = f"{value:.6g}"
        print(f"{key:12s} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
