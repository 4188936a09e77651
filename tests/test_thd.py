# ==============================================================================
# test_thd.py   Tests of the THD measurement
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import thd  # noqa: E402
from fit import FitError  # noqa: E402

FUNDAMENTAL = 100e3


def record(parts, periods=6, points=6000, offset=0.55):
    time = np.linspace(0, periods / FUNDAMENTAL, points)
    signal = offset + sum(amplitude * np.sin(2 * np.pi * order * FUNDAMENTAL * time + 0.3 * order)
                          for order, amplitude in parts.items())
    return time, signal


@pytest.mark.parametrize("parts, expected", [
    ({1: 0.1, 3: 0.001}, -40.0),
    ({1: 0.1, 3: 0.002}, 20 * math.log10(0.02)),
    ({1: 0.1, 2: 0.001, 3: 0.0005}, 10 * math.log10(1e-4 + 0.25e-4)),
    ({1: 0.1, 5: 0.0001}, -60.0),
])
def test_known_distortion(parts, expected):
    time, signal = record(parts)
    amplitudes = thd.harmonics(time, signal, FUNDAMENTAL, 4)
    assert thd.thd_dbc(amplitudes) == pytest.approx(expected, abs=0.1)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)


def test_second_and_third_are_told_apart():
    time, signal = record({1: 0.1, 2: 0.003, 3: 0.0003})
    amplitudes = thd.harmonics(time, signal, FUNDAMENTAL, 4)
    assert amplitudes[1] == pytest.approx(0.003, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.0003, rel=3e-2)


def test_short_record_fails():
    time, signal = record({1: 0.1}, periods=2)
    with pytest.raises(FitError):
        thd.harmonics(time, signal, FUNDAMENTAL, 4)


def test_silent_record_fails():
    time, signal = record({1: 0.0})
    with pytest.raises(FitError):
        thd.thd_dbc(thd.harmonics(time, signal, FUNDAMENTAL, 4))


def run_script(*words):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "thd.py"), *map(str, words)], capture_output=True, text=True)


def test_command_line(tmp_path):
    time, signal = record({1: 0.1, 3: 0.001})
    path = tmp_path / "out.txt"
    np.savetxt(path, np.stack([time, signal], axis=1))
    done = run_script(path, "--frequency", FUNDAMENTAL, "--periods", 4)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["thd_dbc"]) == pytest.approx(-40.0, abs=0.1)
    assert float(values["fundamental_mvpp"]) == pytest.approx(200.0, rel=1e-3)


def test_command_line_missing_file(tmp_path):
    done = run_script(tmp_path / "absent.txt", "--frequency", FUNDAMENTAL)
    assert done.returncode != 0


def test_command_line_garbled_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 0.5\n" * 10 + "1e-6 volts\n")
    done = run_script(path, "--frequency", FUNDAMENTAL)
    assert done.returncode != 0
    assert "not a number" in done.stderr
