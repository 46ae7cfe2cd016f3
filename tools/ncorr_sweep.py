#!/usr/bin/env python3
# ============================================================================
# ncorr_sweep.py  Ncorr size and R2 tilt sweep at typical
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "sokvar_core.spice"
UNIT = "sky130_fd_pr__res_high_po W=1 L=10"

# Fractions of a unit as groups of whole units: ("p", k) is k units in
# parallel, ("s", a, b) is a units in series beside b units in series.
GROUPS = {
    Fraction(0): [],
    Fraction(1, 12): [("p", 12)],
    Fraction(1, 6): [("p", 6)],
    Fraction(1, 4): [("p", 4)],
    Fraction(1, 3): [("p", 3)],
    Fraction(5, 12): [("p", 4), ("p", 6)],
    Fraction(1, 2): [("p", 2)],
    Fraction(7, 12): [("p", 3), ("p", 4)],
    Fraction(2, 3): [("s", 1, 2)],
    Fraction(3, 4): [("s", 1, 3)],
    Fraction(5, 6): [("p", 2), ("p", 3)],
    Fraction(11, 12): [("p", 4), ("s", 1, 2)],
}

# Rd1 and Rd2 above R2 for a gate on va; the hot-side core takes -1 2/3
# (--rd-offset=-5/3)
RD_OFFSET = Fraction(1, 3)

# The slope trim string keeps its four spans of 11/12 unit, two above vbg
# and two below. R2 counts from vbg down, so the sweep rewrites only the
# string from r2_2 to vbe, and Rd1 and Rd2 count from r2_top.
SPAN         = Fraction(11, 12)
SPAN_UNITS   = ("XR2_t1 ", "XR2_t0 ", "XR2_0 ", "XR2_1 ")

# Divider of vbg for the hot-side gate, in long units far above R2's value
# so that its current takes little from R2 (vbg scales by 1/(1 + R2/Rdiv))
DIVIDER_UNIT = "sky130_fd_pr__res_high_po W=0.35 L=100"

# Ncorr points: width, lengths of the series stack, gate. A gate "va" is the
# emitter of Q1; "tap:N:K" is a divider of N units from vbg to vss with the
# gate K units above vss, and "tap:N:K:S" adds S divider units from Ncorr's
# source to vss.
POINTS = [(w, ls, "va")
          for w in (0.42, 0.5)
          for ls in ((20, 20), (15, 15, 15), (16, 16, 16), (17, 17, 17),
                     (18, 18, 18), (19, 19, 19), (20, 20, 20))]


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------
def string_lines(name, top, bottom, value, first=0):
    """A resistor string of the given value in units, top to bottom, its
    instances and inner nodes numbered from first."""
    whole = int(value)
    items = [("u",)] * whole + GROUPS[value - whole]
    node_prefix = name.lower()
    lines = []
    count = first
    node = top
    for index, item in enumerate(items):
        after = bottom if index == len(items) - 1 else f"{node_prefix}_{first + index + 1}"
        if item[0] == "u":
            branches = [1]
        elif item[0] == "p":
            branches = [1] * item[1]
        else:
            branches = list(item[1:])
        for branch, length in enumerate(branches):
            here = node
            for step in range(length):
                there = after if step == length - 1 else \
                    f"{node_prefix}_{first + index + 1}{'ab'[branch]}{step + 1}"
                lines.append(f"X{name}_{count:<3d} {here:<8s} {there:<8s} vss {UNIT}")
                count += 1
                here = there
        node = after
    return lines


def divider_lines(gate):
    """The divider of a tap gate from r2_top, none for a gate on a core node."""
    if not gate.startswith("tap:"):
        return []
    total, low = (int(x) for x in gate.split(":")[1:3])
    lines = []
    node = "r2_top"
    for index in range(total):
        if index == total - 1:
            after = "vss"
        elif index == total - low - 1:
            after = "vtap"
        else:
            after = f"dv_{index + 1}"
        lines.append(f"XRdv_{index:<3d} {node:<8s} {after:<8s} vss {DIVIDER_UNIT}")
        node = after
    return lines


