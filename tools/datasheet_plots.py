#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Curves of the datasheet from a signoff run
# ============================================================================
"""Draw the datasheet's curves from the bench output of a signoff run.

    python3 tools/datasheet_plots.py build/signoff/sokvar/spec build/noise/spec doc \
        [--untrimmed build/tc30/spec]

signoff run leaves out the noise bench, which holds no row, so its curve
comes from a separate `signoff sim` of that bench at the three corners. The
benches write their curves with wrdata into their run folders
(tc_curve.txt, psrr_curve.txt, noise_density.txt, wake_wave.txt). A missing
or unreadable file stops the script with an error and no picture. With
--untrimmed, the spec folder of a 30-sample tc run, it also draws every die
before and after trim, the latter from the trim bench's trimmed.txt.
"""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["slow_cold", "typical", "fast_hot"]
COLOURS = {"slow_cold": "tab:blue", "typical": "tab:green", "fast_hot": "tab:red"}


def read_columns(path):
    """Rows of floats from a wrdata file, every row of the same width."""
    if not path.is_file():
        raise SystemExit(f"missing curve: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number row: {line.strip()}")
    if not rows or len({len(row) for row in rows}) != 1:
        raise SystemExit(f"{path}: empty or ragged")
    return rows


def curve(spec, bench, corner, name, x_column=0, y_column=1):
    rows = read_columns(spec / bench / corner / name)
    return [row[x_column] for row in rows], [row[y_column] for row in rows]


def wake_window(time, vref):
    """Wake after the pd release at 60 us, in us from the release."""
    points = [(t, v) for t, v in zip(time, vref) if 58e-6 <= t <= 75e-6]
    return [(t - 60e-6) * 1e6 for t, _ in points], [v for _, v in points]


# picture, bench, curve file, axes, x label, y label, title, conversion
PLOTS = [
    ("sokvar_vref_tc.png", "tc", "tc_curve.txt", "linear",
     "temperature (C)", "VREF (mV)", "VREF over temperature",
     lambda x, y: (x, [v * 1e3 for v in y])),
    ("sokvar_psrr.png", "psrr", "psrr_curve.txt", "semilogx",
     "frequency (Hz)", "PSRR (dB)", "Supply rejection at vref",
     lambda x, y: (x, y)),
    ("sokvar_noise.png", "noise", "noise_density.txt", "loglog",
     "frequency (Hz)", "noise (nV/rtHz)", "Output noise density of vref",
     lambda x, y: (x, [v * 1e9 for v in y])),
    ("sokvar_wake.png", "wake", "wake_wave.txt", "linear",
     "time after pd release (us)", "vref (V)", "Wake from power-down into 2 pF",
     wake_window),
]


def draw(spec, out, plot):
    name, bench, curve_file, scale, x_label, y_label, title, convert = plot
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        x, y = convert(*curve(spec, bench, corner, curve_file))
        axes.plot(x, y, color=COLOURS[corner], label=corner)
    if scale in ("semilogx", "loglog"):
        axes.set_xscale("log")
    if scale == "loglog":
        axes.set_yscale("log")
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    plt.close(figure)
    print(f"wrote {out / name}")


def draw_trim(spec, untrimmed, out, name="sokvar_trim.png"):
    """VREF(T) of every sample before trim (tc run) and after (trim bench)."""
    samples = sorted(path.name for path in (spec / "trim").glob("typical_sample_*"))
    if not samples:
        raise SystemExit(f"no trim samples in {spec / 'trim'}")
    figure, (before, after) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for sample in samples:
        x, y = curve(untrimmed, "tc", sample, "tc_curve.txt")
        before.plot(x, [v * 1e3 for v in y], linewidth=0.6)
        rows = _table(spec / "trim" / sample / "trimmed.txt")
        after.plot([row[0] for row in rows], [row[1] * 1e3 for row in rows], linewidth=0.6)
    for axes, title in ((before, f"code 0, {len(samples)} dies"), (after, "at each die's code")):
        axes.set_xlabel("temperature (C)")
        axes.set_title(title, fontsize=10)
        axes.grid(True, linewidth=0.3)
    before.set_ylabel("VREF (mV)")
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    plt.close(figure)
    print(f"wrote {out / name}")


def _table(path):
    """Rows of a wrdata file written with its vector names on the first line."""
    if not path.is_file():
        raise SystemExit(f"missing curve: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except ValueError:
        raise SystemExit(f"{path}: not a number row")
    if not rows or len({len(row) for row in rows}) != 1:
        raise SystemExit(f"{path}: empty or ragged")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of the run")
    parser.add_argument("noise", type=pathlib.Path, help="spec folder of the noise run")
    parser.add_argument("out", type=pathlib.Path, help="folder of the PNGs")
    parser.add_argument("--untrimmed", type=pathlib.Path,
                        help="spec folder of a 30-sample tc run, for the trim picture")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for plot in PLOTS:
        draw(args.noise if plot[1] == "noise" else args.spec, args.out, plot)
    if args.untrimmed:
        draw_trim(args.spec, args.untrimmed, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
