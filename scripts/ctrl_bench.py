#!/usr/bin/env python3
# ==============================================================================
# ctrl_bench.py   Icarus testbench of tolvan_ctrl, RTL and gates
# ==============================================================================
"""Run one testbench on the RTL of tolvan_ctrl and on its sky130_fd_sc_hd netlists."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from ctrl_netlist import SUPPLIES, kit_ports  # noqa: E402

CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUMMARY_LINE = re.compile(r"(\w+) = (.*)")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Summary of one run
# ------------------------------------------------------------------------------

def parse_summary(text, figures, counts):
    """Integer figures of a log, each printed exactly once; counts must equal their values."""
    values = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{line.strip()}' is not a count")
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = int(value)

    for name in list(figures) + list(counts):
        if name not in values:
            raise BenchError(f"no summary line for {name}")
    for name, expected in counts.items():
        if values[name] != expected:
            raise BenchError(f"{name} = {values[name]}, {expected} expected")
    return values


def parse_count(text):
    match = re.fullmatch(r"(\w+)=(\d+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=COUNT")
    return match[1], int(match[2])


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run(command, log, cwd=ROOT, env=None):
    """Run a tool with its output in log; a failure raises."""
    name = Path(command[0]).name
    done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{name} exited with {done.returncode}, see {log}\n{tail}")
    return done.stdout


def tools():
    found = {}
    for tool in ("yosys", "iverilog", "vvp"):
        found[tool] = shutil.which(tool)
        if not found[tool]:
            raise BenchError(f"{tool} is not on the PATH")
    return found


def kit_files():
    """Verilog cell models and the SPICE library of sky130_fd_sc_hd."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"])
    models = [kit / CELL_MODELS / "primitives.v", kit / CELL_MODELS / "sky130_fd_sc_hd.v"]
    for path in models + [kit / KIT_SPICE]:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return models, kit / KIT_SPICE


def synthesise(found, out):
    # Each run maps the RTL it finds, never the build folder's netlist, so that a
    # planted fault in the RTL also reaches the gates.
    folder = out / "ctrl"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CTRL_OUT=str(folder))
    run([found["yosys"], "-q", "-l", str(folder / "synth.log"), "-c", "scripts/ctrl_synth.tcl"],
        folder / "yosys.log", env=env)
    netlist = folder / "tolvan_ctrl.v"
    design = folder / "tolvan_ctrl.json"
    for path in (netlist, design):
        if not path.is_file():
            raise BenchError(f"{path}: not written by the synthesis")
    return netlist, json.loads(design.read_text())["modules"]["tolvan_ctrl"]


# ------------------------------------------------------------------------------
# Circuit netlist as kit cell instances
# ------------------------------------------------------------------------------

def rtl_ports(module):
    """Subcircuit port names in the order of scripts/ctrl_netlist.py, with their RTL bits."""
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            yield name.upper(), name, port["direction"]
            continue
        offset = port.get("offset", 0)
        for index in reversed(range(len(bits))):
            yield f"{name.upper()}_{index + offset}", f"{name}[{index + offset}]", port["direction"]


def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def net(node):
    name = node.lower()
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise BenchError(f"node {node} has no plain Verilog name")
    return f"net_{name}"


