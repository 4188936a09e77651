#!/usr/bin/env python3
# ==============================================================================
# fit.py   Biquad f0 and Q from AC data or multitone transients
# ==============================================================================
"""Fit f0 and Q of a second-order section.

The response is taken as H(s) = N(s) / (a0 + a1 s + a2 s^2) with a numerator
N(s) = b0 + b1 s + b2 s^2 of its own, and f0 and Q are those of the
denominator. The kind names the numerator term that dominates (b0 for a
low-pass, b1 for a band-pass, b2 for a high-pass), which is set to one.
Multiplying through gives a problem that is linear in the coefficients (Levy's
method), solved by least squares on the points between f0/band and f0*band,
then repeated around the refined f0.

The other two numerator terms are fitted rather than taken as zero, because a
feedthrough path of the circuit (a band-pass output with some low-pass in it,
say) otherwise moves the fitted poles by several percent.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

NUMERATOR_ORDER = {"lp": 0, "bp": 1, "hp": 2}


class FitError(ValueError):
    pass


def read_table(path, columns):
    """Numeric columns of a whitespace table as written by ngspice wrdata."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) < columns:
            raise FitError(f"{path}:{number}: {len(values)} columns, {columns} needed")
        rows.append(values)
    if len(rows) < 8:
        raise FitError(f"{path}: {len(rows)} rows, too few to fit")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return table


def _solve(frequency, response, order):
    # Frequency scaled to the middle of the band, for conditioning
    reference = math.sqrt(frequency.min() * frequency.max())
    s = 1j * frequency / reference
    # H (a0 + a1 s + a2 s^2) - sum of the other b_k s^k = s^order, linear in the unknowns
    others = [power for power in range(3) if power != order]
    basis = np.stack([response, response * s, response * s**2] + [-(s**power) for power in others], axis=1)
    target = s**order
    weights = 1.0 / np.abs(target)
    basis = basis * weights[:, None]
    target = target * weights
    rows = np.concatenate([basis.real, basis.imag])
    values = np.concatenate([target.real, target.imag])
    coefficients, *_ = np.linalg.lstsq(rows, values, rcond=None)
    # An inverting response turns every coefficient round
    a0, a1, a2 = coefficients[:3] * np.sign(coefficients[2])
    if a0 <= 0 or a2 <= 0 or a1 == 0:
        raise FitError(f"no second-order fit (a0={a0:.3g}, a1={a1:.3g}, a2={a2:.3g})")
    w0 = math.sqrt(a0 / a2)
    q = w0 * a2 / a1
    return w0 * reference, q


def quarter_turn(frequency, response):
    """First frequency at which the phase has turned 90 degrees from its lowest-frequency value.

    Every kind of section turns exactly a quarter turn at f0, so this starts the
    fit near f0 without letting a feedthrough far above the band pull the first
    solve away.
    """
    order = np.argsort(frequency)
    frequency = frequency[order]
    phase = np.unwrap(np.angle(response[order]))
    turned = np.abs(phase - phase[0])
    above = np.nonzero(turned >= math.pi / 2)[0]
    if above.size == 0 or above[0] == 0:
        return None
    index = above[0]
    share = (math.pi / 2 - turned[index - 1]) / (turned[index] - turned[index - 1])
    return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))


def fit_biquad(frequency, response, kind, band=3.0):
    """Return (f0, Q) from complex response samples."""
    if kind not in NUMERATOR_ORDER:
        raise FitError(f"unknown response kind {kind!r}")
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 3:
        raise FitError("need at least three points of frequency and response")
    if np.any(response == 0):
        raise FitError("a response sample is zero")
    order = NUMERATOR_ORDER[kind]
    f0 = quarter_turn(frequency, response)
    if f0 is None:
        f0, q = _solve(frequency, response, order)
    q = None
    for _ in range(3):
        window = (frequency > f0 / band) & (frequency < f0 * band)
        if window.sum() < 3:
            break
        f0, q = _solve(frequency[window], response[window], order)
    if q is None:
        f0, q = _solve(frequency, response, order)
    return f0, q


