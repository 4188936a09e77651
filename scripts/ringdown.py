#!/usr/bin/env python3
# ==============================================================================
# ringdown.py   Q and ring frequency from a band-pass step response
# ==============================================================================
"""Fit a damped sine A exp(-sigma t) cos(wd t + phi) to a ring-down.

The peaks of the record (deviation from its final value) are found after the
step, and a straight line through the logarithm of their magnitudes gives
sigma; the spacing of the peaks gives wd. Then w0 = sqrt(wd^2 + sigma^2) and
Q = w0 / (2 sigma). A ring that grows gives a negative Q, and one that
neither grows nor decays gives a very large Q.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import FitError, read_table  # noqa: E402


def ring(time, signal, start, floor=1e-4):
    """Ring frequency in Hz and Q from the record after time start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    after = time > start
    if after.sum() < 100:
        raise FitError(f"too few points after {start:.3g} s")
    uniform = np.linspace(time[after][0], time[-1], 20000)
    values = np.interp(uniform, time, signal)
    deviation = values - np.median(values[-len(values) // 10:])
    magnitude = np.abs(deviation)
    peaks = [index for index in range(1, len(values) - 1)
             if magnitude[index] >= magnitude[index - 1] and magnitude[index] > magnitude[index + 1]
             and magnitude[index] > floor]
    peaks = [index for index in peaks if magnitude[index] > 0.05 * magnitude[peaks[0]]] if peaks else []
    if len(peaks) < 4:
        raise FitError(f"{len(peaks)} peaks above the floor, four needed")
    # Half periods between peaks of either sign
    times = uniform[peaks]
    half_period = np.median(np.diff(times))
    slope, _ = np.polyfit(times, np.log(magnitude[peaks]), 1)
    sigma = -slope
    damped = math.pi / half_period
    natural = math.hypot(damped, sigma)
    quality = natural / (2 * sigma) if sigma != 0 else math.inf
    return damped / (2 * math.pi), quality


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("records", nargs="+", metavar="LABEL=FILE", help="columns time and signal (ngspice wrdata)")
    parser.add_argument("--start", type=float, required=True, help="time of the step in s")
    args = parser.parse_args(argv)
    try:
        qualities = []
        for record in args.records:
            match = re.fullmatch(r"(\w+)=(.+)", record)
            if not match:
                raise FitError(f"'{record}' is not LABEL=FILE")
            table = read_table(Path(match[2]), 2)
            frequency, quality = ring(table[:, 0], table[:, 1], args.start)
            print(f"ring_{match[1]}_mhz = {frequency / 1e6:.5g}")
            print(f"q_{match[1]} = {quality:.5g}")
            qualities.append(quality)
        print(f"q_min = {min(qualities):.5g}")
        print(f"q_max = {max(qualities):.5g}")
    except FitError as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