def spice_to_verilog(netlist_text, library_text, module, top="tolvan_ctrl"):
    """Structural Verilog of the SPICE subcircuit top, with the RTL's ports of module."""
    lines = spice_lines(netlist_text)
    kit = kit_ports(library_text)
    kit.update(kit_ports("\n".join(lines)))

    body = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == top:
            ports, body = words[2:], []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    break
                body.append(inner.split())
            else:
                raise BenchError(f"subcircuit {top} has no .ends")
            break
    if body is None:
        raise BenchError(f"no subcircuit {top} in the netlist")

    flat = list(rtl_ports(module))
    expected = [name for name, _, _ in flat] + ["VDD", "VSS"]
    if [port.upper() for port in ports] != expected:
        raise BenchError(f"ports of {top} are {' '.join(ports)}, {' '.join(expected)} expected")

    declared = []
    for name, port in module["ports"].items():
        offset = port.get("offset", 0)
        width = len(port["bits"])
        bus = f"[{width - 1 + offset}:{offset}] " if width > 1 else ""
        declared.append(f"    {port['direction']} wire {bus}{name}")
    text = [f"module {top} (", ",\n".join(declared), ");", ""]

    nets = {net(node) for words in body for node in words[1:-1]} | {net(name) for name, _, _ in flat}
    nets |= {net("VDD"), net("VSS")}
    text += [f"    wire {name};" for name in sorted(nets)] + [""]
    text += [f"    assign {net('VDD')} = 1'b1;", f"    assign {net('VSS')} = 1'b0;"]
    for name, rtl, direction in flat:
        if direction == "input":
            text.append(f"    assign {net(name)} = {rtl};")
        else:
            text.append(f"    assign {rtl} = {net(name)};")
    text.append("")

    for words in body:
        instance, nodes, kind = words[0], words[1:-1], words[-1]
        if not instance.lower().startswith("x"):
            raise BenchError(f"{instance} in {top} is not a kit cell instance")
        if kind not in kit:
            raise BenchError(f"cell {kind} of {instance} is not in the kit library")
        if len(nodes) != len(kit[kind]):
            raise BenchError(f"{instance} has {len(nodes)} nodes, {kind} has {len(kit[kind])} pins")
        pins = []
        for pin, node in zip(kit[kind], nodes):
            if pin in SUPPLIES:
                if node.upper() != SUPPLIES[pin]:
                    raise BenchError(f"pin {pin} of {instance} is on {node}, not {SUPPLIES[pin]}")
                continue
            pins.append(f".{pin}({net(node)})")
        text.append(f"    {kind} {instance.lower()} ({', '.join(pins)});")
    text += ["", "endmodule", ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Three views
# ------------------------------------------------------------------------------

def simulate(found, bench, view, sources, defines, out, figures, counts):
    image = out / f"{bench.stem}_{view}.vvp"
    command = [found["iverilog"], "-g2012", "-s", bench.stem, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources] + [str(bench)]
    run(command, out / f"{bench.stem}_{view}_compile.log")
    text = run([found["vvp"], "-n", str(image)], out / f"{bench.stem}_{view}.log")
    return parse_summary(text, figures, counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", type=Path, help="testbench, top module named as the file")
    parser.add_argument("--figure", action="append", required=True, help="summary line to print")
    parser.add_argument("--count", action="append", type=parse_count, default=[],
                        metavar="NAME=COUNT", help="summary line that must equal COUNT")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist holding tolvan_ctrl (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    counts = dict(args.count)

    try:
        if args.out is None:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --out")
        if args.netlist is None:
            raise BenchError("no circuit netlist: set SIGNOFF_NETLIST or give --netlist")
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        bench = (ROOT / args.bench).resolve()
        if not bench.is_file():
            raise BenchError(f"{bench}: no such file")
        found = tools()
        models, library = kit_files()
        mapped, module = synthesise(found, out)

        # Cell netlist of the analog benches
        circuit = out / "tolvan_ctrl_spice.v"
        circuit.write_text(spice_to_verilog(args.netlist.read_text(), library.read_text(), module))

        # Functional cell models, free of specify blocks. UNIT_DELAY must still be
        # defined because the library's flip-flops use it.
        cells = ["FUNCTIONAL", "UNIT_DELAY=#1"]
        views = {
            "rtl": ([ROOT / "rtl" / "tolvan_ctrl.sv"], []),
            "gate": (models + [mapped], cells),
            "spice": (models + [circuit], cells),
        }
        results = {}
        for view, (sources, defines) in views.items():
            results[view] = simulate(found, bench, view, sources, defines, out, args.figure, counts)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1

    for name in dict.fromkeys(list(counts) + args.figure):
        for view in views:
            print(f"{name}_{view} = {results[view][name]}")
        print(f"{name} = {sum(results[view][name] for view in views)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
