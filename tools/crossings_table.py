#!/usr/bin/env python3
# ============================================================================
# crossings_table.py  Table of the crossing figures for the docs
# ============================================================================
import re
import sys
from pathlib import Path

CROSSINGS = ["slow_cold", "fast_hot_1v62", "slow_hot_1v98", "ss_rc_low_cold",
             "ss_rc_low_1v98", "ff_rc_high_hot", "ff_rc_high_1v98"]

# bench, figure, end of a printed range to take (worst for the row); the
# highest value is taken unless the end is "low"
COLUMNS = [
    ("core", "vbg_v", None), ("macro", "vref_v", None), ("tc", "tc_ppm", None),
    ("psrr", "psrr_db", None), ("wake", "t_wake_us", None),
    ("wake", "wake_overshoot_pct", None), ("wake", "wake_fall_pct", None),
    ("macro", "ramp_overshoot_pct", None), ("idd", "idd_ua", None),
    ("idd", "ipd_na", None), ("tmux", "err_mv", "high"),
    ("stab_core", "pm_deg", "low"), ("stab_buffer", "pm_deg", "low"),
    ("ramp_pdlow", "vref_v", "low"), ("wake_short", "t_wake_us", None),
]


def figure(text, bench, name, end):
    """Worst value of name over the bench's own summary lines, or 'none'.

    A bench prints one summary line for each condition that its rows set
    (ramp_pdlow: each ramp time, supply and temperature).
    """
    values = []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = re.search(rf"\b{name}=([^,\s]+)", line)
        if match:
            values += [float(part) for part in match.group(1).split("..")]
    if not values:
        return "none"
    return f"{min(values) if end == 'low' else max(values):.4g}"


def main(folder):
    # Columns of the benches that ran; BENCHES can run a subset, but a bench
    # that ran must have run at every crossing
    ran = {path.name.split(".")[1] for path in Path(folder).glob("*.*.txt")}
    columns = [column for column in COLUMNS if column[0] in ran]
    if not columns:
        sys.exit(f"no crossing output in {folder}")

    print("| Crossing | " + " | ".join(f"{b} {n}" for b, n, _ in columns) + " |")
    print("|" + "---|" * (len(columns) + 1))
    for crossing in CROSSINGS:
        cells = []
        for bench, name, end in columns:
            text = (Path(folder) / f"{crossing}.{bench}.txt").read_text()
            cells.append(figure(text, bench, name, end))
        print(f"| {crossing} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
