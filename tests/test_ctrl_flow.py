# ==============================================================================
# test_ctrl_flow.py   Tests of the flow script's report readers
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402

NETLIST = """* tolvan_ctrl
.subckt tolvan_ctrl EN MODE_1 MODE_0 PD
+ F0_SEL_1 F0_SEL_0 VDD VSS
X0 EN VSS VSS VDD VDD PD sky130_fd_sc_hd__clkinv_1
.ends tolvan_ctrl
"""
PORTS = ["en", "mode[1]", "mode[0]", "pd", "f0_sel[1]", "f0_sel[0]"]


def slack_log(setup_slow=0.9931, hold_slow=1.0511, setup_fast=2.8991, hold_fast=0.3423, ports=PORTS):
    lines = ["Startpoint: mode[1] (input port clocked by modem_clk)", "  2.8991   slack (MET)"]
    lines += [f"port {port}" for port in ports]
    lines += [f"slack setup slow = {setup_slow}", f"slack hold slow = {hold_slow}",
              f"slack setup fast = {setup_fast}", f"slack hold fast = {hold_fast}"]
    return "\n".join(lines) + "\n"


def finished_run(folder, route=0, antenna=0, layout="0\n", log=None):
    paths = ctrl_flow.folders(folder)
    for path in paths.values():
        path.mkdir(parents=True)
    metrics = {"detailedroute__route__drc_errors__iter:0": 6, "detailedroute__route__drc_errors": route,
               "detailedroute__antenna__violating__nets": antenna}
    (paths["logs"] / "5_2_route.json").write_text(json.dumps(metrics))
    (paths["reports"] / "6_drc_count.rpt").write_text(layout)
    (paths["logs"] / "ctrl_slack.log").write_text(slack_log() if log is None else log)
    (folder / "cells.spice").write_text(NETLIST)
    return paths


def run_script(folder):
    command = [sys.executable, str(ROOT / "scripts" / "ctrl_flow.py"), "--read-only",
               "--work", str(folder), "--netlist", str(folder / "cells.spice")]
    return subprocess.run(command, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_route_violations_add_drc_and_antenna(tmp_path):
    paths = finished_run(tmp_path, route=3, antenna=2)
    assert ctrl_flow.route_violations(paths["logs"] / "5_2_route.json") == 5


def test_route_violations_read_last_iteration_not_first(tmp_path):
    paths = finished_run(tmp_path)
    assert ctrl_flow.route_violations(paths["logs"] / "5_2_route.json") == 0


@pytest.mark.parametrize("metrics", ['{"detailedroute__antenna__violating__nets": 0}',
                                     '{"detailedroute__route__drc_errors": "N/A", '
                                     '"detailedroute__antenna__violating__nets": 0}',
                                     '{"detailedroute__route__drc_errors": -1, '
                                     '"detailedroute__antenna__violating__nets": 0}',
                                     '{"detailedroute__route__drc_errors": 0'])
def test_route_violations_garbled_fails(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(metrics)
    with pytest.raises(FlowError):
        ctrl_flow.route_violations(path)


def test_layout_violations_known_count(tmp_path):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text("17\n")
    assert ctrl_flow.layout_violations(path) == 17


@pytest.mark.parametrize("text", ["", "none\n", "3 4\n", "-2\n"])
def test_layout_violations_garbled_fails(tmp_path, text):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text(text)
    with pytest.raises(FlowError):
        ctrl_flow.layout_violations(path)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError):
        ctrl_flow.route_violations(tmp_path / "5_2_route.json")
    with pytest.raises(FlowError):
        ctrl_flow.layout_violations(tmp_path / "6_drc_count.rpt")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slacks_known_log():
    slacks = ctrl_flow.read_slacks(slack_log())
    assert slacks["setup", "slow"] == pytest.approx(0.9931)
    assert slacks["hold", "fast"] == pytest.approx(0.3423)
    assert ctrl_flow.worst_slack(slacks) == pytest.approx(0.3423)


@pytest.mark.parametrize("setup_slow, hold_fast, worst", [(-0.25, 0.4, -0.25), (0.4, -0.25, -0.25),
                                                          (0.3, 0.6, 0.3), (0.6, 0.3, 0.3)])
def test_worst_of_unequal_slacks_in_both_orders(setup_slow, hold_fast, worst):
    slacks = ctrl_flow.read_slacks(slack_log(setup_slow=setup_slow, hold_fast=hold_fast))
    assert ctrl_flow.worst_slack(slacks) == pytest.approx(worst)


@pytest.mark.parametrize("log", [slack_log().replace("slack hold fast = 0.3423\n", ""),
                                 slack_log(hold_slow="abc"),
                                 slack_log(setup_fast="nan"),
                                 slack_log(setup_fast="1e+30"),
                                 slack_log() + "slack hold fast = 0.5\n",
                                 slack_log() + "slack hold typical = 0.5\n",
                                 ""])
def test_garbled_slacks_fail(log):
    with pytest.raises(FlowError):
        ctrl_flow.read_slacks(log)


# ------------------------------------------------------------------------------
# Ports against the simulated netlist
# ------------------------------------------------------------------------------

def test_ports_match_netlist():
    simulated = ctrl_flow.netlist_ports(NETLIST)
    assert simulated == ["EN", "MODE_1", "MODE_0", "PD", "F0_SEL_1", "F0_SEL_0"]
    ctrl_flow.check_ports(simulated, ctrl_flow.routed_ports(slack_log()))


@pytest.mark.parametrize("ports", [PORTS[:-1], PORTS + ["q[0]"], PORTS[:-1] + ["f0_sel[2]"], PORTS + ["en"]])
def test_port_mismatch_fails(ports):
    with pytest.raises(FlowError):
        ctrl_flow.check_ports(ctrl_flow.netlist_ports(NETLIST), ctrl_flow.routed_ports(slack_log(ports=ports)))


def test_netlist_without_cell_fails():
    with pytest.raises(FlowError):
        ctrl_flow.netlist_ports(NETLIST.replace("tolvan_ctrl", "other"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_prints_figures(tmp_path):
    finished_run(tmp_path, route=1, layout="2\n", log=slack_log(setup_slow=-0.125))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 3", "worst_slack_ns = -0.1250"]


@pytest.mark.parametrize("damage", ["route", "layout", "slack", "netlist"])
def test_command_line_missing_report_fails(tmp_path, damage):
    paths = finished_run(tmp_path)
    victim = {"route": paths["logs"] / "5_2_route.json", "layout": paths["reports"] / "6_drc_count.rpt",
              "slack": paths["logs"] / "ctrl_slack.log", "netlist": tmp_path / "cells.spice"}[damage]
    victim.unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_command_line_garbled_report_fails(tmp_path):
    finished_run(tmp_path, layout="DRC not supported on this platform\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_flow_fails(tmp_path, monkeypatch):
    finished_run(tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    command = [sys.executable, str(ROOT / "scripts" / "ctrl_flow.py"),
               "--work", str(tmp_path), "--netlist", str(tmp_path / "cells.spice")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def test_missing_tool_fails(tmp_path, monkeypatch):
    finished_run(tmp_path)
    (tmp_path / "Makefile").touch()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    command = [sys.executable, str(ROOT / "scripts" / "ctrl_flow.py"),
               "--work", str(tmp_path), "--netlist", str(tmp_path / "cells.spice")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert (ctrl_flow.folders(tmp_path)["logs"] / "5_2_route.json").is_file()
