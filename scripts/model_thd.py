#!/usr/bin/env python3
# ==============================================================================
# model_thd.py   Long-spectrum THD of the model at 100 kHz
# ==============================================================================
"""Run the model at 200 mVpp and 100 kHz for many periods and record its harmonics.

The pairs' second- and third-order terms come from bench pair_hd2 (one pair
between ideal virtual grounds at 200 mVpp) at the margin of the design, and
the rest of the model from the model bench's run folder at the same corner.
The model holds no other distortion, so the record shows what the pairs alone
give, with a floor far below that of the four-period transistor bench.
"""

import argparse
import datetime
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import model  # noqa: E402
from thd import harmonics, thd_dbc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FUNDAMENTAL = 1e5
AMPLITUDE = 0.1          # V, pair_hd2's drive and the filter's input
MARGIN_TAG = "m200"      # VB margin of 0.20 V, the design's
SETTLE_PERIODS = 4
PERIODS = 64
HARMONICS = 9


class ThdError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Pair terms
# ------------------------------------------------------------------------------

def pair_terms(hd2_db, hd3_db, amplitude=AMPLITUDE):
    """g2 and g3 of i = g (v + g2 v^2 + g3 v^3) that give the harmonics of a sine of the amplitude.

    Only magnitudes are printed by the bench, so both terms are taken positive.
    Every pair shares them, which leaves the harmonics of the filter the same
    in size to first order whichever their signs.
    """
    if amplitude <= 0:
        raise ThdError("the amplitude must be positive")
    hd2, hd3 = 10 ** (hd2_db / 20), 10 ** (hd3_db / 20)
    if hd3 >= 1 / 3:
        raise ThdError(f"HD3 of {hd3_db:.4g} dB is too large for a cubic term")
    # The cubic term also raises the fundamental by 3/4 g3 A^3
    cubic = 4 * hd3 / (1 - 3 * hd3)
    g3 = cubic / amplitude**2
    g2 = 2 * hd2 * (1 + 0.75 * cubic) / amplitude
    return g2, g3


def read_pair(log):
    log = Path(log)
    if not log.is_file():
        raise ThdError(f"{log}: no such file")
    figures = model.read_figures(log.read_text(), [f"hd2_db_{MARGIN_TAG}", f"hd3_db_{MARGIN_TAG}"])
    return figures[f"hd2_db_{MARGIN_TAG}"], figures[f"hd3_db_{MARGIN_TAG}"]


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def thd_deck(vdd, osdi, card):
    step = 1 / FUNDAMENTAL / 400
    stop = (SETTLE_PERIODS + PERIODS) / FUNDAMENTAL
    lines = ["Tolvan model THD, low-pass, middle codes", f".param vdd={vdd:g}",
             ".param mode=0 f0code=16 qcode=4", f".include {ROOT / 'benches' / 'pins.inc'}",
             "Vdd     vdd  0    {vdd}", f"Vsrc    src  vcm  dc 0 sin(0 {AMPLITUDE:g} {FUNDAMENTAL:g} 0 0 0)",
             "Rsrc    src  in   50", "Cload   out  0    2p", "Rload   out  vcm  50k",
             f"Ndut    {model.PINS} tolvan_fitted", f".include {card}",
             ".control", f"pre_osdi {osdi}", f"tran {step:g} {stop:g} 0 {step:g}",
             "let vout = v(out) - v(vcm)", "wrdata model_thd.txt vout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectrum(path):
    table = fit.read_table(path, 2)
    amplitudes = harmonics(table[:, 0], table[:, 1], FUNDAMENTAL, PERIODS, HARMONICS)
    return amplitudes


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record_text(corner, folders, pair, terms, amplitudes, commit):
    rule = "# " + "=" * 78
    levels = [20 * math.log10(max(value, 1e-300) / amplitudes[0]) for value in amplitudes[1:]]
    lines = [rule, "# model_thd.toml   Long-spectrum THD of the model at 100 kHz", rule, "",
             "# Written by scripts/model_thd.py from the runs below.", "",
             "[run]",
             'command     = "make model-thd"',
             f'model_run   = "{folders[0]}"',
             f'pair_run    = "{folders[1]}"',
             f'corner      = "{corner}"',
             f'commit      = "{commit}"',
             f'written     = "{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"',
             f"periods     = {PERIODS}",
             "",
             "[pair]",
             f"hd2_db      = {pair[0]:.5g}    # bench pair_hd2, margin 0.20 V, 200 mVpp",
             f"hd3_db      = {pair[1]:.5g}",
             f"g2          = {terms[0]:.5g}    # 1/V",
             f"g3          = {terms[1]:.5g}    # 1/V^2",
             "",
             "[result]",
             f"fundamental_mvpp = {2e3 * amplitudes[0]:.5g}",
             f"thd_dbc          = {thd_dbc(amplitudes):.5g}"]
    for order, level in enumerate(levels, 2):
        lines.append(f"hd{order}_dbc          = {level:.5g}")
    return "\n".join(lines) + "\n"


def commit_name():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ThdError("git describe failed")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("model_run", type=Path, help="run folder of the model bench, with model_parameters.toml")
    parser.add_argument("pair_run", type=Path, help="run folder of bench pair_hd2 at the same corner")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "records" / "model_thd.toml")
    args = parser.parse_args(argv)
    try:
        values, corner = model.read_parameters(args.model_run / "model_parameters.toml")
        pair = read_pair(args.pair_run / "run.log")
        terms = pair_terms(*pair)
        folder = (args.model_run / "thd").resolve()
        folder.mkdir(exist_ok=True)
        card = model.model_card(values).rstrip("\n") + f" g2={terms[0]:.7g} g3={terms[1]:.7g}\n"
        (folder / "model_thd.inc").write_text(card)
        osdi = model.compile_model(folder)
        model.run_ngspice(folder, "model_thd.sp", thd_deck(args.vdd, osdi, folder / "model_thd.inc"))
        amplitudes = spectrum(folder / "model_thd.txt")
        text = record_text(corner, (args.model_run, args.pair_run), pair, terms, amplitudes, commit_name())
    except (ThdError, model.ModelError, fit.FitError, OSError) as error:
        print(f"model_thd: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
