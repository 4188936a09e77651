#!/usr/bin/env python3
# ==============================================================================
# model.py   Fits the Verilog-A model and checks its f0
# ==============================================================================
"""Fit model/tolvan.va from block benches and compare its f0 with the transistors.

The DAC chain (bias, both strings and the gate-line buffers) gives VAF - VB at
every f0 code and the Q tap fractions. A half-unit pair on those lines gives
k and the conductance gcm of a device on VB, and copies of the core's own
correction devices (R10, R11) give their size in half units. Each OTRA, taken from the core
under test and loaded as in its place at the middle codes, with its loop
closed only at DC, gives R0 at 1 Hz, the pole w0 from its transresistance at
1 MHz, the mirror pole wm from the lag of its P input, and the input
resistance and gain-node coupling from its input voltages. C1, C2, Cp and
the lead resistor are copied from the core, parasitic capacitors included,
and measured alone. The model and the whole transistor circuit then run the
same low-pass AC sweep, and both are fitted by scripts/fit.py.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MIM = "sky130_fd_pr__cap_mim_m3_1"
F0_CODE = 16
Q_CODE = 8
PROBE_HZ = 1e6

# Capacitor groups of tolvan_core by the nets they join
CAPACITOR_GROUPS = {
    "c1": [("n1", "bpo")],
    "c2": [("n3", "c2b"), ("n3", "lpo")],
    "cp_p": [("p2", "out")],
    "cp_n": [("n2", "out")],
    "cc1": [("g1", "bpo")],
    "cc2": [("g2", "out")],
    "cc3": [("g3", "lpo")],
}
LEAD_NETS = ("c2b", "lpo")

# Correction pairs of tolvan_core, drawn as devices, by their gate lines
CORRECTIONS = {"u10": ("GA10", "GB10"), "u11": ("GA11", "GB11")}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Numbers and printed figures
# ------------------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"'{word}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def read_figures(text, names):
    """Values printed as 'name = number' for each of the names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"{match[1]} is not a number: '{match[2]}'") from None
            if not math.isfinite(found[match[1]]):
                raise ModelError(f"{match[1]} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return found


def read_taps(text, kind, count):
    """Lines 'tap KIND CODE VALUE' for every code from 0 to count - 1."""
    values = {}
    for match in re.finditer(rf"(?m)^\s*tap {kind} (\d+) (\S+)\s*$", text):
        try:
            values[int(match[1])] = float(match[2])
        except ValueError:
            raise ModelError(f"tap {kind} {match[1]} is not a number") from None
    if sorted(values) != list(range(count)):
        raise ModelError(f"{len(values)} {kind} taps printed, {count} needed")
    return [values[code] for code in range(count)]


# ------------------------------------------------------------------------------
# Single-pole transresistance
# ------------------------------------------------------------------------------

def pole_from_magnitude(r0, magnitude, frequency):
    """w0 of R0 / (1 + s/w0) that has the given magnitude at the given frequency."""
    if not (r0 > 0 and magnitude > 0 and frequency > 0):
        raise ModelError("R0, the magnitude and the frequency must be positive")
    ratio = r0 / magnitude
    if ratio <= 1:
        raise ModelError(f"the transresistance at {frequency:.3g} Hz is not below R0")
    return 2 * math.pi * frequency / math.sqrt(ratio * ratio - 1)


def mirror_pole(into_p, into_n, frequency):
    """Pole of the P input's mirror, from the lag of the output per current into P behind that into N.

    The two transresistances have opposite signs, so their ratio is
    -1 / (1 + s/wm) at the mirror's pole wm.
    """
    if into_p == 0 or into_n == 0:
        raise ModelError("a transresistance is zero")
    lag = -math.atan2((-into_p / into_n).imag, (-into_p / into_n).real)
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"the P input lags the N input by {math.degrees(lag):.3g} degrees, not 0 to 90")
    return 2 * math.pi * frequency / math.tan(lag)


