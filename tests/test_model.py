# ==============================================================================
# test_model.py   Tests of the model fit and its code maps
# ==============================================================================

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fit  # noqa: E402
import model  # noqa: E402
import model_maps  # noqa: E402
import model_taps  # noqa: E402

CORE = """* cells
.subckt tolvan_otra P N Z G VCG VBN VBP VDD VSS
XM1 d1 gp P VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3
XMpo Z a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=55.5 l=1
.ends tolvan_otra
.subckt tolvan_core IN OUT BPO LPO VAF VAQ VB VCG VBN VBP VDD VSS
X1 n1 BPO sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 n1 BPO sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 n3 c2b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 p2 OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 g1 BPO sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 g2 OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 g3 LPO sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 c2b LPO VSS sky130_fd_pr__res_high_po_1p41 l=20
X9 BPO VAF n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=6
Cw0 BPO n1 227.9f
Cw1 OUT n2 1.5e-14
Cw2 xotra1_a xotra1_d1 40f
Cw3 xotra1_a LPO 2f
Cw4 g1 VSS 39f
Cw5 BPO g1 40f
Cw6 xotra2_a VDD 7f
.ends tolvan_core
"""


# ------------------------------------------------------------------------------
# Numbers and printed figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [("1.5f", 1.5e-15), ("2meg", 2e6), ("3.3e-14", 3.3e-14), ("10", 10.0)])
def test_spice_numbers(word, value):
    assert model.spice_number(word) == pytest.approx(value)


def test_a_word_that_is_no_number_fails():
    with pytest.raises(model.ModelError):
        model.spice_number("ten")


def test_figures_are_read_by_name():
    text = "Doing analysis\nr0_1 = 8.5e+06\nrin                =  2.7e+01\nother = 3\n"
    assert model.read_figures(text, ["r0_1", "rin"]) == {"r0_1": 8.5e6, "rin": 27.0}


