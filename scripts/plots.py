#!/usr/bin/env python3
# ==============================================================================
# plots.py   Datasheet curves from signoff run folders
# ==============================================================================
"""Draw the datasheet's curves from the records that the benches write.

Each figure is written as a small PNG into doc/, with the bench and corner of
its run in its title, so the datasheet can name the run that made it.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import FitError, read_table  # noqa: E402
from thd import harmonics  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def response(path):
    table = read_table(path, 3)
    return table[:, 0], 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))


def low_pass(folder, corner, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, code in (("lowest", 0), ("middle", 16), ("highest", 31)):
        frequency, gain = response(folder / "lp_ac" / corner / f"lp_ac_{label}.txt")
        axes.semilogx(frequency, gain, label=f"F0 code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-60, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    axes.set_title(f"Low-pass, Q code 4, bench lp_ac at {corner}")
    figure.tight_layout()
    figure.savefig(output)


def q_codes(folder, corner, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in (0, 4, 7, 11, 15):
        frequency, gain = response(folder / "q_sweep" / corner / f"q_sweep_{code}")
        axes.semilogx(frequency, gain, label=f"Q code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_xlim(1e5, 1e7)
    axes.set_ylim(-40, 20)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    axes.set_title(f"Band-pass, F0 code 16, bench q_sweep at {corner}")
    figure.tight_layout()
    figure.savefig(output)


def notch(folder, corner, output):
    frequency, gain = response(folder / "notch" / corner / "notch.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency, gain)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-40, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Notch, F0 code 16, Q code 7, bench notch at {corner}")
    figure.tight_layout()
    figure.savefig(output)


def thd_spectrum(folder, corner, output, fundamental=1e5, periods=4, count=9):
    table = read_table(folder / "thd" / corner / "thd.txt", 2)
    amplitudes = harmonics(table[:, 0], table[:, 1], fundamental, periods, count)
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-15) / amplitudes[0])
    orders = np.arange(1, count + 1)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.bar(orders * fundamental / 1e3, levels + 120, bottom=-120, width=30)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_xticks(orders * fundamental / 1e3)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_title(f"Low-pass, 200 mVpp at 100 kHz, bench thd at {corner}")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        low_pass(args.folder, args.corner, args.out / "lp_response.png")
        q_codes(args.folder, args.corner, args.out / "bp_q_codes.png")
        notch(args.folder, args.corner, args.out / "notch_response.png")
        thd_spectrum(args.folder, args.corner, args.out / "thd_spectrum.png")
    except FitError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
