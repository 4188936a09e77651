#!/usr/bin/env python3
# ==============================================================================
# thd.py   Total harmonic distortion by FFT
# ==============================================================================
"""THD of a sine record over a whole number of periods, in dBc."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import FitError, read_table  # noqa: E402


def harmonics(time, signal, fundamental, periods, count=9, points_per_period=512):
    """Amplitudes of the fundamental and its harmonics 2..count, from the last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if fundamental <= 0 or periods < 1:
        raise FitError("fundamental and periods must be positive")
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    span = periods / fundamental
    if time[-1] - time[0] < span * 0.999:
        raise FitError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    points = points_per_period * periods
    if count * periods >= points // 2:
        raise FitError("too few points for the harmonics asked")
    uniform = np.linspace(time[-1] - span, time[-1], points, endpoint=False)
    samples = np.interp(uniform, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / points
    return np.array([spectrum[order * periods] for order in range(1, count + 1)])


def thd_dbc(amplitudes):
    if amplitudes[0] <= 0:
        raise FitError("no fundamental in the record")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-12 * amplitudes[0]) / amplitudes[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="columns time and signal (ngspice wrdata)")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--harmonics", type=int, default=9)
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.data, 2)
        amplitudes = harmonics(table[:, 0], table[:, 1], args.frequency, args.periods, args.harmonics)
        print(f"{args.prefix}thd_dbc = {thd_dbc(amplitudes):.5g}")
        print(f"{args.prefix}fundamental_mvpp = {2e3 * amplitudes[0]:.5g}")
        for order in (2, 3):
            print(f"{args.prefix}hd{order}_dbc = {20 * math.log10(max(amplitudes[order - 1], 1e-15) / amplitudes[0]):.5g}")
    except FitError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
