# ==============================================================================
# test_model_thd.py   Tests of the model THD record
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_thd  # noqa: E402
from thd import harmonics  # noqa: E402


@pytest.mark.parametrize("hd2_db, hd3_db", [(-60.0, -45.0), (-45.0, -60.0), (-70.0, -52.0)])
def test_pair_terms_give_back_the_harmonics(hd2_db, hd3_db):
    g2, g3 = model_thd.pair_terms(hd2_db, hd3_db)
    time = np.linspace(0, 4 / model_thd.FUNDAMENTAL, 8001)
    voltage = model_thd.AMPLITUDE * np.sin(2 * np.pi * model_thd.FUNDAMENTAL * time)
    current = voltage + g2 * voltage**2 + g3 * voltage**3
    amplitudes = harmonics(time, current, model_thd.FUNDAMENTAL, 4, 5)
    assert 20 * math.log10(amplitudes[1] / amplitudes[0]) == pytest.approx(hd2_db, abs=0.1)
    assert 20 * math.log10(amplitudes[2] / amplitudes[0]) == pytest.approx(hd3_db, abs=0.1)


def test_pair_terms_known_values():
    g2, g3 = model_thd.pair_terms(-60.0, -40.0, amplitude=0.1)
    assert g3 == pytest.approx(4 * 0.01 / 0.97 / 0.01)
    assert g2 == pytest.approx(0.02 * (1 + 0.03 / 0.97))


def test_pair_terms_need_an_amplitude():
    with pytest.raises(model_thd.ThdError):
        model_thd.pair_terms(-60.0, -40.0, amplitude=0)
    with pytest.raises(model_thd.ThdError):
        model_thd.pair_terms(-60.0, -5.0)


def test_pair_log_missing_or_garbled_fails(tmp_path):
    assert model_thd.main([str(tmp_path), str(tmp_path / "none"), "--out", str(tmp_path / "out.toml")]) != 0
    folder = tmp_path / "pair"
    folder.mkdir()
    (folder / "run.log").write_text("hd2_db_m200 = -60\nhd3_db_m200 = abc\n")
    with pytest.raises(model_thd.model.ModelError):
        model_thd.read_pair(folder / "run.log")
    (folder / "run.log").write_text("hd2_db_m200 = -60\n")
    with pytest.raises(model_thd.model.ModelError):
        model_thd.read_pair(folder / "run.log")
    assert not (tmp_path / "out.toml").exists()