def ncorr_lines(width, lengths, gate):
    # junctions as drawn: 0.29 um strips in the va stack, 0.5 um on the tap
    strip = 0.5 if gate.startswith("tap:") else 0.29
    area = round(width * strip, 3)
    perimeter = round(2 * width + 2 * strip, 3)
    lines = divider_lines(gate)
    fields = gate.split(":")
    source = int(fields[3]) if len(fields) > 3 else 0
    gate = "vtap" if gate.startswith("tap:") else gate
    node = "ve2"
    for index, length in enumerate(lengths):
        after = "vss" if index == len(lengths) - 1 and not source else f"nc_{index + 1}"
        lines.append(f"XNc{index} {node:<5s} {gate} {after:<5s} vss sky130_fd_pr__nfet_01v8 "
                     f"W={width} L={length} ad={area} as={area} pd={perimeter} ps={perimeter}")
        node = after
    for index in range(source):
        after = "vss" if index == source - 1 else f"ns_{index + 1}"
        lines.append(f"XRdv_s{index:<2d} {node:<8s} {after:<8s} vss {DIVIDER_UNIT}")
        node = after
    return lines


def replace_block(text, prefix, lines):
    """Put lines where the first line starting with prefix was, drop the rest."""
    out = []
    placed = False
    for line in text.splitlines():
        if line.startswith(prefix):
            if not placed:
                out.extend(lines)
                placed = True
            continue
        out.append(line)
    if not placed:
        raise SystemExit(f"no line starting with {prefix} in {CORE}")
    return "\n".join(out) + "\n"


def core_text(width, lengths, gate, r2, rd_offset=RD_OFFSET):
    text = CORE.read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XRdv_")) + "\n"
    text = replace_block(text, "XNc", ncorr_lines(width, lengths, gate))
    lower = r2 - 2 * SPAN
    text = "\n".join(line for line in text.splitlines()
                     if line.startswith(SPAN_UNITS) or not line.startswith("XR2_")
                     or line.startswith("XR2_2 ")) + "\n"
    text = replace_block(text, "XR2_2 ", string_lines("R2", "r2_2", "vbe", lower, first=2))
    top = r2 + 2 * SPAN + rd_offset
    text = replace_block(text, "XRd1_", string_lines("Rd1", "d1", "va", top))
    text = replace_block(text, "XRd2_", string_lines("Rd2", "d2", "vb", top))
    return text


# ----------------------------------------------------------------------------
# One tc run on a copy of the project
# ----------------------------------------------------------------------------
RESULT = re.compile(r"^tc typical: .*tc_ppm=([-\d.e+]+), vref_max_v=([\d.e+-]+), vref_min_v=([\d.e+-]+)")


def run(out, point, r2, rd_offset=RD_OFFSET):
    width, lengths, gate = point
    tag = f"w{width}_l{'-'.join(map(str, lengths))}_{gate.replace(':', '-')}_r{float(r2):.4f}"
    folder = out / tag
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for sub in ("spice", "benches", "signoff", "tests"):
        shutil.copytree(ROOT / sub, folder / sub)
    (folder / "spice" / "sokvar_core.spice").write_text(core_text(width, lengths, gate, r2, rd_offset))

    # The copy has no drawn core, so its layout key goes and the core is
    # simulated from its schematic
    config = folder / "signoff" / "sokvar.toml"
    config.write_text("".join(line for line in config.read_text().splitlines(keepends=True)
                              if not line.startswith("layout = \"build/layout/")))
    log = subprocess.run(["signoff", "sim", "signoff/sokvar.toml", "tc", "--corner", "typical", "-j", "1"],
                         cwd=folder, capture_output=True, text=True).stdout
    for line in log.splitlines():
        match = RESULT.match(line)
        if match:
            return tuple(float(x) for x in match.groups())
    return None