@pytest.mark.parametrize("text", ["r0_1 = 8.5e6\n", "r0_1 = 8.5e6\nrin = abc\n", "r0_1 = 8.5e6\nrin = nan\n"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(model.ModelError):
        model.read_figures(text, ["r0_1", "rin"])


def test_taps_need_every_code():
    text = "\n".join(f"tap q {code} {code / 10}" for code in range(16))
    assert model.read_taps(text, "q", 16)[15] == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        model.read_taps(text.replace("tap q 7 0.7\n", ""), "q", 16)


# ------------------------------------------------------------------------------
# Transresistance, mirror pole and the error
# ------------------------------------------------------------------------------

def test_pole_of_a_single_pole_transresistance():
    r0, w0 = 1e7, 2 * math.pi * 1e4
    magnitude = abs(r0 / (1 + 2j * math.pi * 1e6 / w0))
    assert model.pole_from_magnitude(r0, magnitude, 1e6) == pytest.approx(w0, rel=1e-9)
    assert model.pole_from_magnitude(r0, magnitude / 2, 1e6) == pytest.approx(w0 / 2, rel=1e-3)


def test_a_transresistance_above_r0_fails():
    with pytest.raises(model.ModelError):
        model.pole_from_magnitude(1e6, 2e6, 1e6)


def test_mirror_pole_known_answer():
    w = 2 * math.pi * 1e6
    wm = 2 * math.pi * 90e6
    rm = 1 / (1j * w * 1.4e-12)
    into_n = -rm
    into_p = rm / (1 + 1j * w / wm)
    assert model.mirror_pole(into_p, into_n, 1e6) == pytest.approx(wm, rel=1e-9)


def test_a_mirror_that_does_not_invert_fails():
    rm = 1 / (1j * 2 * math.pi * 1e6 * 1.4e-12)
    with pytest.raises(model.ModelError):
        model.mirror_pole(-rm * cmath.exp(-0.01j), -rm, 1e6)


@pytest.mark.parametrize("model_f0, transistor_f0, expected", [(1.02, 1.0, 2.0), (0.98, 1.0, 2.0), (1.0, 1.02, 1.9608)])
def test_error_is_a_magnitude_against_the_transistors(model_f0, transistor_f0, expected):
    assert model.error_pct(model_f0, transistor_f0) == pytest.approx(expected, abs=1e-3)


# ------------------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------------------

def test_capacitor_groups_and_lead_from_the_core():
    groups, lead = model.core_elements(CORE)
    assert [kind for kind, _ in groups["c1"]] == ["X", "X", "C"]
    assert groups["c1"][2][1] == pytest.approx(227.9e-15)
    assert groups["cp_n"] == [("C", pytest.approx(15e-15, rel=1e-6))]
    assert len(groups["cc1"]) == 2
    assert lead == "0 sky130_fd_pr__res_high_po_1p41 l=20"


def test_a_core_without_its_lead_fails():
    with pytest.raises(model.ModelError):
        model.core_elements(CORE.replace("X8 c2b LPO", "X8 c2b OUT"))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(model.ModelError):
        model.core_elements(CORE.replace("tolvan_core", "tolvan_other"))


def test_otra_is_taken_from_the_extracted_core():
    core = CORE.replace("Cw0 BPO n1", "X10 xotra1_a g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1\nCw0 BPO n1")
    text, devices, capacitors = model.otra_in_place(core, 1)
    assert (devices, capacitors) == (1, 3)
    assert ".subckt tolvan_otra_1 P N Z G VCG VBN VBP VDD VSS" in text
    assert "a d1 4e-14" in text
    assert "a VSS 2e-15" in text
    assert "G VSS 3.9e-14" in text
    added = [line.split()[1:3] for line in text.splitlines() if line.startswith("Cx")]
    assert ["Z", "G"] not in added and ["G", "Z"] not in added
    assert "xotra2" not in text


def test_otra_devices_follow_their_nets():
    core = CORE.replace("Cw0 BPO n1", "X10 xotra1_a g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1\n"
                        "X11 n1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=17.7\nCw0 BPO n1")
    text, devices, _ = model.otra_in_place(core, 1)
    assert devices == 2
    assert "Xd0 a G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1" in text
    assert "Xd1 N VSS VSS sky130_fd_pr__res_high_po_1p41 l=17.7" in text


def test_schematic_core_gives_the_otra_itself():
    core = CORE.replace("xotra1_", "inner_")
    text, devices, capacitors = model.otra_in_place(core, 2)
    assert (devices, capacitors) == (0, 0)
    assert "XMpo Z a VDD VDD" in text and text.strip().endswith(".ends tolvan_otra_2")


def test_correction_devices_by_gate_line():
    core = CORE.replace("Cw0 BPO n1", "X12 IN GA10 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=5.7\n"
                        "X13 P1 GB10 IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=5.7\n"
                        "X14 IN GA10 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=5.7\nCw0 BPO n1")
    assert model.correction_devices(core, "GA10") == ["sky130_fd_pr__nfet_01v8_lvt w=0.6 l=5.7"] * 2
    assert len(model.correction_devices(core, "gb10")) == 1
    with pytest.raises(model.ModelError):
        model.correction_devices(core, "GA11")


def test_correction_sides_sit_on_their_lines():
    deck = model.pair_deck("h.spice", "n.spice", 1.2, 0.1, {"u10": (["nfet w=0.6 l=5"], ["nfet w=0.6 l=6"])})
    assert "Xu10adp0 dp ga u10ndp 0 nfet w=0.6 l=5" in deck
    assert "Xu10bdm0 dm vb u10pdm 0 nfet w=0.6 l=6" in deck
    assert "let k_u10 = (u10_a - u10_b) / 0.1" in deck


def test_gain_node_coupling_known_answer():
    # V(N) = rin In + zn (In - Ip), V(P) = rin Ip + zp (In - Ip), rin = 6, zn = 550, zp = 36
    n_per_p = 0 - 550
    p_per_n = 36
    assert model.gain_node_coupling(complex(n_per_p, 3), complex(p_per_n, -2)) == (550, 36)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters():
    return {name: index + 1.5 for index, name in enumerate(model.PARAMETER_UNITS)}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.toml"
    path.write_text(model.parameters_toml(parameters(), "tt_1v80_27"))
    values, corner = model.read_parameters(path)
    assert corner == "tt_1v80_27"
    assert values == pytest.approx(parameters())


@pytest.mark.parametrize("damage", [lambda text: text.replace("k      =", "kx     ="),
                                    lambda text: text.replace("2.5", "two"),
                                    lambda text: text + "stray line\n"])
def test_damaged_parameters_fail(tmp_path, damage):
    path = tmp_path / "model_parameters.toml"
    path.write_text(damage(model.parameters_toml(parameters(), "tt_1v80_27")))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main(["--vdd", "1.8"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The model itself: ideal blocks give the textbook f0 and Q
# ------------------------------------------------------------------------------

def test_model_with_ideal_blocks(tmp_path):
    assert shutil.which("openvaf") and shutil.which("ngspice"), "openvaf and ngspice are needed"
    osdi = model.compile_model(tmp_path)
    values = {"r0_1": 1e12, "w0_1": 1e2, "wm_1": 1e13, "r0_2": 1e12, "w0_2": 1e2, "wm_2": 1e13,
              "r0_3": 1e12, "w0_3": 1e2, "wm_3": 1e13, "rin": 1e-3,
              "zn_1": 0.0, "zp_1": 0.0, "zn_2": 0.0, "zp_2": 0.0, "zn_3": 0.0, "zp_3": 0.0, "k": 2e-4, "gcm": 0.0, "u10": 0.0, "u11": 0.0, "dv16": 0.1,
              "c1": 5e-12, "c2": 5e-12, "cp": 0.0, "rlead": 1e-3}
    (tmp_path / "card.inc").write_text(model.model_card(values))
    model.run_ngspice(tmp_path, "model_ac.sp", model.model_deck(1.8, osdi, tmp_path / "card.inc"))
    frequency, response = fit.ac_response(fit.read_table(tmp_path / "model_ac.txt", 3))
    f0, q = fit.fit_biquad(frequency, response, "lp")
    # F unit of two halves, and Q code 8 with R1 at 100 of 120 units on two halves
    assert f0 == pytest.approx(2 * 2e-4 * 0.1 / (2 * math.pi * 5e-12), rel=0.01)
    assert q == pytest.approx(1.2, rel=0.01)
    assert response[0].real == pytest.approx(1.0, rel=0.01)


# ------------------------------------------------------------------------------
# Code maps
# ------------------------------------------------------------------------------

def biquad(frequency, f0, q, numerator, extra_pole=20e6):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return numerator(s, w0) / (s * s + s * w0 / q + w0 * w0) / (1 + s / (2 * np.pi * extra_pole))


@pytest.mark.parametrize("numerator", [lambda s, w0: w0 * w0, lambda s, w0: s * s + w0 * w0,
                                       lambda s, w0: -(s * s - s * w0 / 2 + w0 * w0)])
@pytest.mark.parametrize("f0, q", [(1e6, 2.0), (0.45e6, 0.5), (2.2e6, 5.0)])
def test_dominant_poles_known_answer(numerator, f0, q):
    frequency = np.logspace(4, 8, 81)
    found_f0, found_q = model_maps.dominant_poles(frequency, biquad(frequency, f0, q, numerator))
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(q, rel=0.01)


def test_an_unstable_response_fails():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 1e6
    with pytest.raises(model_maps.MapError):
        model_maps.dominant_poles(frequency, w0 * w0 / (s * s - s * w0 / 3 + w0 * w0))


def test_sweeps_are_split_and_counted():
    sweep = np.column_stack([np.logspace(4, 8, 9), np.ones(9), np.zeros(9)])
    table = np.concatenate([sweep, sweep, sweep])
    assert len(model_maps.split_sweeps(table, 3)) == 3
    with pytest.raises(model_maps.MapError):
        model_maps.split_sweeps(table, 4)


def test_a_garbled_map_file_fails(tmp_path):
    (tmp_path / "maps_lp.txt").write_text("1e4 1 0\n2e4 one 0\n" * 10)
    with pytest.raises(fit.FitError):
        model_maps.read_maps(tmp_path)


# ------------------------------------------------------------------------------
# Tap tables
# ------------------------------------------------------------------------------


def test_f0_taps_follow_the_string():
    ratios = model_taps.f0_ratios((ROOT / "spice" / "tolvan_dac_f0.spice").read_text())
    assert len(ratios) == 32 and ratios[16] == 1.0
    steps = [ratios[code + 1] / ratios[code] for code in range(31)]
    assert min(steps) == pytest.approx(1.047, abs=0.002) and max(steps) == pytest.approx(1.047, abs=0.002)
    assert ratios[31] / ratios[0] == pytest.approx(4.2, rel=0.01)


def test_q_taps_double_from_code_8():
    fractions = model_taps.q_fractions()
    assert fractions[0] == 1.0
    assert fractions[7] == pytest.approx(60 / 120) and fractions[8] == pytest.approx(100 / 120)


def test_a_broken_string_fails():
    text = (ROOT / "spice" / "tolvan_dac_f0.spice").read_text().replace("t16     t15", "t16     t99")
    with pytest.raises(model_taps.TapError):
        model_taps.f0_ratios(text)


def test_committed_tables_are_those_of_the_generator():
    text = model_taps.taps_text((ROOT / "spice" / "tolvan_dac_f0.spice").read_text())
    assert (ROOT / "model" / "tolvan_taps.va").read_text() == text
