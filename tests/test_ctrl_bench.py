# ==============================================================================
# test_ctrl_bench.py   Tests of the logic bench runner
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_bench  # noqa: E402
from ctrl_bench import BenchError  # noqa: E402

SUMMARY = "mismatch en=1 mode=3 f0=0 q=0\nvectors = 8192\nfailures = 512\nbench.sv:88: $finish called\n"


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------

def test_known_summary():
    values = ctrl_bench.parse_summary(SUMMARY, ["failures"], {"vectors": 8192})
    assert values == {"vectors": 8192, "failures": 512}


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures = "])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError):
        ctrl_bench.parse_summary(f"vectors = 8192\n{line}\n", ["failures"], {"vectors": 8192})


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="failures"):
        ctrl_bench.parse_summary("vectors = 8192\n", ["failures"], {"vectors": 8192})


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        ctrl_bench.parse_summary(SUMMARY + "failures = 0\n", ["failures"], {})


@pytest.mark.parametrize("printed", [4096, 16384])
def test_short_or_long_run_fails(printed):
    with pytest.raises(BenchError, match="vectors"):
        ctrl_bench.parse_summary(f"vectors = {printed}\nfailures = 0\n", ["failures"], {"vectors": 8192})


# ------------------------------------------------------------------------------
# Whole runs on a copy of the project
# ------------------------------------------------------------------------------

