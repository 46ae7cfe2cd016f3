#!/usr/bin/env python3
# ============================================================================
# run_measure_tests.py  Run the measurement fragment tests
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "measure_tests"

# Same start-up file as the sign-off runs of the benches
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A case declares its answers in comments: "* expect NAME VALUE TOLERANCE"
# for a line "result NAME VALUE" (TOLERANCE absolute, or relative with %), and
# "* expect error FRAGMENT" for a line "Error: FRAGMENT: ..." from a fragment.
EXPECT = re.compile(r"^\*\s*expect\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$")
RESULT = re.compile(r"^result\s+(\w+)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|failed!|Unable to open")


def read_expectations(text):
    checks, errors = {}, []
    for line in text.splitlines():
        match = EXPECT.match(line)
        if not match:
            continue
        name, value, tolerance = match.groups()
        if name == "error":
            errors.append(value)
        elif tolerance is None:
            raise ValueError(f"no tolerance for {name}")
        else:
            checks[name] = (float(value), tolerance)
    return checks, errors


def within(measured, expected, tolerance):
    if tolerance.endswith("%"):
        limit = abs(expected) * float(tolerance[:-1]) / 100
    else:
        limit = float(tolerance)
    return abs(measured - expected) <= limit


def run_case(deck):
    """Returns a list of problems, empty when the case is as expected."""
    text = deck.read_text()
    try:
        checks, errors = read_expectations(text)
    except ValueError as error:
        return [f"bad expectation: {error}"]
    if not checks and not errors:
        return ["declares no expectation"]

    # $ROOT as signoff replaces it in the benches
    copy = WORK / deck.name
    copy.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(WORK))
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=WORK, env=env,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    copy.with_suffix(".log").write_text(done.stdout)
    lines = done.stdout.splitlines()

    problems = []
    if done.returncode != 0:
        problems.append(f"ngspice exit code {done.returncode}")

    found = {}
    for line in lines:
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            problems.append(f"unparsed line: {line.strip()}")
        elif match[1] in found:
            problems.append(f"{match[1]} printed twice")
        elif match[1] not in checks:
            problems.append(f"unexpected result {match[1]}")
        else:
            found[match[1]] = value

    for name, (expected, tolerance) in checks.items():
        if name not in found:
            problems.append(f"no result {name}")
        elif not within(found[name], expected, tolerance):
            problems.append(f"{name} = {found[name]:.6g}, expected {expected:.6g} +- {tolerance}")

    printed = [line.strip() for line in lines if ERROR.search(line)]
    for fragment in errors:
        if not any(line.startswith(f"Error: {fragment}:") for line in printed):
            problems.append(f"no error from {fragment}")
    if not errors and printed:
        problems.append(f"ngspice: {printed[0]}")
    return problems


def main():
    decks = sorted(CASES.glob("*.sp"))
    if not decks:
        print(f"no cases in {CASES}")
        return 1
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    (WORK / ".spiceinit").write_text(SPICEINIT)

    failed = []
    for deck in decks:
        problems = run_case(deck)
        if problems:
            failed.append(deck.stem)
            print(f"FAIL {deck.stem}")
            for problem in problems:
                print(f"     {problem}")
        else:
            print(f"ok   {deck.stem}")

    print(f"measure tests: {len(decks) - len(failed)} of {len(decks)} cases as expected"
          + (f", failed: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
