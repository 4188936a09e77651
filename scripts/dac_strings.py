#!/usr/bin/env python3
# ==============================================================================
# dac_strings.py   Writes the f0 and Q string DAC netlists
# ==============================================================================
"""Write spice/tolvan_dac_f0.spice and spice/tolvan_dac_q.spice.

The f0 string is sized from the tap offset at code 16 (--dv16, the VA - VB
that gives 1 MHz at tt_1v80_27 from the pair bench), the string current
(--idac) and the ratio of the top tap to the bottom one (--span). The Q
string is made of identical units, so its ratios hold at every corner.
"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# res_high_po at tt, 27 C (kit model terms)
# ------------------------------------------------------------------------------

HEAD_SHEET = 345.8312
BODY_SHEET = 325.0
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0
TEMPERATURE = 27.0
GRID = 0.005


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def resistance(width, length):
    weff = effective_width(width)
    delta = TEMPERATURE - BODY_TNOM
    body_sheet = BODY_SHEET * (1 + BODY_TC1 * delta + BODY_TC2 * delta * delta)
    return HEAD_SHEET / (weff + 0.1558) + body_sheet * (length + 0.247) / weff


def length_for(width, ohms):
    """Length on the layout grid that gives the resistance at tt."""
    per_um = resistance(width, 1.0) - resistance(width, 0.0)
    length = (ohms - resistance(width, 0.0)) / per_um
    return round(length / GRID) * GRID


def split(width, ohms, max_length):
    """Equal pieces of at most max_length that add up to ohms."""
    count = 1
    while length_for(width, ohms / count) > max_length:
        count += 1
    return [length_for(width, ohms / count)] * count


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
TG_PMOS_W = 1.0
TG_NMOS_W = 0.42


def mos(name, drain, gate, source, body, model, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name:<10} {drain:<7} {gate:<7} {source:<7} {body:<4} {model:<24} "
            f"W={width:<5g} L={length:<5g} ad={area:<7.4g} as={area:<7.4g} "
            f"pd={perimeter:<6.4g} ps={perimeter:.4g}")


def banner(name, text):
    rule = "* " + "=" * 78
    return [rule, f"* {name}   {text}", rule, ""]


def section(title):
    rule = "* " + "-" * 78
    return [rule, f"* {title}", rule, ""]


def resistor_lines(segments, width, prefix, substrate):
    lines = []
    for index, (top, bottom, length) in enumerate(segments):
        model = f"sky130_fd_pr__res_high_po_{width_code(width)}"
        lines.append(f"{'X' + prefix + str(index):<10} {top:<7} {bottom:<7} {substrate:<4} {model:<32} L={length:g}")
    return lines


def width_code(width):
    return {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[width]


def tree_lines(taps, bits, output):
    """Binary tree of transmission gates; SEL[i] high takes the upper half at level i."""
    lines = []
    nodes = list(taps)
    for level in range(bits):
        upper = []
        for pair in range(len(nodes) // 2):
            joined = output if level == bits - 1 else f"l{level + 1}_{pair}"
            low, high = nodes[2 * pair], nodes[2 * pair + 1]
            select, select_b = f"SEL{level}", f"SEL_B{level}"
            tag = f"{level}_{pair}"
            lines.append(mos(f"XMPL{tag}", joined, select, low, "VDD", PFET, TG_PMOS_W, 0.15))
            lines.append(mos(f"XMNL{tag}", joined, select_b, low, "VSS", NFET, TG_NMOS_W, 0.15))
            lines.append(mos(f"XMPH{tag}", joined, select_b, high, "VDD", PFET, TG_PMOS_W, 0.15))
            lines.append(mos(f"XMNH{tag}", joined, select, high, "VSS", NFET, TG_NMOS_W, 0.15))
            upper.append(joined)
        nodes = upper
        lines.append("")
    return lines


def wire_loads(bits, output):
    lines = [f"{'CwTAP':<10} {output:<7} {'VSS':<7} 20f"]
    for level in range(bits - 2, bits):
        for index in range(2 ** (bits - level)):
            node = f"l{level}_{index}"
            lines.append(f"{'Cw' + node:<10} {node:<7} {'VSS':<7} 20f")
    return lines


# ------------------------------------------------------------------------------
# f0 string: geometric taps fed from the top by IDAC
# ------------------------------------------------------------------------------

F0_WIDTH = 2.85
F0_MAX_LENGTH = 20.0


def f0_tap(code):
    return "IDAC" if code == 31 else f"t{code}"


def f0_netlist(dv16, idac, span):
    ratio = span ** (1 / 31)
    offsets = [dv16 * ratio ** (code - 16) / idac for code in range(32)]
    segments = []
    for code in range(32):
        below = offsets[code - 1] if code else 0.0
        bottom = f0_tap(code - 1) if code else "VB"
        lengths = split(F0_WIDTH, offsets[code] - below, F0_MAX_LENGTH)
        nodes = [bottom] + [f"t{code}_{piece}" for piece in range(1, len(lengths))] + [f0_tap(code)]
        for piece, length in enumerate(lengths):
            segments.append((nodes[piece + 1], nodes[piece], length))
    taps = [f0_tap(code) for code in range(32)]

    ports = "IDAC VB SEL4 SEL3 SEL2 SEL1 SEL0 SEL_B4 SEL_B3 SEL_B2 SEL_B1 SEL_B0 TAP VDD VSS"
    lines = banner("tolvan_dac_f0.spice", "f0 string DAC, generated by scripts/dac_strings.py")
    lines += [f".subckt tolvan_dac_f0 {ports}", ""]
    step = (ratio - 1) * 100
    lines += section(f"String, {dv16 * 1e3:.1f} mV at code 16 with {idac * 1e6:g} uA, {step:.1f} % a step")
    lines += [f"* W={F0_WIDTH} keeps the head share small on the shortest steps"]
    lines += resistor_lines(segments, F0_WIDTH, "R", "VSS") + [""]
    lines += section("Tap selection tree")
    lines += tree_lines(taps, 5, "TAP")
    lines += section("Wire loads")
    lines += wire_loads(5, "TAP") + ["", ".ends tolvan_dac_f0", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Q string: taps at a fraction 0.5 / Q of VAF - VB, in whole units
# ------------------------------------------------------------------------------

Q_TABLE = [0.50, 0.55, 0.60, 0.65, 0.707, 0.80, 0.90, 1.00,
           1.20, 1.40, 1.70, 2.00, 2.50, 3.00, 4.00, 5.00]
Q_UNITS = 120
Q_WIDTH = 0.69
Q_UNIT_LENGTH = 3.0

# From code 8 up, half of R1 and R4A/R4B is parked, so the taps double
Q_SPLIT_CODE = 8
Q_SPLIT_GAIN = 2


def q_units(code):
    gain = Q_SPLIT_GAIN if code >= Q_SPLIT_CODE else 1
    return round(0.5 / Q_TABLE[code] * Q_UNITS * gain)


def q_netlist():
    units = [q_units(code) for code in range(16)]
    levels = sorted(set(units))
    if levels[-1] != Q_UNITS:
        raise SystemExit("dac_strings.py: the top Q tap must be VAF")
    node = {count: ("VAF" if count == Q_UNITS else f"q{count}") for count in levels}
    segments = []
    below, bottom = 0, "VB"
    for count in levels:
        nodes = [bottom] + [f"q{count}_{piece}" for piece in range(1, count - below)] + [node[count]]
        for piece in range(count - below):
            segments.append((nodes[piece + 1], nodes[piece], Q_UNIT_LENGTH))
        below, bottom = count, node[count]
    taps = [node[count] for count in units]

    ohms = resistance(Q_WIDTH, Q_UNIT_LENGTH) * Q_UNITS
    ports = "VAF VB SEL3 SEL2 SEL1 SEL0 SEL_B3 SEL_B2 SEL_B1 SEL_B0 TAP VDD VSS"
    lines = banner("tolvan_dac_q.spice", "Q string DAC, generated by scripts/dac_strings.py")
    lines += [f".subckt tolvan_dac_q {ports}", ""]
    lines += section(f"String, {Q_UNITS} equal units, {ohms / 1e3:.0f} kOhm at tt")
    lines += ["* Taps at " + " ".join(str(count) for count in units) + " units for codes 0 to 15",
              f"* Codes {Q_SPLIT_CODE} to 15 tap {Q_SPLIT_GAIN} times higher, for half of R1, R4A and R4B",
              "* Equal units hold the ratios at every corner, whatever the contact heads do"]
    lines += resistor_lines(segments, Q_WIDTH, "R", "VSS") + [""]
    lines += section("Tap selection tree")
    lines += tree_lines(taps, 4, "TAP")
    lines += section("Wire loads")
    lines += wire_loads(4, "TAP") + ["", ".ends tolvan_dac_q", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dv16", type=float, default=0.166, help="f0 tap offset at code 16 in V")
    parser.add_argument("--idac", type=float, default=10e-6, help="string current at tt in A")
    parser.add_argument("--span", type=float, default=6.0, help="ratio of the code 31 offset to the code 0 offset")
    arguments = parser.parse_args()
    (ROOT / "spice" / "tolvan_dac_f0.spice").write_text(f0_netlist(arguments.dv16, arguments.idac, arguments.span))
    (ROOT / "spice" / "tolvan_dac_q.spice").write_text(q_netlist())


if __name__ == "__main__":
    main()
