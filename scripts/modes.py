#!/usr/bin/env python3
# ==============================================================================
# modes.py   Largest input per mode and Q code
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MODES = ("lp", "hp", "bp", "notch", "ap")
NODES = ("in", "out", "bpo", "lpo")
CODES = tuple(range(16))

# Every filter node must stay within VCM +- 100 mV
SWING_MVPP = 200.0

# Large-signal peaks ran up to 5% above the small-signal gain (bench
# modes_tran at tt_1v80_27, notch at Q code 9), so the input is derated
DERATING = 0.95

# A transient drive outside this band would need more periods or a finer
# step than a whole-circuit run can afford, so it is moved to the band's
# own largest gain. Its amplitude still comes from the largest gain overall.
DRIVE_LOW = 1e5
DRIVE_HIGH = 1e7


class ModesError(ValueError):
    pass


# ------------------------------------------------------------------------------
# AC gains
# ------------------------------------------------------------------------------

def read_gains(path):
    """Frequency and the gains of IN, OUT, BPO and LPO from one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ModesError(f"{path}: no such file")
    columns = 2 * len(NODES)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModesError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != columns:
            raise ModesError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values)
    if len(rows) < 3:
        raise ModesError(f"{path}: {len(rows)} rows, too few for a sweep")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModesError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if np.any(table[:, 0::2] != frequency[:, None]):
        raise ModesError(f"{path}: the frequency columns differ")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModesError(f"{path}: frequency is not positive and rising")
    gains = table[:, 1::2]
    if np.any(gains < 0):
        raise ModesError(f"{path}: a gain is negative, not a magnitude")
    return frequency, gains


def peak(frequency, gain):
    """Largest gain of one node and its frequency.

    A peak inside the sweep is refined by a parabola through the three points
    around it on log axes, because a Q of 5 is only about four points wide at
    40 points a decade and the grid alone can miss the top by a few percent.
    """
    index = int(np.argmax(gain))
    if index == 0 or index == len(gain) - 1 or np.any(gain[index - 1:index + 2] <= 0):
        return float(gain[index]), float(frequency[index])
    x = np.log(frequency[index - 1:index + 2])
    y = np.log(gain[index - 1:index + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(gain[index]), float(frequency[index])
    top = min(max(-b / (2 * a), x[0]), x[2])
    return float(math.exp(np.polyval([a, b, c], top))), float(math.exp(top))


def worst(frequency, gains):
    """Largest gain over frequency and nodes, with its node and frequency."""
    peaks = [peak(frequency, gains[:, column]) for column in range(gains.shape[1])]
    column = max(range(len(peaks)), key=lambda index: peaks[index][0])
    gain, at = peaks[column]
    return gain, NODES[column], at


def largest_input(gain):
    """Largest source amplitude in mVpp that keeps a node of this gain within the swing."""
    if not gain > 0:
        raise ModesError(f"gain {gain} gives no input limit")
    return DERATING * SWING_MVPP / gain


def drive(frequency, gains):
    """Transient drive for one case: amplitude in V peak and frequency in Hz."""
    gain, _, at = worst(frequency, gains)
    if not DRIVE_LOW <= at <= DRIVE_HIGH:
        band = (frequency >= DRIVE_LOW) & (frequency <= DRIVE_HIGH)
        if np.count_nonzero(band) < 3:
            raise ModesError(f"the sweep holds too few points from {DRIVE_LOW:g} to {DRIVE_HIGH:g} Hz")
        _, _, at = worst(frequency[band], gains[band])
    return largest_input(gain) / 2000, at


def ac_table(folder):
    cases = {}
    for mode in MODES:
        for code in CODES:
            cases[mode, code] = read_gains(Path(folder) / f"modes_ac_{mode}_{code}.txt")
    return cases


def print_ac(cases):
    print(f"{'mode':<6} {'Q code':>6} {'gain':>7} {'node':>5} {'at MHz':>8} {'input mVpp':>11}")
    least = {}
    for (mode, code), (frequency, gains) in cases.items():
        gain, node, at = worst(frequency, gains)
        limit = largest_input(gain)
        least[mode] = min(least.get(mode, limit), limit)
        print(f"{mode:<6} {code:>6} {gain:>7.3f} {node:>5} {at / 1e6:>8.3f} {limit:>11.1f}")
    for mode in MODES:
        print(f"{mode}_input_min_mvpp = {least[mode]:.1f}")


def write_drive(cases, path):
    corner = os.environ.get("SIGNOFF_CORNER")
    source = "a run of bench modes_ac" + (f" at {corner}" if corner else "")
    lines = ["* " + "=" * 78,
             f"* {Path(path).name}   Transient drive per mode and Q code",
             "* " + "=" * 78,
             "",
             f"* Written by scripts/modes.py from {source}",
             ""]
    for (mode, code), (frequency, gains) in cases.items():
        amplitude, at = drive(frequency, gains)
        lines.append(f".csparam amplitude_{mode}_{code:<2} = {amplitude:.4e}")
        lines.append(f".csparam frequency_{mode}_{code:<2} = {at:.4e}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Transient swings
# ------------------------------------------------------------------------------

def read_swings(path):
    """Cases of a modes_tran run: mode, code, amplitude, frequency, peaks and means in V."""
    path = Path(path)
    if not path.is_file():
        raise ModesError(f"{path}: no such file")
    columns = 4 + 2 * len(NODES)
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ModesError(f"{path}:{number}: {len(words)} fields, {columns} expected")
        if words[0] not in MODES:
            raise ModesError(f"{path}:{number}: unknown mode '{words[0]}'")
        try:
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ModesError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if code not in CODES or not all(math.isfinite(value) for value in values):
            raise ModesError(f"{path}:{number}: value out of range in '{line.strip()}'")
        peaks = values[2:2 + len(NODES)]
        # a measure that found no window reads exactly 0
        if min(values[:2]) <= 0 or min(peaks) <= 0:
            raise ModesError(f"{path}:{number}: a measure failed in '{line.strip()}'")
        cases.append((words[0], code, values[0], values[1], peaks, values[2 + len(NODES):]))
    if not cases:
        raise ModesError(f"{path}: no cases")
    return cases


def print_swings(cases):
    limit = SWING_MVPP / 2
    header = " ".join(f"{node + ' mV':>8}" for node in NODES)
    print(f"{'mode':<6} {'Q code':>6} {'mVpp':>7} {'at MHz':>7} {header} {'offset mV':>9} result")
    for mode, code, amplitude, frequency, peaks, means in cases:
        peaks_mv = [1000 * value for value in peaks]
        offset_mv = 1000 * max(means, key=abs)
        verdict = "pass" if max(peaks_mv) <= limit else "fail"
        row = " ".join(f"{value:>8.1f}" for value in peaks_mv)
        print(f"{mode:<6} {code:>6} {2000 * amplitude:>7.1f} {frequency / 1e6:>7.3f} {row} {offset_mv:>9.1f} {verdict}")
    for mode, code, amplitude, frequency, peaks, means in cases:
        print(f"dev_max_mv = {1000 * max(peaks):.2f}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest input per mode and Q code, and its transient check")
    parser.add_argument("folder", nargs="?", help="modes_ac run folder holding modes_ac_<mode>_<code>.txt")
    parser.add_argument("--write", metavar="FILE", help="write the transient drive as an ngspice include")
    parser.add_argument("--tran", metavar="FILE", help="judge the node swings of a modes_tran run instead")
    arguments = parser.parse_args(argv)
    if (arguments.folder is None) == (arguments.tran is None) or (arguments.tran and arguments.write):
        parser.error("give either a modes_ac folder or --tran FILE")

    try:
        if arguments.tran:
            print_swings(read_swings(arguments.tran))
        else:
            cases = ac_table(arguments.folder)
            print_ac(cases)
            if arguments.write:
                write_drive(cases, arguments.write)
    except ModesError as error:
        print(f"modes.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
