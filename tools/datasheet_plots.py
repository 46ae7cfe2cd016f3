#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Curves of the datasheet from a signoff run
# ============================================================================
"""Draw the datasheet's curves from the bench output of a signoff run.

    python3 tools/datasheet_plots.py build/signoff/sokvar/spec build/noise/spec doc

signoff run leaves out the noise bench, which holds no row, so its curve
comes from a separate `signoff sim` of that bench at the three corners. The
benches write their curves with wrdata into their run folders
(tc_curve.txt, psrr_curve.txt, noise_density.txt, wake_wave.txt). A missing
or unreadable file stops the script with an error and no picture.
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


def finish(figure, axes, out, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of the run")
    parser.add_argument("noise", type=pathlib.Path, help="spec folder of the noise run")
    parser.add_argument("out", type=pathlib.Path, help="folder of the PNGs")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    # VREF over temperature
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        temp, vref = curve(args.spec, "tc", corner, "tc_curve.txt")
        axes.plot(temp, [v * 1e3 for v in vref], color=COLOURS[corner], label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    finish(figure, axes, args.out / "sokvar_vref_tc.png", "VREF over temperature")

    # PSRR against frequency
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        freq, psrr = curve(args.spec, "psrr", corner, "psrr_curve.txt")
        axes.semilogx(freq, psrr, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    finish(figure, axes, args.out / "sokvar_psrr.png", "Supply rejection at vref")

    # noise density
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        freq, density = curve(args.noise, "noise", corner, "noise_density.txt")
        axes.loglog(freq, [d * 1e9 for d in density], color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/rtHz)")
    finish(figure, axes, args.out / "sokvar_noise.png", "Output noise density of vref")

    # wake after pd release at 60 us
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        time, vref = curve(args.spec, "wake", corner, "wake_wave.txt")
        points = [(t, v) for t, v in zip(time, vref) if 58e-6 <= t <= 75e-6]
        axes.plot([(t - 60e-6) * 1e6 for t, _ in points], [v for _, v in points],
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("time after pd release (us)")
    axes.set_ylabel("vref (V)")
    finish(figure, axes, args.out / "sokvar_wake.png", "Wake from power-down into 2 pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
