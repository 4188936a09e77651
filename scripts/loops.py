#!/usr/bin/env python3
# ==============================================================================
# loops.py   Loop gain of every feedback amplifier in place
# ==============================================================================
"""Phase margins of the OTRA and buffer loops of Tolvan, by Tian's probe.

Each loop is broken at the output of the amplifier that closes it: the
driving instance's output is renamed to a probe node x, a voltage source runs
from x back to the original net, and a current source feeds x. One ngspice
process runs two AC analyses a loop (voltage, then current injection) for
every mode and extreme f0 code, and this script turns the two runs into the
loop gain T and reads the margin at the highest unity-gain crossing, which is
the amplifier's own crossover rather than the filter's resonance.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# Loop name, the subcircuit that holds the driver, the driving instance, the index of its output node
# and of its gain node
OTRA_LOOPS = [("otra1", "tolvan_core", "xotra1", 2, 3), ("otra2", "tolvan_core", "xotra2", 2, 3),
              ("otra3", "tolvan_core", "xotra3", 2, 3)]
BUFFER_LOOPS = [("buffer", "tolvan_buffer", None, None), ("vcm", "tolvan_vcm", None, None)]
BUFFER_INSTANCES = {"buffer": ["xbufb", "xbuff", "xbufq"], "vcm": ["xvcm"]}


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tian's loop gain and the margin
# ------------------------------------------------------------------------------

def tian(vx_voltage_run, iv_voltage_run, vx_current_run, iv_current_run):
    """Loop gain from the probe node voltage and probe source current of both runs."""
    denominator = 2 * (iv_voltage_run * vx_current_run - vx_voltage_run * iv_current_run) + vx_voltage_run + iv_current_run
    return -1 / (1 - 1 / denominator)


def margin(frequency, loop):
    """Phase margin in degrees and crossover in Hz at the highest crossing of |T| = 1 from above."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(loop))
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if crossings.size == 0:
        raise LoopError("the loop gain never falls through 0 dB")
    index = crossings[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossover = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    phase = np.unwrap(np.angle(loop[index:index + 2]))
    angle = math.degrees(phase[0] + share * (phase[1] - phase[0]))
    return (angle + 180 + 180) % 360 - 180, crossover


def least(results):
    """The entry with the least margin, and its margin."""
    if not results:
        raise LoopError("no loop was measured")
    name = min(results, key=lambda key: results[key][0])
    return name, results[name][0]


def read_run(path):
    """Frequency, probe voltage and probe current of one AC run (wrdata of two complex vectors)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if table.shape[1] != 6 or table.shape[0] < 10:
        raise LoopError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, 6 columns of 10 rows or more needed")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def loop_from_files(voltage_run, current_run):
    frequency, vx1, iv1 = read_run(voltage_run)
    check, vx2, iv2 = read_run(current_run)
    if frequency.shape != check.shape or not np.allclose(frequency, check):
        raise LoopError(f"{voltage_run} and {current_run} have other frequencies")
    return frequency, tian(vx1, iv1, vx2, iv2)


# ------------------------------------------------------------------------------
# Probed netlists
# ------------------------------------------------------------------------------

def subckt_span(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise LoopError(f"no subcircuit {name}")
    return match.span()


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def probe_instance(text, subckt, drivers, tag):
    """Move the given output nodes of instances in a subcircuit onto probe node lpx_TAG."""
    start, end = subckt_span(text, subckt)
    lines = joined_lines(text[start:end])
    nets = set()
    for instance, index in drivers:
        hits = [number for number, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance]
        if len(hits) != 1:
            raise LoopError(f"{len(hits)} instances {instance} in {subckt}, one needed")
        words = lines[hits[0]].split()
        nets.add(words[1 + index])
        words[1 + index] = f"lpx_{tag}"
        lines[hits[0]] = " ".join(words)
    if len(nets) != 1:
        raise LoopError(f"the drivers in {subckt} are on {len(nets)} nets, one needed")
    net = nets.pop()
    lines.insert(-1, f"Ilp_{tag} 0 lpx_{tag} dc 0 ac 0\nVlp_{tag} lpx_{tag} {net} dc 0 ac 0")
    return text[:start] + "\n".join(lines) + text[end:]


def miller_drivers(text, subckt, instance, output, gain):
    """The OTRA instance and every two-terminal element from its output to its gain node.

    tolvan_core places each OTRA's Miller capacitor outside the OTRA. It moves
    onto the probe node with the OTRA's output, so the OTRA's own
    compensation loop stays closed and only the loop through the filter is
    broken.
    """
    start, end = subckt_span(text, subckt)
    lines = joined_lines(text[start:end])
    hits = [line.split() for line in lines if line.split() and line.split()[0].lower() == instance]
    if len(hits) != 1:
        raise LoopError(f"{len(hits)} instances {instance} in {subckt}, one needed")
    z_net, g_net = hits[0][1 + output], hits[0][1 + gain]
    drivers = [(instance, output)]
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 4 and words[0][0].lower() in "xc" and {words[1], words[2]} == {z_net, g_net}:
            drivers.append((words[0].lower(), words.index(z_net) - 1))
    return drivers


def output_drivers(text, subckt, port):
    """The instances in a subcircuit that drive its output port, with the index of that node.

    A driver is an instance of a subcircuit whose port OUT is on the net, or a
    kit transistor (a model name holding 'fet') whose drain is on it.
    """
    start, end = subckt_span(text, subckt)
    lines = joined_lines(text[start:end])
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text):
        ports[match[1].lower()] = [word for word in match[2].split() if "=" not in word]
    drivers = []
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].lower() != "x":
            continue
        cell, nodes = words[-1].lower(), words[1:-1]
        if "fet" in cell:
            if nodes and nodes[0].lower() == port.lower():
                drivers.append((words[0].lower(), 0))
            continue
        names = ports.get(cell, [])
        for position, node in enumerate(nodes):
            if node.lower() == port.lower() and position < len(names) and names[position].upper() == "OUT":
                drivers.append((words[0].lower(), position))
    if not drivers:
        raise LoopError(f"{subckt}: nothing drives {port}")
    return drivers


def probed_netlists(cells_text, core_text):
    """Cells and core with every probe in place, and the probe names in the order of the loops."""
    probes = {}
    for name, subckt, instance, output, gain in OTRA_LOOPS:
        core_text = probe_instance(core_text, subckt, miller_drivers(core_text, subckt, instance, output, gain), name)
        probes[name] = ("xdut.xcore", name)
    for name, subckt, _, _ in BUFFER_LOOPS:
        port = "OUT" if subckt == "tolvan_buffer" else "VCM"
        cells_text = probe_instance(cells_text, subckt, output_drivers(cells_text, subckt, port), name)
        for top in BUFFER_INSTANCES[name]:
            probes[f"{name}_{top[1:]}"] = (f"xdut.{top}", name)
    return cells_text, core_text, probes


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

FIXTURE = """
.param mode=0 f0code=16 qcode=4
.include {pins}
Vdd     vdd  0    {{vdd}}
Vsrc    src  vcm  dc 0
Rsrc    src  in   50
Cload   out  0    2p
Rload   out  vcm  50k
Xdut    in out vcm en mode_2 mode_1 mode_0 f0_4 f0_3 f0_2 f0_1 f0_0 q_3 q_2 q_1 q_0 vdd 0 tolvan
"""


def settings(otra_modes=(0, 1, 2, 3, 4), codes=(0, 31)):
    """(mode, f0 code, loops) to run: OTRA loops in every mode, buffers in LP and all-pass."""
    for mode in otra_modes:
        for code in codes:
            yield mode, code, "otra"
    for mode in (0, 4):
        for code in codes:
            yield mode, code, "buffer"


def control(probes, sweep="dec 10 100k 1g"):
    lines = [".control", "option noinit"]
    runs = []
    for mode, code, group in settings():
        lines += [f"alterparam mode = {mode}", f"alterparam f0code = {code}", "reset"]
        for name, (path, tag) in probes.items():
            if (group == "otra") != name.startswith("otra"):
                continue
            source, current, node = f"v.{path}.vlp_{tag}", f"i.{path}.ilp_{tag}", f"{path}.lpx_{tag}"
            stem = f"loop_{name}_m{mode}_c{code}"
            lines += [f"alter {source} acmag=1", f"alter {current} acmag=0", f"ac {sweep}",
                      f"wrdata {stem}_v.txt v({node}) i({source})",
                      f"alter {source} acmag=0", f"alter {current} acmag=1", f"ac {sweep}",
                      f"wrdata {stem}_i.txt v({node}) i({source})",
                      f"alter {current} acmag=0", "destroy all"]
            runs.append((name, mode, code, stem))
    return lines + [".endc", ".end"], runs


def build(folder, header, cells_path, core_path):
    core = Path(core_path).read_text()
    cells_text, core_text, probes = probed_netlists(Path(cells_path).read_text(), core)
    (folder / "loops_cells.spice").write_text(cells_text)
    (folder / "loops_core.spice").write_text(core_text)
    lines, runs = control(probes)
    # Each ac recomputes the operating point, and gmin stepping fails on this
    # circuit before source stepping succeeds, so it is skipped to halve the time
    deck = ["Tolvan loop gains in place, Tian's probe",
            f".include {header}", ".option gminsteps=0", ".include loops_cells.spice", f".include {ROOT / 'spice' / 'tolvan.spice'}",
            ".include loops_core.spice", FIXTURE.format(pins=ROOT / "benches" / "pins.inc"), *lines]
    (folder / "loops.sp").write_text("\n".join(deck) + "\n")
    return runs


def report(folder, runs):
    results = {}
    for name, mode, code, stem in runs:
        frequency, loop = loop_from_files(folder / f"{stem}_v.txt", folder / f"{stem}_i.txt")
        results[(name, mode, code)] = margin(frequency, loop)
    for (name, mode, code), (phase_margin, crossover) in sorted(results.items()):
        print(f"pm_{name}_m{mode}_c{code}_deg = {phase_margin:.4g}")
        print(f"ugf_{name}_m{mode}_c{code}_mhz = {crossover / 1e6:.4g}")
    otra = {key: value for key, value in results.items() if key[0].startswith("otra")}
    buffers = {key: value for key, value in results.items() if not key[0].startswith("otra")}
    print(f"otra_pm_deg = {least(otra)[1]:.4g}")
    print(f"buffer_pm_deg = {least(buffers)[1]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--core", type=Path, default=ROOT / "spice" / "tolvan_core.spice",
                        help="core netlist with its OTRA instances, probed in place")
    args = parser.parse_args(argv)
    try:
        if not args.header or not args.netlist:
            raise LoopError("the header and the netlist of the cells are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        runs = build(args.folder, args.header, args.netlist, args.core)
        done = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=args.folder, capture_output=True, text=True)
        (args.folder / "loops.log").write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"(?i)^\s*error", line)]
        if done.returncode != 0 or errors:
            raise LoopError(f"ngspice failed: {(errors or ['exit code ' + str(done.returncode)])[0]}")
        report(args.folder, runs)
    except (LoopError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
