# ==============================================================================
# test_loops.py   Tests of the loop-gain measurement
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import loops  # noqa: E402


def analytic(c2):
    frequency = np.logspace(3, 9, 200001)
    s = 2j * np.pi * frequency
    loop = 100 / ((1 + s * 100e3 * 1e-12) * (1 + s * 1e3 * c2))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index])), frequency[index]


@pytest.mark.parametrize("c2", [15.9e-12, 0.5e-12])
def test_two_pole_known_answer(tmp_path, c2):
    deck = (ROOT / "tests" / "cases" / "tian_two_pole.sp").read_text().replace(".param c2=15.9p", f".param c2={c2}")
    (tmp_path / "deck.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is needed"
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    frequency, loop = loops.loop_from_files(tmp_path / "run_v.txt", tmp_path / "run_i.txt")
    assert abs(loop[0]) == pytest.approx(100, rel=1e-3)
    phase_margin, crossover = loops.margin(frequency, loop)
    expected_margin, expected_crossover = analytic(c2)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_margin_of_a_single_pole():
    frequency = np.logspace(3, 9, 601)
    loop = 1000 / (1 + 1j * frequency / 1e5)
    phase_margin, crossover = loops.margin(frequency, loop)
    assert phase_margin == pytest.approx(90, abs=0.5)
    assert crossover == pytest.approx(1e8, rel=0.01)


def test_margin_is_read_at_the_highest_crossing():
    frequency = np.logspace(3, 9, 601)
    # a resonance that dips through 0 dB near 1 MHz, then the amplifier's own crossover at 100 MHz
    resonance = np.where(np.abs(frequency - 1e6) < 1e5, 0.005, 1.0)
    loop = resonance * 1000 / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e8)
    phase_margin, crossover = loops.margin(frequency, loop)
    assert crossover == pytest.approx(7.86e7, rel=0.02)
    assert phase_margin == pytest.approx(51.8, abs=1)


def test_positive_feedback_shows_as_no_margin():
    frequency = np.logspace(3, 9, 601)
    loop = -1000 / (1 + 1j * frequency / 1e5)
    phase_margin, _ = loops.margin(frequency, loop)
    assert phase_margin == pytest.approx(-90, abs=0.5)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(loops.LoopError):
        loops.margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


@pytest.mark.parametrize("results", [{"a": (50.0, 1e8), "b": (62.0, 2e8)}, {"b": (62.0, 2e8), "a": (50.0, 1e8)}])
def test_least_margin_in_both_orders(results):
    assert loops.least(results) == ("a", 50.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(loops.LoopError, match="no such file"):
        loops.read_run(tmp_path / "absent.txt")


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("1e3 1 0 1e3 0 0\n" * 12 + "2e3 one 0 2e3 0 0\n")
    with pytest.raises(loops.LoopError):
        loops.read_run(path)


CELLS = """.subckt tolvan_buffer_amp INP INN OUT VBN VDD VSS
X5 OUT y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends tolvan_buffer_amp
.subckt tolvan_buffer INP OUT VBN VDD VSS
Xamp INP OUT OUT VBN VDD VSS tolvan_buffer_amp
.ends tolvan_buffer
.subckt tolvan_vcm VCM VBN VBP VDD VSS
Xn VCM gn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xp VCM gp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
Xf fb VCM tail VDD sky130_fd_pr__pfet_01v8 W=1 L=1
.ends tolvan_vcm
"""

CORE = """.subckt tolvan_core IN OUT BPO LPO VDD VSS
Xotra1 P1 N1 BPO G1 VCG VBN VBP VDD VSS tolvan_otra
Xotra2 P2 N2 OUT G2 VCG VBN VBP VDD VSS tolvan_otra
Xotra3 P3 N3 LPO G3 VCG VBN VBP VDD VSS tolvan_otra
XCc2_1 G2 OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCc2_2 G2 OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCp P2 OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR8a OUT P2 N2 VAF VB VSS tolvan_pair
.ends tolvan_core
"""


def test_probes_go_on_the_drivers_only():
    cells, core, probes = loops.probed_netlists(CELLS, CORE)
    assert "Xamp INP OUT lpx_buffer VBN VDD VSS tolvan_buffer_amp" in cells
    assert "Vlp_buffer lpx_buffer OUT dc 0 ac 0" in cells
    assert "Xn lpx_vcm gn VSS VSS" in cells and "Xp lpx_vcm gp VDD VDD" in cells
    assert "Xf fb VCM tail VDD" in cells
    assert "Xotra2 P2 N2 lpx_otra2" in core and "Vlp_otra2 lpx_otra2 OUT dc 0 ac 0" in core
    assert "XCc2_1 G2 lpx_otra2" in core and "XCc2_2 G2 lpx_otra2" in core
    assert "XCp P2 OUT" in core and "XR8a OUT P2" in core
    assert set(probes) == {"otra1", "otra2", "otra3", "buffer_bufb", "buffer_buff", "buffer_bufq", "vcm_vcm"}


def test_missing_driver_fails():
    with pytest.raises(loops.LoopError):
        loops.probed_netlists(CELLS.replace("Xamp INP OUT OUT", "Xamp INP OUT NET"), CORE)
