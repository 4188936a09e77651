# ==============================================================================
# test_modes.py   Tests of the largest-input table
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import modes  # noqa: E402

FREQUENCY = np.logspace(4, 8, 161)


def band_pass(frequency, f0, q, gain):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return np.abs(gain * s * w0 / q / (s**2 + s * w0 / q + w0**2))


def write_case(path, gains):
    columns = []
    for gain in gains:
        columns += [FREQUENCY, gain]
    np.savetxt(path, np.stack(columns, axis=1))


def write_folder(folder, gains):
    for mode in modes.MODES:
        for code in modes.CODES:
            write_case(folder / f"modes_ac_{mode}_{code}.txt", gains)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.707, 5.0])
def test_peak_of_two_gives_half_the_derated_swing(tmp_path, q):
    flat = np.full_like(FREQUENCY, 0.98)
    write_case(tmp_path / "case.txt", [flat, flat, band_pass(FREQUENCY, 1.234e6, q, 2.0), flat])
    frequency, gains = modes.read_gains(tmp_path / "case.txt")
    gain, node, at = modes.worst(frequency, gains)
    assert node == "bpo"
    assert gain == pytest.approx(2.0, rel=0.01)
    assert at == pytest.approx(1.234e6, rel=0.02)
    assert modes.largest_input(gain) == pytest.approx(95.0, rel=0.01)


def test_drive_is_half_the_largest_input_at_the_peak(tmp_path):
    flat = np.full_like(FREQUENCY, 0.5)
    frequency = FREQUENCY
    gains = np.stack([flat, band_pass(frequency, 2e6, 3.0, 4.0), flat, flat], axis=1)
    amplitude, at = modes.drive(frequency, gains)
    assert amplitude == pytest.approx(0.02375, rel=0.01)
    assert at == pytest.approx(2e6, rel=0.02)


def test_drive_moves_into_the_band_but_keeps_the_amplitude():
    falling = 2.0 * np.sqrt(FREQUENCY[0] / FREQUENCY)
    flat = np.full_like(FREQUENCY, 0.5)
    amplitude, at = modes.drive(FREQUENCY, np.stack([flat, falling, flat, flat], axis=1))
    assert amplitude == pytest.approx(0.0475, rel=1e-6)
    assert at == pytest.approx(modes.DRIVE_LOW, rel=0.03)


# ------------------------------------------------------------------------------
# Worst node in either place
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column", [0, 3])
def test_worst_node_first_or_last(column):
    gains = np.tile(np.linspace(0.2, 0.6, len(FREQUENCY))[:, None], (1, 4))
    gains[:, column] = 1.5
    gains[40, column] = 1.7
    gain, node, at = modes.worst(FREQUENCY, gains)
    assert node == modes.NODES[column]
    assert gain == pytest.approx(1.7, rel=0.02)
    assert at == pytest.approx(FREQUENCY[40], rel=0.03)


def test_worst_frequency_first_or_last():
    rising = np.linspace(0.5, 1.2, len(FREQUENCY))
    gains = np.stack([rising, rising[::-1], 0.3 * rising, 0.3 * rising], axis=1)
    gain, node, at = modes.worst(FREQUENCY, gains)
    assert (gain, node, at) == (pytest.approx(1.2), "in", FREQUENCY[-1])
    gains[:, 1] *= 1.1
    gain, node, at = modes.worst(FREQUENCY, gains)
    assert (gain, node, at) == (pytest.approx(1.32), "out", FREQUENCY[0])


def test_gain_below_one_allows_more_than_the_swing():
    assert modes.largest_input(0.8) == pytest.approx(237.5)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_case_fails(tmp_path, capsys):
    write_folder(tmp_path, [np.full_like(FREQUENCY, 0.9)] * 4)
    (tmp_path / "modes_ac_notch_11.txt").unlink()
    assert modes.main([str(tmp_path)]) != 0
    assert "modes_ac_notch_11.txt" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "1e4 0.9 1e4 0.8 1e4 nan 1e4 0.1\n" * 4,
                                  "1e4 0.9 1e4 0.8 1e4 0.7\n" * 4, "frequency gain\n",
                                  "1e4 0.9 2e4 0.8 1e4 0.7 1e4 0.6\n2e4 1 2e4 1 2e4 1 2e4 1\n3e4 1 3e4 1 3e4 1 3e4 1\n"])
def test_garbled_case_fails(tmp_path, text):
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(modes.ModesError):
        modes.read_gains(tmp_path / "case.txt")


def test_whole_folder_and_drive_file(tmp_path, capsys):
    flat = np.full_like(FREQUENCY, 0.9)
    write_folder(tmp_path, [flat, band_pass(FREQUENCY, 1e6, 1.0, 2.0), flat, flat])
    assert modes.main([str(tmp_path), "--write", str(tmp_path / "drive.inc")]) == 0
    assert "lp_input_min_mvpp = 95.0" in capsys.readouterr().out
    text = (tmp_path / "drive.inc").read_text()
    assert text.count(".csparam amplitude_") == len(modes.MODES) * len(modes.CODES)
    assert ".csparam amplitude_ap_15 = 4.7500e-02" in text


# ------------------------------------------------------------------------------
# Transient swings
# ------------------------------------------------------------------------------

def test_swings_judged_against_the_limit(tmp_path, capsys):
    (tmp_path / "tran.txt").write_text("lp 4 0.05 1e6 0.05 0.099 0.07 0.02 0 0.003 -0.004 0\n"
                                       "bp 15 0.01 1e6 0.01 0.05 0.101 0.03 0 0 0 0\n")
    assert modes.main(["--tran", str(tmp_path / "tran.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].endswith("pass") and "-4.0" in lines[1]
    assert lines[2].endswith("fail")
    assert lines[3:] == ["dev_max_mv = 99.00", "dev_max_mv = 101.00"]


@pytest.mark.parametrize("text", ["", "lp 4 0.05 1e6 0.05 0.09 0.07 0.02 0 0 0\n",
                                  "xx 4 0.05 1e6 0.05 0.09 0.07 0.02 0 0 0 0\n",
                                  "lp 16 0.05 1e6 0.05 0.09 0.07 0.02 0 0 0 0\n",
                                  "lp 4 0.05 1e6 0.05 0 0.07 0.02 0 0 0 0\n"])
def test_garbled_swings_fail(tmp_path, text):
    (tmp_path / "tran.txt").write_text(text)
    assert modes.main(["--tran", str(tmp_path / "tran.txt")]) != 0
    assert modes.main(["--tran", str(tmp_path / "absent.txt")]) != 0