def gate_label(gate):
    if not gate.startswith("tap:"):
        return gate, ""
    fields = [int(x) for x in gate.split(":")[1:]]
    node = f"vbg tap, {fields[0]} units" + (f", {fields[2]} in the source" if len(fields) > 2 else "")
    return node, f"{fields[1]}/{fields[0]}"


def label(r2):
    whole = int(r2)
    part = r2 - whole
    return f"{whole}" if part == 0 else f"{whole} {part.numerator}/{part.denominator}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--coarse", default="47.5:50.5", help="R2 range in units, stepped by halves")
    parser.add_argument("--points", help="subset, e.g. 0.5:20,20:va;20:20:tap:56:20")
    parser.add_argument("--rd-offset", default=str(RD_OFFSET),
                        help="Rd1 and Rd2 above R2 from r2_top, in units")
    parser.add_argument("--run", default="", help="name of this run in the table's last column")
    parser.add_argument("--print-strings", metavar="R2", help="print the R2, Rd1 and Rd2 strings and stop")
    args = parser.parse_args()

    if args.print_strings:
        r2 = Fraction(args.print_strings)
        rd = r2 + 2 * SPAN + Fraction(args.rd_offset)
        print("\n".join(string_lines("R2", "r2_2", "vbe", r2 - 2 * SPAN, first=2)))
        print()
        for name, top, bottom in (("Rd1", "d1", "va"), ("Rd2", "d2", "vb")):
            print("\n".join(string_lines(name, top, bottom, rd)))
            print()
        return

    points = POINTS
    if args.points:
        points = []
        for item in args.points.split(";"):
            width, lengths, gate = item.split(":", 2)
            points.append((float(width), tuple(int(x) for x in lengths.split(",")), gate))
    low, high = (Fraction(x) for x in args.coarse.split(":"))
    rd_offset = Fraction(args.rd_offset)
    out = ROOT / "build" / "ncorr"
    out.mkdir(parents=True, exist_ok=True)
    results = {}

    def sweep(values):
        jobs = [(point, r2) for point in points for r2 in values(point) if (point, r2) not in results]
        with ThreadPoolExecutor(args.jobs) as pool:
            for (point, r2), figure in zip(jobs, pool.map(lambda job: run(out, *job, rd_offset), jobs)):
                results[(point, r2)] = figure
                shown = "no figure" if figure is None else "tc_ppm %.2f, vref %.4f to %.4f V" % (
                    figure[0], figure[2], figure[1])
                print(f"W={point[0]} L={'+'.join(map(str, point[1]))} gate={point[2]} R2={label(r2)}: {shown}",
                      flush=True)

    def best(point):
        done = [(figure[0], r2) for (p, r2), figure in results.items() if p == point and figure]
        return min(done)[1] if done else None

    # Halves over the whole range, then sixths and twelfths around the best
    halves = [low + Fraction(k, 2) for k in range(int((high - low) * 2) + 1)]
    sweep(lambda point: halves)
    sweep(lambda point: [best(point) + Fraction(k, 6) for k in (-2, -1, 1, 2)] if best(point) else [])
    sweep(lambda point: [best(point) + Fraction(k, 12) for k in (-1, 1)] if best(point) else [])

    print()
    print("| Gate node | Tap ratio | Ncorr W | Ncorr L | Best R2 | tc_ppm | vref over -40 to 125 C | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for point in points:
        node, ratio = gate_label(point[2])
        size = f"| {node} | {ratio} | {point[0]} um | {' + '.join(map(str, point[1]))} um "
        r2 = best(point)
        if r2 is None:
            print(f"{size}| | no figure | | {args.run} |")
            continue
        tc, vmax, vmin = results[(point, r2)]
        print(f"{size}| {label(r2)} units | {tc:.2f} | {vmin:.4f} to {vmax:.4f} V | {args.run} |")


if __name__ == "__main__":
    sys.exit(main())
