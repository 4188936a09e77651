# ==============================================================================
# test_fit.py   Tests of the f0 and Q fit
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fit  # noqa: E402


def biquad(frequency, f0, q, kind, gain=1.0):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * f0
    numerator = {"lp": w0**2, "bp": s * w0 / q, "hp": s**2}[kind]
    return gain * numerator / (s**2 + s * w0 / q + w0**2)


FREQUENCY = np.logspace(4, 8, 161)


@pytest.mark.parametrize("kind", ["lp", "bp", "hp"])
@pytest.mark.parametrize("f0, q", [(1.0e6, 0.707), (2.0e6, 5.0), (0.4e6, 0.5)])
def test_ac_fit_known_answer(kind, f0, q):
    found_f0, found_q = fit.fit_biquad(FREQUENCY, biquad(FREQUENCY, f0, q, kind), kind)
    assert found_f0 == pytest.approx(f0, rel=1e-3)
    assert found_q == pytest.approx(q, rel=1e-3)


def test_inverting_gain_leaves_f0_and_q():
    found_f0, found_q = fit.fit_biquad(FREQUENCY, biquad(FREQUENCY, 1.3e6, 1.0, "lp", gain=-1.0), "lp")
    assert found_f0 == pytest.approx(1.3e6, rel=1e-3)
    assert found_q == pytest.approx(1.0, rel=1e-3)


def test_unstable_poles_give_negative_q():
    found_f0, found_q = fit.fit_biquad(FREQUENCY, biquad(FREQUENCY, 1.0e6, -2.0, "bp"), "bp")
    assert found_f0 == pytest.approx(1.0e6, rel=1e-3)
    assert found_q == pytest.approx(-2.0, rel=1e-3)


def test_extra_pole_moves_fit_little():
    response = biquad(FREQUENCY, 1.0e6, 1.0, "bp") / (1 + 1j * FREQUENCY / 200e6)
    found_f0, found_q = fit.fit_biquad(FREQUENCY, response, "bp")
    assert found_f0 == pytest.approx(1.0e6, rel=0.01)
    assert found_q == pytest.approx(1.0, rel=0.03)


def test_feedthrough_far_above_the_band_leaves_the_fit():
    # a coupling path that rises as s above the band, as a capacitor round the filter gives
    s = 2j * np.pi * FREQUENCY
    response = biquad(FREQUENCY, 0.6e6, 0.65, "lp", gain=-0.7) + s * 3e-10
    found_f0, found_q = fit.fit_biquad(FREQUENCY, response, "lp")
    assert found_f0 == pytest.approx(0.6e6, rel=0.03)
    assert found_q == pytest.approx(0.65, rel=0.05)


@pytest.mark.parametrize("kind, leak", [("bp", 0.25), ("bp", -0.25), ("lp", 0.3), ("hp", 0.3)])
def test_numerator_feedthrough_leaves_the_poles(kind, leak):
    # a second numerator term inside the band, as a band-pass output with some
    # low-pass in it gives; the poles are those of the denominator still
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 0.9e6
    other = {"bp": w0**2, "lp": s * w0, "hp": s * w0}[kind]
    response = biquad(FREQUENCY, 0.9e6, 0.6, kind) + leak * other / (s**2 + s * w0 / 0.6 + w0**2)
    found_f0, found_q = fit.fit_biquad(FREQUENCY, response, kind)
    assert found_f0 == pytest.approx(0.9e6, rel=1e-3)
    assert found_q == pytest.approx(0.6, rel=1e-3)


def test_quarter_turn_starts_near_f0():
    assert fit.quarter_turn(FREQUENCY, biquad(FREQUENCY, 1.5e6, 0.707, "lp")) == pytest.approx(1.5e6, rel=0.02)
    assert fit.quarter_turn(FREQUENCY, biquad(FREQUENCY, 0.5e6, 3.0, "hp")) == pytest.approx(0.5e6, rel=0.02)


def test_transient_multitone_known_answer():
    tones = np.array([1, 3, 5, 7, 9, 11, 13, 16, 20, 30, 100]) * 100e3
    time = np.linspace(0, 20e-6, 40001)
    response = biquad(tones, 1.1e6, 0.707, "lp")
    vin = sum(0.01 * np.cos(2 * np.pi * tone * time) for tone in tones)
    vout = sum(0.01 * abs(h) * np.cos(2 * np.pi * tone * time + np.angle(h)) for tone, h in zip(tones, response))
    table = np.stack([time, vin, time, vout], axis=1)
    measured = fit.transient_response(table, tones, 1)
    found_f0, found_q = fit.fit_biquad(tones, measured, "lp")
    assert found_f0 == pytest.approx(1.1e6, rel=2e-3)
    assert found_q == pytest.approx(0.707, rel=5e-3)
    assert abs(measured[-1]) == pytest.approx(abs(response[-1]), rel=1e-3)


