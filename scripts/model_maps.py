#!/usr/bin/env python3
# ==============================================================================
# model_maps.py   f0 and Q of the model over every code
# ==============================================================================
"""Run the compiled model over every mode, f0 code and Q code, and record f0 and Q.

The parameters are those that the model bench fitted and left in its run
folder. One ngspice process steps the pins, and f0 and Q are those of the two
slowest poles of a fourth-order rational fit to each AC response, which reads
every mode alike.
"""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODES = [(0, "lp"), (1, "hp"), (2, "bp"), (3, "notch"), (4, "ap")]
F0_CODES = range(32)
Q_CODES = range(16)
PIN_BITS = {"mode": 3, "f0": 5, "q": 4}


class MapError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Dominant poles of a rational fit
# ------------------------------------------------------------------------------

def dominant_poles(frequency, response, band=(3.3e4, 3e7), order=4, passes=12):
    """f0 and Q of the two slowest poles of H = N(s) / D(s), both of the given order, within a band.

    The fit is the equation error H D - N = 0, weighted by 1/|D| of the
    previous pass (Sanathanan and Koerner), so it converges on the output
    error. The OTRA and mirror poles that bend the response far above f0 take
    the other poles of D, and the same f0 and Q come out in every mode.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape:
        raise MapError("frequency and response differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    frequency, response = frequency[inside], response[inside]
    if frequency.size < 2 * order + 2:
        raise MapError(f"need at least {2 * order + 2} points of frequency and response")
    if not np.all(np.isfinite(response)):
        raise MapError("a response sample is not finite")
    reference = math.sqrt(frequency.min() * frequency.max())
    s = 1j * frequency / reference
    powers = np.stack([s**power for power in range(order + 1)], axis=1)
    weights = np.ones(frequency.size)
    for _ in range(passes):
        # unknowns a0 .. a(order-1) of the monic D, then b0 .. b(order) of N
        basis = np.concatenate([response[:, None] * powers[:, :order], -powers], axis=1) * weights[:, None]
        target = -response * s**order * weights
        rows = np.concatenate([basis.real, basis.imag])
        values = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
        denominator = np.append(solution[:order], 1.0)
        weights = 1 / np.abs(powers @ denominator)
    # A pole that a zero cancels is a spare of the fit, not of the circuit
    poles = list(np.roots(denominator[::-1]))
    zeros = list(np.roots(solution[order:][::-1]))
    for pole in sorted(poles, key=abs):
        near = [zero for zero in zeros if abs(zero - pole) < 0.02 * abs(pole)]
        if near:
            poles.remove(pole)
            zeros.remove(near[0])
    if len(poles) < 2:
        raise MapError("fewer than two poles left")
    poles = np.array(sorted(poles, key=abs)[:2]) * 2 * math.pi * reference
    if np.any(poles.real >= 0):
        raise MapError("a slow pole is not in the left half-plane")
    product, total = (poles[0] * poles[1]).real, -(poles[0] + poles[1]).real
    if product <= 0 or total <= 0:
        raise MapError("the two slowest poles are not a second-order pair")
    w0 = math.sqrt(product)
    return w0 / (2 * math.pi), w0 / total


# ------------------------------------------------------------------------------
# Deck and its output
# ------------------------------------------------------------------------------

def pin_sources(vdd):
    lines = [f"Ven en 0 {vdd:g}"]
    for name, bits in PIN_BITS.items():
        for bit in range(bits):
            lines.append(f"V{name}{bit} {name}_{bit} 0 0")
    return lines


def pin_alters(name, code, vdd):
    return [f"alter v{name}{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(PIN_BITS[name])]


def maps_deck(vdd, osdi, card):
    pins = ("in out vcm en mode_2 mode_1 mode_0 f0_4 f0_3 f0_2 f0_1 f0_0 q_3 q_2 q_1 q_0 vdd 0")
    lines = ["Tolvan model code maps", f"Vdd vdd 0 {vdd:g}", "Vsrc src vcm dc 0 ac 1", "Rsrc src in 50",
             "Cload out 0 2p", "Rload out vcm 50k", *pin_sources(vdd), f"Ndut {pins} tolvan_fitted",
             f".include {card}", ".control", f"pre_osdi {osdi}", "set appendwrite"]
    for mode, kind in MODES:
        lines += pin_alters("mode", mode, vdd)
        for qcode in Q_CODES:
            lines += pin_alters("q", qcode, vdd)
            for f0code in F0_CODES:
                lines += pin_alters("f0", f0code, vdd)
                lines += ["ac dec 20 10k 100meg", "let h = (v(out) - v(vcm)) / (v(src) - v(vcm))",
                          f"wrdata maps_{kind}.txt h", "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_sweeps(table, count):
    """The sweeps of one file written with appendwrite, each starting at the lowest frequency."""
    starts = [0] + [index for index in range(1, len(table)) if table[index, 0] < table[index - 1, 0]]
    if len(starts) != count:
        raise MapError(f"{len(starts)} sweeps found, {count} expected")
    return np.split(table, starts[1:])


def read_maps(folder):
    maps = {}
    for _, kind in MODES:
        sweeps = split_sweeps(fit.read_table(folder / f"maps_{kind}.txt", 3), len(Q_CODES) * len(F0_CODES))
        for number, sweep in enumerate(sweeps):
            qcode, f0code = divmod(number, len(F0_CODES))
            frequency, response = fit.ac_response(sweep)
            maps[(kind, qcode, f0code)] = dominant_poles(frequency, response)
    return maps


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def number_list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}g}" for value in values) + "]"


def record_text(maps, values, corner, run_folder, figures, commit):
    rule = "# " + "=" * 78
    lines = [rule, "# model_maps.toml   f0 and Q of the model over every code and mode", rule, "",
             "# Written by scripts/model_maps.py from the run below. Each [[map]] holds f0 (MHz)",
             "# and Q at F0 codes 0 to 31 for one mode and Q code.", "",
             "[run]",
             f'command    = "make model-maps"',
             f'run_folder = "{run_folder}"',
             f'corner     = "{corner}"',
             f'commit     = "{commit}"',
             f'written    = "{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"']
    for name, value in figures.items():
        lines.append(f"{name:<10} = {value:.6g}")
    lines += ["", "[parameters]"]
    for name, unit in model.PARAMETER_UNITS.items():
        lines.append(f"{name:<10} = {values[name]:<14.7g} # {unit}")
    for _, kind in MODES:
        for qcode in Q_CODES:
            fits = [maps[(kind, qcode, f0code)] for f0code in F0_CODES]
            lines += ["", "[[map]]", f'mode   = "{kind}"', f"q_code = {qcode}",
                      f"f0_mhz = {number_list([f0 / 1e6 for f0, _ in fits], 4)}",
                      f"q      = {number_list([q for _, q in fits], 4)}"]
    return "\n".join(lines) + "\n"


def bench_figures(run_folder):
    """The model bench's own comparison, from its command log."""
    log = run_folder / "command.log"
    if not log.is_file():
        raise MapError(f"{log}: no such file")
    found = model.read_figures(log.read_text(), ["f0_error_pct", "model_f0_mhz", "transistor_f0_mhz"])
    return found