def tone_phasors(time, signal, tones, periods_of_base):
    """Complex amplitude of each tone over the last whole base periods of a record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    base = min(tones)
    if any(abs(tone / base - round(tone / base)) > 1e-6 for tone in tones):
        raise FitError("every tone must be a whole multiple of the lowest")
    span = periods_of_base / base
    if time[-1] - time[0] < span * 0.999:
        raise FitError(f"record of {time[-1] - time[0]:.3g} s is shorter than {span:.3g} s")
    points = 4096 * periods_of_base
    uniform = np.linspace(time[-1] - span, time[-1], points, endpoint=False)
    samples = np.interp(uniform, time, signal)
    return np.array([2 * np.mean(samples * np.exp(-2j * np.pi * tone * uniform)) for tone in tones])


def transient_response(table, tones, periods_of_base=1):
    """Response out/in at each tone from columns time, vin, time, vout."""
    time, vin, vout = table[:, 0], table[:, 1], table[:, 3]
    source = tone_phasors(time, vin, tones, periods_of_base)
    output = tone_phasors(time, vout, tones, periods_of_base)
    if np.any(np.abs(source) < 1e-9):
        raise FitError("a tone is missing from the input")
    return output / source


def ac_response(table):
    """Complex response from columns frequency, real, imaginary (ngspice wrdata of one complex vector)."""
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def farther_from(values, target):
    """The value farthest from the target, either side."""
    values = list(values)
    if not values:
        raise FitError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


def largest_shift(fits, reference):
    """Largest magnitude of the f0 shift, in percent, of the other fits from the reference fit."""
    found = [f0 for label, f0, _ in fits if label == reference]
    others = [f0 for label, f0, _ in fits if label != reference]
    if len(found) != 1 or not others:
        raise FitError(f"need one record labelled {reference} and at least one other")
    return max(100 * abs(f0 / found[0] - 1) for f0 in others)


def gain_at(frequency, response, point):
    """Magnitude at a frequency that must be one of the samples, within 1%."""
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] / point - 1) > 0.01:
        raise FitError(f"no sample at {point:.4g} Hz")
    if response[index] == 0:
        raise FitError(f"the gain at {point:.4g} Hz is zero")
    return abs(response[index])


def parse_record(word):
    """SOURCE:LABEL=FILE, with SOURCE ac or tran and LABEL possibly empty."""
    match = re.fullmatch(r"(ac|tran):(\w*)=(.+)", word)
    if not match:
        raise FitError(f"'{word}' is not SOURCE:LABEL=FILE with SOURCE ac or tran")
    return match[1], match[2], Path(match[3])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit f0 and Q of a biquad")
    parser.add_argument("records", nargs="+", metavar="SOURCE:LABEL=FILE",
                        help="ac data (frequency, real, imaginary) or a transient (time, vin, time, vout)")
    parser.add_argument("--kind", choices=sorted(NUMERATOR_ORDER), default="lp")
    parser.add_argument("--tones", help="tone frequencies in Hz, comma separated, for tran records")
    parser.add_argument("--periods", type=int, default=1, help="whole periods of the lowest tone to analyse")
    parser.add_argument("--rejection", nargs=2, type=float, metavar=("PASS_HZ", "STOP_HZ"),
                        help="also print the gain at PASS over the gain at STOP, in dB, for each record")
    parser.add_argument("--q-farthest-from", type=float, metavar="TARGET",
                        help="also print q, the fitted Q farthest from TARGET over the records")
    parser.add_argument("--f0-shift-from", metavar="LABEL",
                        help="also print f0_shift_pct, the largest shift of f0 from that record's, magnitude")
    parser.add_argument("--f0-spread", action="store_true",
                        help="also print f0_shift_pct, the spread (max - min) / min of f0 over the records")
    args = parser.parse_args(argv)
    try:
        fits = []
        for source, label, path in map(parse_record, args.records):
            if source == "ac":
                frequency, response = ac_response(read_table(path, 3))
            else:
                if not args.tones:
                    raise FitError("--tones is needed with a tran record")
                frequency = np.array([float(word) for word in args.tones.split(",")])
                response = transient_response(read_table(path, 4), frequency, args.periods)
            f0, q = fit_biquad(frequency, response, args.kind)
            infix = f"_{label}" if label else ""
            print(f"f0{infix}_mhz = {f0 / 1e6:.6g}")
            print(f"q{infix} = {q:.6g}")
            if args.rejection:
                passed, stopped = (gain_at(frequency, response, point) for point in args.rejection)
                print(f"rejection{infix}_db = {20 * math.log10(passed / stopped):.6g}")
            fits.append((label, f0, q))
        if args.q_farthest_from is not None:
            print(f"q = {farther_from([q for _, _, q in fits], args.q_farthest_from):.6g}")
        if args.f0_shift_from is not None:
            print(f"f0_shift_pct = {largest_shift(fits, args.f0_shift_from):.6g}")
        if args.f0_spread:
            values = [f0 for _, f0, _ in fits]
            print(f"f0_shift_pct = {100 * (max(values) - min(values)) / min(values):.6g}")
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