def test_tones_must_be_multiples():
    with pytest.raises(fit.FitError):
        fit.tone_phasors(np.linspace(0, 1e-5, 100), np.zeros(100), [100e3, 150e3], 1)


def test_short_record_fails():
    with pytest.raises(fit.FitError):
        fit.tone_phasors(np.linspace(0, 5e-6, 100), np.zeros(100), [100e3], 1)


@pytest.mark.parametrize("values, expected", [((0.9, 1.2), 1.2), ((1.2, 0.9), 1.2), ((1.05, 0.97), 1.05), ((0.97, 1.05), 1.05)])
def test_farther_from_one_in_both_orders(values, expected):
    assert fit.farther_from(values, 1.0) == expected


def test_rejection_needs_a_sample():
    with pytest.raises(fit.FitError):
        fit.gain_at(np.array([1e5, 1e6]), np.array([1.0, 0.5]), 1e7)


def run_script(*words):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "fit.py"), *map(str, words)], capture_output=True, text=True)


def test_command_line_ac(tmp_path):
    response = biquad(FREQUENCY, 0.8e6, 2.0, "bp")
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.stack([FREQUENCY, response.real, response.imag], axis=1))
    done = run_script(f"ac:mid={path}", "--kind", "bp")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["f0_mid_mhz"]) == pytest.approx(0.8, rel=1e-3)
    assert float(values["q_mid"]) == pytest.approx(2.0, rel=1e-3)


def write_bp(folder, name, f0, q):
    response = biquad(FREQUENCY, f0, q, "bp")
    path = folder / name
    np.savetxt(path, np.stack([FREQUENCY, response.real, response.imag], axis=1))
    return path


@pytest.mark.parametrize("first, second", [((1.0e6, 0.9), (1.02e6, 1.2)), ((1.02e6, 1.2), (1.0e6, 0.9))])
def test_command_line_worst_q_and_spread_in_both_orders(tmp_path, first, second):
    paths = [write_bp(tmp_path, f"r{index}.txt", *values) for index, values in enumerate((first, second))]
    done = run_script(*(f"ac:r{index}={path}" for index, path in enumerate(paths)), "--kind", "bp",
                      "--q-farthest-from", "1", "--f0-spread")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["q"]) == pytest.approx(1.2, rel=1e-3)
    assert float(values["f0_shift_pct"]) == pytest.approx(2.0, rel=1e-2)


def test_command_line_rejection(tmp_path):
    tones = np.array([1, 3, 5, 7, 9, 11, 13, 16, 20, 30, 100]) * 100e3
    time = np.linspace(0, 20e-6, 40001)
    response = biquad(tones, 1.0e6, 0.707, "lp")
    vin = sum(0.01 * np.cos(2 * np.pi * tone * time) for tone in tones)
    vout = sum(0.01 * abs(h) * np.cos(2 * np.pi * tone * time + np.angle(h)) for tone, h in zip(tones, response))
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.stack([time, vin, time, vout], axis=1))
    done = run_script(f"tran:={path}", "--tones", ",".join(str(tone) for tone in tones), "--rejection", "1e5", "1e7")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["f0_mhz"]) == pytest.approx(1.0, rel=2e-3)
    # second order, so ten times f0 is 40 dB down
    expected = 20 * math.log10(abs(response[0]) / abs(response[-1]))
    assert float(values["rejection_db"]) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(40.0, abs=0.5)


def test_command_line_missing_file(tmp_path):
    done = run_script(f"ac:={tmp_path / 'absent.txt'}")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_command_line_garbled_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e5 0.5 0.1\n" * 10 + "2e5 nan? 0.1\n")
    done = run_script(f"ac:={path}")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_command_line_malformed_record():
    done = run_script("ac-lowest.txt")
    assert done.returncode != 0
    assert "SOURCE:LABEL=FILE" in done.stderr


@pytest.mark.parametrize("sample", [0.95e6, 1.05e6])
def test_command_line_shift_either_side(tmp_path, sample):
    nominal = write_bp(tmp_path, "nominal.txt", 1.0e6, 0.707)
    shifted = write_bp(tmp_path, "sample.txt", sample, 0.707)
    done = run_script(f"ac:sample={shifted}", f"ac:nominal={nominal}", "--kind", "bp", "--f0-shift-from", "nominal")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["f0_shift_pct"]) == pytest.approx(5.0, rel=1e-3)


def test_shift_needs_its_reference():
    with pytest.raises(fit.FitError):
        fit.largest_shift([("sample", 1e6, 1.0)], "nominal")