def commit_name():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise MapError("git describe failed")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run_folder", type=Path, help="run folder of the model bench, with model_parameters.toml")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "model" / "tolvan.osdi")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "records" / "model_maps.toml")
    args = parser.parse_args(argv)
    try:
        values, corner = model.read_parameters(args.run_folder / "model_parameters.toml")
        figures = bench_figures(args.run_folder)
        if not args.osdi.is_file():
            raise MapError(f"{args.osdi}: no such file (make build compiles it)")
        folder = args.run_folder.resolve() / "maps"
        folder.mkdir(exist_ok=True)
        for old in folder.glob("maps_*.txt"):
            old.unlink()
        (folder / "maps.inc").write_text(model.model_card(values))
        model.run_ngspice(folder, "maps.sp", maps_deck(args.vdd, args.osdi.resolve(), folder / "maps.inc"))
        maps = read_maps(folder)
        try:
            shown = args.run_folder.resolve().relative_to(ROOT)
        except ValueError:
            shown = args.run_folder.resolve()
        args.out.write_text(record_text(maps, values, corner, shown, figures, commit_name()))
    except (MapError, model.ModelError, fit.FitError, OSError) as error:
        print(f"model_maps: {error}", file=sys.stderr)
        return 1
    for _, kind in MODES:
        f0s = [maps[(kind, 8, code)][0] for code in F0_CODES]
        print(f"{kind}: f0 {f0s[0] / 1e6:.3f} to {f0s[-1] / 1e6:.3f} MHz at Q code 8, "
              f"Q {maps[(kind, 0, 16)][1]:.3f} to {maps[(kind, 15, 16)][1]:.3f} at F0 code 16")
    return 0


if __name__ == "__main__":
    sys.exit(main())
