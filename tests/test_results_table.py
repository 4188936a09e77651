# ==============================================================================
# test_results_table.py   Tests of the datasheet results table
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

LIMITS = """
[[corner]]
name = "tt_1v80_27"
[[corner]]
name = "ss_1v62_m40"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 20

[[spec]]
name = "error"
figure = "model.error_pct"
max = 3

[[spec]]
name = "q"
figure = "bp.q"
min = 0.85
max = 1.15

[[spec]]
name = "floor"
figure = "ac.floor_db"
stretch = true
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def limits(tmp_path):
    return write(tmp_path, "limits.toml", LIMITS)


# Worst of two figures, both orders
@pytest.mark.parametrize("name, first, second, expected", [
    ("gain", 25.0, 31.0, 25.0),
    ("gain", 31.0, 25.0, 25.0),
    ("error", 1.0, 2.5, 2.5),
    ("error", 2.5, 1.0, 2.5),
    ("q", 0.80, 1.10, 0.80),
    ("q", 1.10, 0.80, 0.80),
    ("q", 1.30, 0.90, 1.30),
    ("floor", -30.0, -26.0, -26.0),
    ("floor", -26.0, -30.0, -26.0),
])
def test_worst(limits, name, first, second, expected):
    _, rows = results_table.read_limits([limits])
    assert results_table.worst([first, second], rows[name]) == expected


def test_table_places_corners(tmp_path, limits):
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n"
                   "gain,tt_1v80_27,30.5,dB,schematic\n"
                   "gain,ss_1v62_m40,21.25,dB,schematic\n"
                   "error,ss_1v62_m40 temp=27 sample 3,4.5,%,schematic\n"
                   "error,ss_1v62_m40 temp=27 sample 4,0.5,%,schematic\n"
                   "q,\"ss_1v62_m40, sigma of 40 samples\",1.2,,schematic\n")
    corners, rows = results_table.read_limits([limits])
    text = results_table.render(corners, rows, results_table.read_values(values, corners))
    lines = text.splitlines()
    assert lines[1].split() == ["Row", "tt_1v80_27", "ss_1v62_m40"]
    assert lines[3].split() == ["gain", "30.5", "21.25"]
    assert lines[4].split() == ["error", "-", "4.5"]
    assert lines[5].split() == ["q", "-", "1.2"]


@pytest.mark.parametrize("text", [
    "",
    "name,value\ngain,3\n",
    "row,where,value,unit,netlist\ngain,nokit_corner,3,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt_1v80_27,abc,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt_1v80_27,nan,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, limits, text):
    values = write(tmp_path, "values.csv", text)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(values),
                           "--limits", str(limits)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_files_fail(tmp_path, limits):
    script = str(ROOT / "scripts" / "results_table.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.csv"), "--limits", str(limits)],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\ngain,tt_1v80_27,3,dB,schematic\n")
    no_limits = subprocess.run([sys.executable, script, str(values), "--limits", str(tmp_path / "none.toml")],
                               capture_output=True, text=True)
    assert no_limits.returncode != 0


# A row with no limit is refused unless it is a stretch row
def test_row_without_limit_fails(tmp_path):
    path = write(tmp_path, "bad.toml", LIMITS + """
[[spec]]
name = "bare"
figure = "ac.bare"
""")
    with pytest.raises(results_table.TableError):
        results_table.read_limits([path])
