#!/usr/bin/env python3
# ============================================================================
# run_bench.py  Icarus testbench and reset test of the control
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sokvar_ctrl.sv", ROOT / "rtl" / "sokvar_ctrl_tb.sv"]

# 512 combinations of known inputs, then 65536 in power-down
VECTORS = 66048
COUNT = re.compile(r"^(vectors|failures|unknowns)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_counts(text):
    """Failures and unknowns printed by the testbench."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value}")
        counts[name] = int(value)
    for name in ("vectors", "failures", "unknowns"):
        if name not in counts:
            raise BenchError(f"the testbench printed no {name}")
    if counts["vectors"] != VECTORS:
        raise BenchError(f"the testbench checked {counts['vectors']} vectors, not {VECTORS}")
    return counts["failures"], counts["unknowns"]


def run_bench(work):
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise BenchError("iverilog is not on PATH")
    vvp = Path(iverilog).with_name("vvp")
    if not vvp.exists():
        raise BenchError(f"no vvp beside {iverilog}")

    image = Path(work).resolve() / "sokvar_ctrl_tb.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(image)]
                              + [str(source) for source in SOURCES],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(compiled.stdout, end="")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exit code {compiled.returncode}")

    ran = subprocess.run([str(vvp), "-n", str(image)], cwd=work, stdin=subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if ran.returncode != 0:
        print(ran.stdout, end="")
        raise BenchError(f"vvp exit code {ran.returncode}")
    for line in ran.stdout.splitlines():
        if not COUNT.match(line.strip()):
            print(line)
    return read_counts(ran.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the control's testbench in Icarus.")
    parser.add_argument("work", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    try:
        failures, unknowns = run_bench(args.work)
    except (BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