def project_copy(tmp_path):
    copy = tmp_path / "project"
    for name in ("rtl/tolvan_ctrl.sv", "scripts/ctrl_synth.tcl", "scripts/ctrl_bench.py",
                 "scripts/ctrl_netlist.py", "benches/ctrl_sim.sv", "benches/ctrl_reset.sv",
                 "tests/faults/ctrl_notch_as_bp.patch"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    return copy


def circuit_netlist(project):
    """The SPICE netlist that make ctrl writes, from the copy's RTL."""
    folder = project / "build" / "ctrl"
    folder.mkdir(parents=True, exist_ok=True)
    assert shutil.which("yosys"), "yosys is needed"
    env = dict(os.environ, CTRL_OUT=str(folder))
    subprocess.run(["yosys", "-q", "-c", "scripts/ctrl_synth.tcl"], cwd=project, env=env, check=True,
                   capture_output=True)
    netlist = project / "build" / "tolvan_ctrl.spice"
    subprocess.run([sys.executable, "scripts/ctrl_netlist.py", str(folder / "tolvan_ctrl.json"),
                    str(Path(os.environ["PDK_ROOT"]) / ctrl_bench.KIT_SPICE), str(netlist)],
                   cwd=project, check=True, capture_output=True)
    return netlist


def run_bench(project, bench, *words, env=None):
    command = [sys.executable, str(project / "scripts" / "ctrl_bench.py"), str(bench), *words]
    if env is None:
        env = dict(os.environ, SIGNOFF_NETLIST=str(project / "build" / "tolvan_ctrl.spice"))
    return subprocess.run(command, cwd=project, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_clean_design_passes(tmp_path):
    project = project_copy(tmp_path)
    circuit_netlist(project)
    done = run_bench(project, "benches/ctrl_sim.sv", "--figure", "failures", "--count", "vectors=8192",
                     "--out", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["failures_rtl"] == values["failures_gate"] == values["failures_spice"] == 0
    assert values["vectors"] == 3 * 8192


def test_notch_decoded_as_band_pass_fails_every_notch_vector(tmp_path):
    project = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/ctrl_notch_as_bp.patch"], cwd=project, check=True,
                   capture_output=True)
    circuit_netlist(project)
    done = run_bench(project, "benches/ctrl_sim.sv", "--figure", "failures", "--count", "vectors=8192",
                     "--out", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # MODE 3 with EN high: 32 F0 codes times 16 Q codes, in each view
    assert values["failures_rtl"] == values["failures_gate"] == values["failures_spice"] == 512
    assert values["failures"] == 3 * 512


def test_circuit_netlist_is_what_the_spice_view_runs(tmp_path):
    project = project_copy(tmp_path)
    netlist = circuit_netlist(project)
    text = netlist.read_text()
    inverter = re.search(r"^(X\d+) EN (VSS VSS VDD VDD PD sky130_fd_sc_hd__clkinv_1)$", text, re.M)
    assert inverter
    netlist.write_text(text.replace(inverter[0], f"{inverter[1]} F0_0 {inverter[2]}"))
    done = run_bench(project, "benches/ctrl_sim.sv", "--figure", "failures", "--out", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # PD follows F0[0] in place of EN, wrong wherever the two agree
    assert values["failures_rtl"] == values["failures_gate"] == 0
    assert values["failures_spice"] == 4096


def test_unknown_output_while_disabled_is_counted(tmp_path):
    project = project_copy(tmp_path)
    circuit_netlist(project)
    rtl = project / "rtl" / "tolvan_ctrl.sv"
    text = rtl.read_text()
    assert "assign pd     = ~en;" in text
    # A term that is zero for known MODE but unknown for an unknown one. Yosys folds it away.
    rtl.write_text(text.replace("assign pd     = ~en;", "assign pd     = ~en ^ (mode[0] & ~mode[0]);"))
    done = run_bench(project, "benches/ctrl_reset.sv", "--figure", "unknown_outputs", "--count", "checks=12288",
                     "--out", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["unknown_outputs_rtl"] == 1
    assert values["unknown_outputs_gate"] == values["unknown_outputs_spice"] == 0


# ------------------------------------------------------------------------------
# SPICE to Verilog
# ------------------------------------------------------------------------------

MODULE = {"ports": {"en": {"direction": "input", "bits": [2]},
                    "code": {"direction": "input", "bits": [3, 4]},
                    "pd": {"direction": "output", "bits": [5]}}}
LIBRARY = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n"


def subcircuit(line, ports="EN CODE_1 CODE_0 PD VDD VSS"):
    return f"* top\n.subckt tolvan_ctrl {ports}\n{line}\n.ends tolvan_ctrl\n"


def test_spice_to_verilog_known_answer():
    text = ctrl_bench.spice_to_verilog(subcircuit("X0 CODE_1\n+ CODE_0 VSS VSS VDD VDD PD sky130_fd_sc_hd__nand2_1"),
                                       LIBRARY, MODULE)
    assert "    input wire [1:0] code" in text
    assert "    assign net_code_1 = code[1];" in text
    assert "    assign pd = net_pd;" in text
    assert "    sky130_fd_sc_hd__nand2_1 x0 (.A(net_code_1), .B(net_code_0), .Y(net_pd));" in text


@pytest.mark.parametrize("netlist", [
    subcircuit("X0 CODE_1 CODE_0 VDD VSS VDD VDD PD sky130_fd_sc_hd__nand2_1"),
    subcircuit("X0 CODE_1 CODE_0 VSS VSS VDD VDD PD sky130_fd_sc_hd__nand2_2"),
    subcircuit("X0 CODE_1 CODE_0 VSS VSS VDD PD sky130_fd_sc_hd__nand2_1"),
    subcircuit("X0 CODE_1 CODE_0 VSS VSS VDD VDD PD sky130_fd_sc_hd__nand2_1", "EN CODE_0 CODE_1 PD VDD VSS"),
    subcircuit("R0 PD VSS 1k"),
    subcircuit("X0 CODE_1 CODE_0 VSS VSS VDD VDD PD sky130_fd_sc_hd__nand2_1").replace(".ends tolvan_ctrl", ""),
    ".subckt other A Y\n.ends other\n"])
def test_spice_to_verilog_refuses_a_bad_netlist(netlist):
    with pytest.raises(BenchError):
        ctrl_bench.spice_to_verilog(netlist, LIBRARY, MODULE)


def write_bench(project, name, body):
    path = project / "benches" / f"{name}.sv"
    path.write_text(f"module {name};\n    initial begin\n{body}\n    end\nendmodule\n")
    return path


@pytest.mark.parametrize("body", ['        $display("vectors = 8192");',
                                  '        $display("vectors = 8192");\n        $display("failures = none");',
                                  '        $display("vectors = 8192");\n        $fatal(1, "stopped");',
                                  '        $display("vectors = 8192");\n        $display("failures = 0");\n'
                                  '        $display("failures = 0");',
                                  '        $display("vectors = 8192") $display("failures = 0");'])
def test_absent_garbled_or_crashed_run_fails(tmp_path, body):
    project = project_copy(tmp_path)
    circuit_netlist(project)
    bench = write_bench(project, "broken", body)
    done = run_bench(project, bench, "--figure", "failures", "--count", "vectors=8192", "--out", tmp_path / "run")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_missing_tool_fails(tmp_path):
    project = project_copy(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty), SIGNOFF_NETLIST=str(circuit_netlist(project)))
    done = run_bench(project, "benches/ctrl_sim.sv", "--figure", "failures", "--out", tmp_path / "run", env=env)
    assert done.returncode != 0
    assert "not on the PATH" in done.stderr


def test_missing_testbench_run_folder_or_netlist_fails(tmp_path):
    project = project_copy(tmp_path)
    circuit_netlist(project)
    done = run_bench(project, "benches/absent.sv", "--figure", "failures", "--out", tmp_path / "run")
    assert done.returncode != 0
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_NETLIST")}
        env.update({"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": str(project / "build" / "tolvan_ctrl.spice")})
        del env[name]
        done = run_bench(project, "benches/ctrl_sim.sv", "--figure", "failures", env=env)
        assert done.returncode != 0
        assert name in done.stderr