def gain_node_coupling(n_per_p_current, p_per_n_current):
    """Resistances zn and zp that carry the difference current onto the inputs.

    With V(N) = rin In + zn (In - Ip) and V(P) = rin Ip + zp (In - Ip), the
    voltage at N per ampere into P alone is -zn, and that at P per ampere into N
    alone is zp. The parts in phase with the current are kept.
    """
    return -n_per_p_current.real, p_per_n_current.real


def error_pct(model_f0, transistor_f0):
    if not (model_f0 > 0 and transistor_f0 > 0):
        raise ModelError("both f0 must be positive")
    return 100 * abs(model_f0 / transistor_f0 - 1)


# ------------------------------------------------------------------------------
# Core netlist: capacitors and the lead resistor
# ------------------------------------------------------------------------------

def subckt_lines(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not match:
        raise ModelError(f"no subcircuit {name} in the netlist")
    return re.sub(r"\n\+", " ", match[0]).splitlines()[1:-1]


def core_elements(text):
    """Capacitor groups (lists of SPICE element tails) and the lead resistor of tolvan_core."""
    groups = {name: [] for name in CAPACITOR_GROUPS}
    lead = []
    for line in subckt_lines(text, "tolvan_core"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            nets, tail = {words[1].lower(), words[2].lower()}, ("C", spice_number(words[3]))
        elif kind == "x" and len(words) >= 4 and words[3].lower() == MIM:
            nets, tail = {words[1].lower(), words[2].lower()}, ("X", " ".join(words[3:]))
        elif kind == "x" and len(words) >= 5 and "res_" in words[4].lower():
            if {words[1].lower(), words[2].lower()} == set(LEAD_NETS):
                lead.append(" ".join("0" if word.lower() == "vss" else word for word in words[3:]))
            continue
        else:
            continue
        for name, pairs in CAPACITOR_GROUPS.items():
            if nets in [set(pair) for pair in pairs]:
                groups[name].append(tail)
    for name in ("c1", "c2", "cp_p", "cc1", "cc2", "cc3"):
        if not any(kind == "X" for kind, _ in groups[name]):
            raise ModelError(f"tolvan_core has no MIM capacitor in {name}")
    if len(lead) != 1:
        raise ModelError(f"{len(lead)} resistors between C2 and LPO in tolvan_core, one needed")
    return groups, lead[0]


def correction_devices(text, gate):
    """Model and sizes of each tolvan_core transistor with its gate on the port gate."""
    tails = []
    for line in subckt_lines(text, "tolvan_core"):
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() == "x" and words[2].upper() == gate.upper() \
                and "fet" in words[5].lower():
            tails.append(" ".join(words[5:]))
    if not tails:
        raise ModelError(f"tolvan_core has no transistor with its gate on {gate}")
    return tails


SUPPLIES = {"vdd", "vss", "vcg", "vbn", "vbp"}
OTRA_PLACES = {1: ("p1", "n1", "bpo", "g1"), 2: ("p2", "n2", "out", "g2"), 3: ("p3", "n3", "lpo", "g3")}


def otra_in_place(text, index):
    """Subcircuit tolvan_otra_INDEX: OTRA INDEX as the core netlist under test has it.

    The extracted core names the inner nets of OTRA INDEX xotraINDEX_NET. Its
    devices are every transistor or resistor on such a net or on the gain
    node, with the two input sinks, and its parasitics every plain capacitor
    with one end there, an end on any other signal net of the core taken to
    VSS. A core without such nets (the schematic) gives tolvan_otra itself.
    Returns the subcircuit and the number of devices and capacitors taken.
    """
    place = OTRA_PLACES[index]
    ports = dict(zip(place, ("P", "N", "Z", "G")))
    prefix = f"xotra{index}_"

    def rename(net):
        net = net.lower()
        if net.startswith(prefix):
            return net[len(prefix):]
        if net in ports:
            return ports[net]
        return net.upper() if net in SUPPLIES else "VSS"

    devices, capacitors = [], []
    for line in subckt_lines(text, "tolvan_core"):
        words = line.split()
        if len(words) < 4 or words[0].startswith("*"):
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        inner = any(net.lower().startswith(prefix) or net.lower() == place[3] for net in nets)
        kind = words[0][0].lower()
        if kind == "c":
            if inner and {words[1].lower(), words[2].lower()} != {place[2], place[3]}:
                capacitors.append(f"Cx{len(capacitors)} {rename(words[1])} {rename(words[2])} "
                                  f"{spice_number(words[3]):.6g}")
        elif kind == "x" and MIM not in line.lower() and nets and "sky130_fd_pr__" in line.lower():
            sink = "res_" in line.lower() and any(net.lower() in place[:2] for net in nets)
            if inner or sink:
                renamed = [rename(word) if word in nets else word for word in words[1:]]
                devices.append(f"Xd{len(devices)} " + " ".join(renamed))
    if not devices:
        match = re.search(r"(?ims)^\.subckt\s+tolvan_otra\s.*?^\.ends\b", text)
        if not match:
            raise ModelError("no subcircuit tolvan_otra in the netlist")
        body = re.sub(r"(?i)^\.subckt\s+tolvan_otra\b", f".subckt tolvan_otra_{index}", match[0])
        return body.rsplit(".ends", 1)[0] + f".ends tolvan_otra_{index}\n", 0, 0
    lines = [f".subckt tolvan_otra_{index} P N Z G VCG VBN VBP VDD VSS", *devices, *capacitors,
             f".ends tolvan_otra_{index}"]
    return "\n".join(lines) + "\n", len(devices), len(capacitors)


def copy_lines(tag, items, top, bottom):
    lines = []
    for index, (kind, tail) in enumerate(items):
        if kind == "X":
            lines.append(f"X{tag}_{index} {top} {bottom} {tail}")
        else:
            lines.append(f"C{tag}_{index} {top} {bottom} {tail:.6g}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def select_sources(prefix, bits, code, vdd="{vdd}"):
    lines = []
    for bit in range(bits):
        high = (code >> bit) & 1
        lines.append(f"V{prefix}s{bit} {prefix}s{bit} 0 {vdd if high else 0}")
        lines.append(f"V{prefix}b{bit} {prefix}b{bit} 0 {0 if high else vdd}")
    return lines


def code_alters(prefix, bits, code):
    lines = []
    for bit in range(bits):
        high = (code >> bit) & 1
        lines.append(f"alter V{prefix}s{bit} dc = {'$&vsup' if high else 0}")
        lines.append(f"alter V{prefix}b{bit} dc = {0 if high else '$&vsup'}")
    return lines


def dac_deck(header, netlist):
    fsel = " ".join(f"fs{bit}" for bit in reversed(range(5))) + " " + " ".join(f"fb{bit}" for bit in reversed(range(5)))
    qsel = " ".join(f"qs{bit}" for bit in reversed(range(4))) + " " + " ".join(f"qb{bit}" for bit in reversed(range(4)))
    lines = ["Tolvan model fit, DAC chain", f".include {header}", f".include {netlist}",
             ".param vcm_v = {0.309*vdd}",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vcm_v}", "Vpd pd 0 0",
             "Xbias pd vcm vbref idac vcg vbn vbp vdd 0 tolvan_bias",
             f"Xdacf idac vb {fsel} tapf vdd 0 tolvan_dac_f0",
             f"Xdacq vaf vb {qsel} tapq vdd 0 tolvan_dac_q",
             "Xbufb vbref vb vbn vdd 0 tolvan_buffer",
             "Xbuff tapf vaf vbn vdd 0 tolvan_buffer",
             "Xbufq tapq vaq vbn vdd 0 tolvan_buffer"]
    lines += select_sources("f", 5, F0_CODE) + select_sources("q", 4, Q_CODE)
    lines += [".control", "set num_threads=1", "let vsup = @vdd[dc]"]
    for code in range(32):
        lines += code_alters("f", 5, code) + ["op", "let dv = v(vaf) - v(vb)", f"echo \"tap f0 {code} $&dv\"", "destroy"]
    lines += code_alters("f", 5, F0_CODE)
    for code in range(16):
        lines += code_alters("q", 4, code) + ["op", "let aq = (v(vaq) - v(vb)) / (v(vaf) - v(vb))",
                                              f"echo \"tap q {code} $&aq\"", "destroy"]
    lines += code_alters("q", 4, Q_CODE)
    lines += ["op", "let vb_v = v(vb)", "let vcm_v = v(vcm)", "let dvq_v = v(vaq) - v(vb)",
              "echo \"vb_v = $&vb_v\"", "echo \"vcm_v = $&vcm_v\"", "echo \"dvq_v = $&dvq_v\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(header, netlist, vb, dv16, corrections=None):
    """Half unit, and each correction pair from its devices (tails by side, A then B) in the core."""
    lines = ["Tolvan model fit, pair conductance", f".include {header}", f".include {netlist}",
             ".param vcm_v = {0.309*vdd}",
             "Vcm vcm 0 {vcm_v}", f"Vvb vb 0 {vb:.6g}", f"Vdva ga vb {dv16:.6g}",
             "Vdp dp vcm 0.01", "Vdm dm vcm -0.01",
             "Vn1 n1 vcm 0", "Vp1 p1 vcm 0", "Vn2 n2 vcm 0", "Vp2 p2 vcm 0",
             "X1 dp p1 n1 ga vb 0 tolvan_pair", "X2 dm p2 n2 ga vb 0 tolvan_pair"]
    for name, (side_a, side_b) in (corrections or {}).items():
        for drive in ("dp", "dm"):
            lines += [f"V{name}n{drive} {name}n{drive} vcm 0", f"V{name}p{drive} {name}p{drive} vcm 0"]
            lines += [f"X{name}a{drive}{k} {drive} ga {name}n{drive} 0 {tail}" for k, tail in enumerate(side_a)]
            lines += [f"X{name}b{drive}{k} {drive} vb {name}p{drive} 0 {tail}" for k, tail in enumerate(side_b)]
    lines += [".control", "set num_threads=1", "op",
              "let g_a = (i(vn1) - i(vn2)) / 0.02", "let g_b = (i(vp1) - i(vp2)) / 0.02",
              f"let k_s_per_v = (g_a - g_b) / {dv16:.6g}",
              "echo \"k_s_per_v = $&k_s_per_v\"", "echo \"g_b = $&g_b\""]
    for name in corrections or {}:
        lines += [f"let {name}_a = (i(v{name}ndp) - i(v{name}ndm)) / 0.02",
                  f"let {name}_b = (i(v{name}pdp) - i(v{name}pdm)) / 0.02",
                  f"let k_{name} = ({name}_a - {name}_b) / {dv16:.6g}", f"echo \"k_{name} = $&k_{name}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def otra_deck(header, netlist, groups, lead, vb, dv16, dvq):
    text = Path(netlist).read_text()
    lines = ["Tolvan model fit, OTRAs in place and passives", f".include {header}", f".include {netlist}",
             *[otra_in_place(text, index)[0] for index in (1, 2, 3)],
             ".param vcm_v = {0.309*vdd}",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vcm_v}", "Vpd pd 0 0",
             "Xbias pd vcm vbref idac vcg vbn vbp vdd 0 tolvan_bias",
             f"Vvb vb 0 {vb:.6g}", f"Vvaf vaf vb {dv16:.6g}", f"Vvaq vaq vb {dvq:.6g}", ""]

    # OTRA1 drives C1, R1 (half parked from Q code 8) and R7
    lines += ["Xo1 p1 n1 z1 g1 vcg vbn vbp vdd 0 tolvan_otra_1", *copy_lines("cc1", groups["cc1"], "g1", "z1"),
              *copy_lines("c1l", groups["c1"], "z1", "vcm"),
              "Xr1a z1 vcm vcm vaq vb 0 tolvan_pair", "Xr1b z1 vcm vcm vaq vb 0 tolvan_pair",
              "Xr1sa z1 vcm vcm vb vb 0 tolvan_pair", "Xr1sb z1 vcm vcm vb vb 0 tolvan_pair",
              "Xr7a z1 vcm vcm vaf vb 0 tolvan_pair", "Xr7b z1 vcm vcm vaf vb 0 tolvan_pair",
              "Lo1 z1 n1 1e9", "Io1 0 n1 dc 0 ac 1", "Ipo1 0 p1 dc 0 ac 0", ""]

    # OTRA2 drives R8, R2, Cp and the pin load
    lines += ["Xo2 p2 n2 z2 g2 vcg vbn vbp vdd 0 tolvan_otra_2", *copy_lines("cc2", groups["cc2"], "g2", "z2"),
              *copy_lines("cpl", groups["cp_p"] + groups["cp_n"], "z2", "vcm"),
              "Xr8a z2 vcm vcm vaf vb 0 tolvan_pair", "Xr8b z2 vcm vcm vaf vb 0 tolvan_pair",
              "Xr2a z2 vcm vcm vaf vb 0 tolvan_pair", "Cload z2 0 2p", "Rload z2 vcm 50k",
              "Lo2 z2 n2 1e9", "Io2 0 n2 dc 0 ac 1", "Ipo2 0 p2 dc 0 ac 0", ""]

    # OTRA3 drives the lead resistor and C2, R3 and R9
    lines += ["Xo3 p3 n3 z3 g3 vcg vbn vbp vdd 0 tolvan_otra_3", *copy_lines("cc3", groups["cc3"], "g3", "z3"),
              f"Xlead3 z3 c2l {lead}", *copy_lines("c2l", groups["c2"], "c2l", "vcm"),
              *[f"Xr3l{tag} z3 vcm vcm vaf vb 0 tolvan_pair" for tag in "abcd"],
              "Xr9a z3 vcm vcm vb vb 0 tolvan_pair", "Xr9b z3 vcm vcm vb vb 0 tolvan_pair",
              "Lo3 z3 n3 1e9", "Io3 0 n3 dc 0 ac 1", "Ipo3 0 p3 dc 0 ac 0", ""]

    # Passives alone, driven at 1 V with the far end on a sense source
    for name in ("c1", "c2", "cp_p", "cp_n"):
        lines += [f"Vd_{name} d_{name} 0 dc 0 ac 1", f"Vs_{name} s_{name} 0 dc 0",
                  *copy_lines(f"{name}x", groups[name], f"d_{name}", f"s_{name}")]
    lines += ["Vd_lead d_lead 0 dc 0 ac 1", "Vs_lead s_lead 0 dc 0", f"Xleadx d_lead s_lead {lead}"]

    # Current into N, then into P: R0 at 1 Hz, and both transresistances at the probe
    sweep = f"ac dec 10 1 {10 * PROBE_HZ:g}"
    lines += [".control", "set num_threads=1", sweep]
    for name in ("c1", "c2", "cp_p", "cp_n"):
        lines.append(f"let {name}_f = imag(i(vs_{name})) / (2 * pi * frequency)")
    lines.append("let rlead = real(1 / i(vs_lead))")
    for index in (1, 2, 3):
        lines += [f"let zn_mag_{index} = abs(v(z{index}))", f"let zn_re_{index} = real(v(z{index}))",
                  f"let zn_im_{index} = imag(v(z{index}))", f"meas ac r0_{index} find zn_mag_{index} at=1"]
        for node in "np":
            lines += [f"let {node}n_re_{index} = real(v({node}{index}))",
                      f"let {node}n_im_{index} = imag(v({node}{index}))"]
    probes = [f"zn_{part}_{index}" for index in (1, 2, 3) for part in ("re", "im")]
    probes += [f"{node}n_{part}_{index}" for index in (1, 2, 3) for node in "np" for part in ("re", "im")]
    probes += ["c1_f", "c2_f", "cp_p_f", "cp_n_f", "rlead"]
    for name in probes:
        lines += [f"meas ac {name}_probe find {name} at={PROBE_HZ:g}", f"echo \"{name} = $&{name}_probe\""]
    for index in (1, 2, 3):
        lines += [f"echo \"r0_{index} = $&r0_{index}\"", f"alter io{index} acmag=0", f"alter ipo{index} acmag=1"]
    lines += [sweep]
    for index in (1, 2, 3):
        for part in ("re", "im"):
            operator = "real" if part == "re" else "imag"
            for name, node in ((f"zp_{part}_{index}", "z"), (f"np_{part}_{index}", "n"), (f"pp_{part}_{index}", "p")):
                lines += [f"let {name} = {operator}(v({node}{index}))",
                          f"meas ac {name}_probe find {name} at={PROBE_HZ:g}", f"echo \"{name} = $&{name}_probe\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


FIXTURE = """Vdd     vdd  0    {{vdd}}
Vsrc    src  vcm  dc 0 ac 1
Rsrc    src  in   50
Cload   out  0    2p
Rload   out  vcm  50k
{dut}
"""

PINS = "in out vcm en mode_2 mode_1 mode_0 f0_4 f0_3 f0_2 f0_1 f0_0 q_3 q_2 q_1 q_0 vdd 0"
SWEEP = "ac dec 40 10k 100meg"


def filter_deck(header, netlist):
    lines = ["Tolvan model check, transistor low-pass", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'tolvan.spice'}",
             f".param mode=0 f0code={F0_CODE} qcode={Q_CODE}", f".include {ROOT / 'benches' / 'pins.inc'}",
             FIXTURE.format(dut=f"Xdut {PINS} tolvan"),
             ".control", "set num_threads=1", "save v(out) v(vcm) v(src)", SWEEP,
             "let h = (v(out) - v(vcm)) / (v(src) - v(vcm))", "wrdata filter_ac.txt h", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_deck(vdd, osdi, card):
    lines = ["Tolvan model check, behavioural low-pass", f".param vdd={vdd:g}",
             f".param mode=0 f0code={F0_CODE} qcode={Q_CODE}", f".include {ROOT / 'benches' / 'pins.inc'}",
             FIXTURE.format(dut=f"Ndut {PINS} tolvan_fitted"), f".include {card}",
             ".control", f"pre_osdi {osdi}", SWEEP,
             "let h = (v(out) - v(vcm)) / (v(src) - v(vcm))", "wrdata model_ac.txt h", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

PARAMETER_UNITS = {"r0_1": "Ohm", "w0_1": "rad/s", "wm_1": "rad/s", "zn_1": "Ohm", "zp_1": "Ohm",
                   "r0_2": "Ohm", "w0_2": "rad/s", "wm_2": "rad/s", "zn_2": "Ohm", "zp_2": "Ohm",
                   "r0_3": "Ohm", "w0_3": "rad/s", "wm_3": "rad/s", "zn_3": "Ohm", "zp_3": "Ohm", "rin": "Ohm",
                   "k": "S/V", "gcm": "S", "u10": "half units", "u11": "half units", "dv16": "V",
                   "c1": "F", "c2": "F", "cp": "F", "rlead": "Ohm"}


def parameters_from(dac, pair, otra):
    values = {"dv16": dac["dv16"], "k": pair["k_s_per_v"], "gcm": pair["g_b"], "rlead": otra["rlead"],
              "c1": otra["c1_f"], "c2": otra["c2_f"], "cp": otra["cp_p_f"] - otra["cp_n_f"]}
    # Correction pairs in half units of the same VA - VB
    for name in CORRECTIONS:
        values[name] = pair[f"k_{name}"] / pair["k_s_per_v"]
    # Input voltages per ampere into N (second letter n) and into P (second letter p)
    inputs = {}
    for index in (1, 2, 3):
        for name in ("nn", "pn", "np", "pp"):
            inputs[name, index] = complex(otra[f"{name}_re_{index}"], otra[f"{name}_im_{index}"])
        values[f"zn_{index}"], values[f"zp_{index}"] = gain_node_coupling(inputs[("np", index)], inputs[("pn", index)])
    values["rin"] = abs(inputs[("pp", 1)] + inputs[("pn", 1)])
    for index in (1, 2, 3):
        r0 = otra[f"r0_{index}"]
        into_n = complex(otra[f"zn_re_{index}"], otra[f"zn_im_{index}"])
        into_p = complex(otra[f"zp_re_{index}"], otra[f"zp_im_{index}"])
        values[f"r0_{index}"] = r0
        values[f"w0_{index}"] = pole_from_magnitude(r0, abs(into_n), PROBE_HZ)
        values[f"wm_{index}"] = mirror_pole(into_p, into_n, PROBE_HZ)
    for name in ("dv16", "k", "gcm", "rin", "rlead", "c1", "c2", *CORRECTIONS):
        if not values[name] > 0:
            raise ModelError(f"{name} = {values[name]:.4g} is not positive")
    if values["cp"] < 0:
        raise ModelError(f"cp = {values['cp']:.4g} is negative")
    return values


def parameters_toml(values, corner):
    lines = ["# Model parameters fitted by scripts/model.py", f'corner = "{corner}"', ""]
    for name, unit in PARAMETER_UNITS.items():
        lines.append(f"{name:<6} = {values[name]:<14.7g} # {unit}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Parameters and corner from a file written by parameters_toml."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values, corner = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise ModelError(f"{path}:{number}: not NAME = VALUE")
        if match[1] == "corner":
            corner = match[2].strip('"')
            continue
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: {match[2]} is not a number") from None
    missing = [name for name in PARAMETER_UNITS if name not in values]
    if missing or corner is None:
        raise ModelError(f"{path}: missing {', '.join(missing + ([] if corner else ['corner']))}")
    return values, corner


def model_card(values, name="tolvan_fitted"):
    words = " ".join(f"{key}={values[key]:.7g}" for key in PARAMETER_UNITS)
    return f".model {name} tolvan {words}\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / deck_name).with_suffix(".log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"(?i)^\s*error", line)]
    if done.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {deck_name}: {(errors or ['exit code ' + str(done.returncode)])[0]}")
    return output


def compile_model(folder):
    target = folder / "tolvan.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "tolvan.va"), "-o", str(target)],
                          capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise ModelError("openvaf could not compile model/tolvan.va")
    return target


def fit_file(path):
    frequency, response = fit.ac_response(fit.read_table(path, 3))
    return fit.fit_biquad(frequency, response, "lp")


def fit_blocks(folder, header, netlist):
    """Model parameters of one corner, from the DAC chain, pair and OTRA decks."""
    text = Path(netlist).read_text()
    groups, lead = core_elements(text)
    output = run_ngspice(folder, "model_dac.sp", dac_deck(header, netlist))
    f0_taps = read_taps(output, "f0", 32)
    q_taps = read_taps(output, "q", 16)
    levels = read_figures(output, ["vb_v", "vcm_v", "dvq_v"])
    dac = {"dv16": f0_taps[F0_CODE]}
    corrections = {name: (correction_devices(text, side_a), correction_devices(text, side_b))
                   for name, (side_a, side_b) in CORRECTIONS.items()}
    pair = read_figures(run_ngspice(folder, "model_pair.sp",
                                    pair_deck(header, netlist, levels["vb_v"], dac["dv16"], corrections)),
                        ["k_s_per_v", "g_b", *[f"k_{name}" for name in CORRECTIONS]])
    names = [f"{kind}_{part}_{index}" for kind in ("zn", "zp", "nn", "pn", "np", "pp")
             for part in ("re", "im") for index in (1, 2, 3)]
    names += ["r0_1", "r0_2", "r0_3", "c1_f", "c2_f", "cp_p_f", "cp_n_f", "rlead"]
    otra = read_figures(run_ngspice(folder, "model_otra.sp",
                                    otra_deck(header, netlist, groups, lead, levels["vb_v"], dac["dv16"],
                                              levels["dvq_v"])), names)
    return parameters_from(dac, pair, otra), f0_taps, q_taps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    args = parser.parse_args(argv)
    try:
        if not args.header or not args.netlist:
            raise ModelError("the header and the netlist are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        if not args.vdd > 0:
            raise ModelError("the supply is needed (SIGNOFF_VDD)")
        folder = args.folder.resolve()
        values, f0_taps, q_taps = fit_blocks(folder, args.header, args.netlist)
        (folder / "model_parameters.toml").write_text(parameters_toml(values, args.corner))
        (folder / "model_parameters.inc").write_text(model_card(values))

        osdi = compile_model(folder)
        run_ngspice(folder, "model_ac.sp", model_deck(args.vdd, osdi, folder / "model_parameters.inc"))
        model_f0, model_q = fit_file(folder / "model_ac.txt")
        run_ngspice(folder, "filter_ac.sp", filter_deck(args.header, args.netlist))
        transistor_f0, transistor_q = fit_file(folder / "filter_ac.txt")
    except (ModelError, fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"r0_1_mohm = {values['r0_1'] / 1e6:.5g}")
    print(f"w0_1_krad = {values['w0_1'] / 1e3:.5g}")
    print(f"r0_2_mohm = {values['r0_2'] / 1e6:.5g}")
    print(f"w0_2_krad = {values['w0_2'] / 1e3:.5g}")
    print(f"r0_3_mohm = {values['r0_3'] / 1e6:.5g}")
    print(f"w0_3_krad = {values['w0_3'] / 1e3:.5g}")
    for index in (1, 2, 3):
        print(f"wm_{index}_mrad = {values[f'wm_{index}'] / 1e6:.5g}")
        print(f"zn_{index}_ohm = {values[f'zn_{index}']:.5g}")
        print(f"zp_{index}_ohm = {values[f'zp_{index}']:.5g}")
    print(f"gcm_us = {values['gcm'] * 1e6:.5g}")
    print(f"rin_ohm = {values['rin']:.5g}")
    print(f"miller_1_ff = {1e15 / (values['r0_1'] * values['w0_1']):.5g}")
    print(f"miller_3_ff = {1e15 / (values['r0_3'] * values['w0_3']):.5g}")
    print(f"k_us_per_v = {values['k'] * 1e6:.5g}")
    print(f"u10_half_units = {values['u10']:.5g}")
    print(f"u11_half_units = {values['u11']:.5g}")
    print(f"dv16_mv = {values['dv16'] * 1e3:.5g}")
    print(f"dv0_mv = {f0_taps[0] * 1e3:.5g}")
    print(f"dv31_mv = {f0_taps[31] * 1e3:.5g}")
    print(f"q_tap_8 = {q_taps[Q_CODE]:.5g}")
    print(f"c1_ff = {values['c1'] * 1e15:.5g}")
    print(f"c2_ff = {values['c2'] * 1e15:.5g}")
    print(f"cp_ff = {values['cp'] * 1e15:.5g}")
    print(f"rlead_kohm = {values['rlead'] / 1e3:.5g}")
    print(f"model_f0_mhz = {model_f0 / 1e6:.6g}")
    print(f"model_q = {model_q:.5g}")
    print(f"transistor_f0_mhz = {transistor_f0 / 1e6:.6g}")
    print(f"transistor_q = {transistor_q:.5g}")
    print(f"f0_error_pct = {error_pct(model_f0, transistor_f0):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
