# ==============================================================================
# test_ringdown.py   Tests of the ring-down fit
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ringdown  # noqa: E402
from fit import FitError  # noqa: E402


def damped(f0, q, amplitude=0.01, start=1e-6, stop=30e-6):
    time = np.linspace(0, stop, 30001)
    w0 = 2 * math.pi * f0
    sigma = w0 / (2 * q)
    wd = math.sqrt(w0**2 - sigma**2)
    later = np.clip(time - start, 0, None)
    signal = 0.55 + np.where(time > start, amplitude * np.exp(-sigma * later) * np.sin(wd * later), 0)
    return time, signal, wd / (2 * math.pi)


@pytest.mark.parametrize("f0, q", [(0.4e6, 5.0), (1.0e6, 5.0), (2.4e6, 5.0), (1.0e6, 2.0), (1.0e6, 10.0)])
def test_known_q(f0, q):
    time, signal, ring_frequency = damped(f0, q)
    found_frequency, found_q = ringdown.ring(time, signal, 1e-6)
    assert found_frequency == pytest.approx(ring_frequency, rel=0.01)
    assert found_q == pytest.approx(q, rel=0.03)


def test_growing_ring_gives_negative_q():
    time, signal, _ = damped(1.0e6, -20.0, amplitude=1e-3, stop=10e-6)
    _, found_q = ringdown.ring(time, signal, 1e-6)
    assert found_q < 0
    assert found_q == pytest.approx(-20.0, rel=0.05)


def test_no_ring_fails():
    time = np.linspace(0, 20e-6, 20001)
    with pytest.raises(FitError):
        ringdown.ring(time, np.full_like(time, 0.55), 1e-6)


def run_script(*words):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "ringdown.py"), *map(str, words)], capture_output=True, text=True)


@pytest.mark.parametrize("order", [(3.0, 6.0), (6.0, 3.0)])
def test_command_line_min_and_max_in_both_orders(tmp_path, order):
    paths = []
    for index, q in enumerate(order):
        time, signal, _ = damped(1.0e6, q)
        paths.append(tmp_path / f"r{index}.txt")
        np.savetxt(paths[-1], np.stack([time, signal], axis=1))
    done = run_script(f"a={paths[0]}", f"b={paths[1]}", "--start", "1e-6")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["q_min"]) == pytest.approx(3.0, rel=0.03)
    assert float(values["q_max"]) == pytest.approx(6.0, rel=0.03)


def test_command_line_missing_file(tmp_path):
    done = run_script(f"a={tmp_path / 'absent.txt'}", "--start", "1e-6")
    assert done.returncode != 0


def test_command_line_garbled_file(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("0 0.5\n" * 10 + "1e-6 ringing\n")
    done = run_script(f"a={path}", "--start", "1e-6")
    assert done.returncode != 0
    assert "not a number" in done.stderr
