#!/usr/bin/env python3
# ==============================================================================
# core.py   Tolvan filter core layout, drawn with klayout.db
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUT = ROOT / "build" / "layout" / "tolvan_core.gds"

# ------------------------------------------------------------------------------
# SKY130 layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
    "bound":   (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ------------------------------------------------------------------------------
# Drawing constants (um)
# ------------------------------------------------------------------------------

GRID         = 0.005
FINGER_MAX   = 12.0    # widest MOS finger, keeps every diffusion within 15 um of its tap
SD           = 0.36    # source/drain strip between gates
PAIR_SD      = 0.40
TILE_GAP     = 1.1     # between OTRA device tiles, keeps unlike n-wells 1.3 apart
STUB_PITCH   = 0.5     # OTRA stub grid, rows alternate columns
TRACK_PITCH  = 0.8     # OTRA channel tracks on met3
TRACK_WIDTH  = 0.4
BUS_PITCH    = 0.8     # pair row buses on met2
LEVEL_PITCH  = 0.5     # gate strips on li
LINE_PITCH   = 1.0     # gate lines on met2
TRUNK_PITCH  = 1.6     # spine trunks on met3
TRUNK_WIDTH  = 0.8
CAP_UNIT     = 10.0
CAP_PITCH    = 11.5
RES_HEAD     = 2.16    # poly resistor terminal: 2.0 um slot and 0.08 um borders

# Pair groups sharing a row of the array, in order; unlisted groups get rows of their own
PAIR_ROWS = [["R1", "R1S"], ["R3"], ["R4A", "R4AS"], ["R4B", "R4BS"], ["R10", "R11"], ["R2", "R5"],
             ["R6", "R7"], ["R8"]]

# OTRA device rows, left to right. The inputs sit mirrored in the middle of the
# lower row; a device missing here goes to the end of the shorter row.
OTRA_UPPER = ["XMl1", "XMp1", "XMc1", "XMc2", "XMp2", "XMl2"]
OTRA_LOWER = ["XMcb", "XMcs", "XMgl1", "XMgx1", "XMgt", "XMgx2", "XMgl2", "XMsp", "XDnb",
              "XDna", "XMsb", "XMsc", "XRp", "XMb1", "XM1", "XM2", "XMb2", "XRn",
              "XMnf", "XMno", "XMpo", "XMpf", "XMsa", "XDpa", "XDpb", "XMsn"]

# Port order of the OTRA channel; P and N share neighbouring tracks
OTRA_TRACK_ORDER = ["P", "N", "Z", "G", "VSS", "VDD", "VCG", "VBN", "VBP"]


def snap(value):
    return round(value / GRID) * GRID


# ==============================================================================
# Netlists
# ==============================================================================

def read_subckt(path, name):
    """Ports and devices of one subcircuit, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0].upper() != "X":
            continue
        params = {}
        rest = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = float(value)
            else:
                rest.append(word)
        devices.append({"name": words[0], "nodes": rest[:-1], "model": rest[-1], "params": params})
    if ports is None:
        sys.exit(f"core.py: no subcircuit {name} in {path}")
    return ports, devices


# ==============================================================================
# Drawing helpers
# ==============================================================================

class Canvas:
    """A cell with rectangle, via and label helpers in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: layout.layer(*value) for key, value in LABELS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # Via stacks, each with its own landing pads

    def mcon(self, x, y):
        self.square("li", x, y, 0.33)
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)

    def via1(self, x, y):
        self.square("met1", x, y, 0.32)
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("met2", x, y, 0.37)
        self.square("via2", x, y, 0.20)
        self.square("met3", x, y, 0.50)

    def via3(self, x, y):
        self.square("met3", x, y, 0.50)
        self.square("via3", x, y, 0.20)
        self.square("met4", x, y, 0.40)

    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.33)
        self.square("licon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("npc", x, y, 0.37)

    def contact_row(self, cut, x0, x1, y, pitch):
        """Cuts of 0.17 um centred on y, spread evenly from x0 to x1; returns the cut span."""
        count = max(1, int((x1 - x0 - 0.17) / pitch + 1e-6) + 1)
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.square(cut, start + k * pitch, y, 0.17)
        return start - 0.085, start + (count - 1) * pitch + 0.085

    def contact_column(self, cut, x, y0, y1, pitch):
        count = max(1, int((y1 - y0 - 0.17) / pitch + 1e-6) + 1)
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.square(cut, x, start + k * pitch, 0.17)
        return start - 0.085, start + (count - 1) * pitch + 0.085

    def sd_strip(self, x, y0, y1):
        """Source or drain contacts from y0 to y1; returns the met1 span that must be drawn."""
        lo, hi = self.contact_column("licon", x, y0 + 0.06, y1 - 0.06, 0.36)
        lo, hi = min(lo - 0.08, (lo + hi) / 2 - 0.165), max(hi + 0.08, (lo + hi) / 2 + 0.165)
        self.rect("li", x - 0.085, lo, x + 0.085, hi)
        m_lo, m_hi = self.contact_column("mcon", x, lo, hi, 0.38)
        return m_lo - 0.07, m_hi + 0.07


# ==============================================================================
# OTRA device tiles
# ==============================================================================

def mos_tile(canvas, device, x0, y0, width):
    """Multi-finger MOS with its own body tap; returns its terminal bars.

    Bars from the bottom: body tap, gate, source, diffusion, drain.
    """
    drain, gate, source, body = device["nodes"]
    model = device["model"]
    w, l = device["params"]["w"], device["params"]["l"]
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    finger_w = snap(w / fingers)
    pmos = "pfet" in model
    diff_len = fingers * l + (fingers + 1) * SD
    dx0 = snap(x0 + (width - diff_len) / 2)
    x1 = x0 + width

    # Levels
    tap_y = (y0 + 0.2, y0 + 0.8)
    bar_b = (y0 + 0.3, y0 + 0.7)
    poly_bar = (y0 + 1.2, y0 + 1.65)
    bar_g = (y0 + 1.225, y0 + 1.625)
    bar_s = (y0 + 2.0, y0 + 2.4)
    diff_y = (y0 + 2.8, y0 + 2.8 + finger_w)
    bar_d = (diff_y[1] + 0.4, diff_y[1] + 0.8)
    top = diff_y[1] + 1.0

    # Diffusion and implants
    canvas.rect("diff", dx0, diff_y[0], dx0 + diff_len, diff_y[1])
    canvas.rect("psdm" if pmos else "nsdm", dx0 - 0.125, diff_y[0] - 0.125, dx0 + diff_len + 0.125, diff_y[1] + 0.125)
    if "lvt" in model:
        canvas.rect("lvtn", dx0 - 0.25, diff_y[0] - 0.25, dx0 + diff_len + 0.25, diff_y[1] + 0.25)

    # Gates and gate bar
    gates = [dx0 + SD + k * (l + SD) for k in range(fingers)]
    for gx in gates:
        canvas.rect("poly", gx, poly_bar[0], gx + l, diff_y[1] + 0.15)
    bar_left = min(gates[0], (gates[0] + gates[-1] + l) / 2 - 0.35)
    bar_right = max(gates[-1] + l, (gates[0] + gates[-1] + l) / 2 + 0.35)
    canvas.rect("poly", bar_left, poly_bar[0], bar_right, poly_bar[1])
    gy = (poly_bar[0] + poly_bar[1]) / 2
    lo, hi = canvas.contact_row("licon", bar_left + 0.08, bar_right - 0.08, gy, 0.36)
    canvas.rect("npc", lo - 0.1, gy - 0.185, hi + 0.1, gy + 0.185)
    canvas.rect("li", lo - 0.08, gy - 0.165, hi + 0.08, gy + 0.165)
    canvas.contact_row("mcon", lo - 0.08, hi + 0.08, gy, 0.38)

    # Source and drain strips
    for k in range(fingers + 1):
        cx = dx0 + SD / 2 + k * (l + SD)
        m_lo, m_hi = canvas.sd_strip(cx, diff_y[0], diff_y[1])
        if k % 2 == 0:
            canvas.rect("met1", cx - 0.13, bar_s[0], cx + 0.13, m_hi)
        else:
            canvas.rect("met1", cx - 0.13, m_lo, cx + 0.13, bar_d[1])

    # Body tap
    canvas.rect("tap", x0 + 0.4, tap_y[0], x1 - 0.4, tap_y[1])
    canvas.rect("nsdm" if pmos else "psdm", x0 + 0.275, tap_y[0] - 0.125, x1 - 0.275, tap_y[1] + 0.125)
    ty = (tap_y[0] + tap_y[1]) / 2
    lo, hi = canvas.contact_row("licon", x0 + 0.55, x1 - 0.55, ty, 0.36)
    canvas.rect("li", lo - 0.08, ty - 0.165, hi + 0.08, ty + 0.165)
    canvas.contact_row("mcon", lo - 0.08, hi + 0.08, ty, 0.38)
    if pmos:
        canvas.rect("nwell", x0 + 0.1, y0, x1 - 0.1, diff_y[1] + 0.3)

    # Terminal bars span the tile so that stubs can land anywhere
    for bar in (bar_b, bar_g, bar_s, bar_d):
        canvas.rect("met1", x0 + 0.25, bar[0], x1 - 0.25, bar[1])
    return {"height": top - y0,
            "bars": [(drain, bar_d), (gate, bar_g), (source, bar_s), (body, bar_b)]}


def mos_width(device):
    w, l = device["params"]["w"], device["params"]["l"]
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    return fingers * l + (fingers + 1) * SD + 1.0


def res_body_width(model):
    """Width of a fixed-width poly resistor from its model name (..._1p41 is 1.41 um)."""
    whole, fraction = re.search(r"_(\d+)p(\d+)$", model).groups()
    return float(f"{whole}.{fraction}")


def res_tile(canvas, device, x0, y0, width):
    """High-resistance poly resistor, vertical, slotted contacts at both ends."""
    top_node, bottom_node = device["nodes"][0], device["nodes"][1]
    w = res_body_width(device["model"])
    l = device["params"]["l"]
    px0 = snap(x0 + (width - w) / 2)
    py0 = y0 + 0.6
    py1 = py0 + 2 * RES_HEAD + l
    canvas.rect("poly", px0, py0, px0 + w, py1)
    canvas.rect("polyres", px0, py0 + RES_HEAD, px0 + w, py1 - RES_HEAD)
    canvas.rect("rpm", px0 - 0.2, py0 - 0.2, px0 + w + 0.2, py1 + 0.2)
    canvas.rect("psdm", px0 - 0.2, py0 - 0.2, px0 + w + 0.2, py1 + 0.2)
    canvas.rect("npc", px0 - 0.1, py0 - 0.1, px0 + w + 0.1, py1 + 0.1)
    slots = max(1, int((w - 0.16 + 0.52) / 0.71))
    span = slots * 0.19 + (slots - 1) * 0.52
    bars = []
    for node, hy0 in ((bottom_node, py0), (top_node, py1 - RES_HEAD)):
        for k in range(slots):
            sx = px0 + (w - span) / 2 + k * 0.71
            canvas.rect("licon", sx, hy0 + 0.08, sx + 0.19, hy0 + 2.08)
        canvas.rect("li", px0, hy0, px0 + w, hy0 + RES_HEAD)
        for k in range(slots):
            sx = px0 + (w - span) / 2 + k * 0.71 + 0.095
            canvas.contact_column("mcon", sx, hy0 + 0.1, hy0 + RES_HEAD - 0.1, 0.38)
        canvas.rect("met1", x0 + 0.25, hy0 + 0.05, x0 + width - 0.25, hy0 + RES_HEAD - 0.05)
        bars.append((node, (hy0 + 0.05, hy0 + RES_HEAD - 0.05)))
    return {"height": py1 + 0.6 - y0, "bars": bars}


def res_width(device):
    w = res_body_width(device["model"])
    return snap(w + 2.0)


# ==============================================================================
# OTRA
# ==============================================================================

def draw_otra(layout, ports, devices):
    """One OTRA cell: two rows of tiles around a met3 channel, one track a net."""
    cell = layout.create_cell("core_otra")
    canvas = Canvas(layout, cell)
    by_name = {d["name"]: d for d in devices}

    # Row lists from the plan, then any device that it does not name
    rows = [[n for n in OTRA_LOWER if n in by_name], [n for n in OTRA_UPPER if n in by_name]]
    for name in by_name:
        if name not in OTRA_LOWER and name not in OTRA_UPPER:
            rows[0 if len(rows[0]) <= len(rows[1]) else 1].append(name)

    def kind(device):
        return "res" if "res_" in device["model"] else "mos"

    def tile_nets(device):
        nodes = device["nodes"][:2] if kind(device) == "res" else device["nodes"]
        return list(dict.fromkeys(nodes))

    # Widths, with room for one stub column per net on this row's parity
    placed = []
    for row_index, names in enumerate(rows):
        x = 1.0
        for name in names:
            device = by_name[name]
            base = res_width(device) if kind(device) == "res" else mos_width(device)
            need = len(tile_nets(device)) * 2 * STUB_PITCH + 1.0
            width = snap(max(base, need))
            placed.append({"row": row_index, "name": name, "x": x, "width": width, "device": device})
            x += width + TILE_GAP

    # Lower row, then channel, then upper row
    heights = [0.0, 0.0]
    drawn = {}
    for item in placed:
        if item["row"] == 0:
            draw = res_tile if kind(item["device"]) == "res" else mos_tile
            drawn[item["name"]] = draw(canvas, item["device"], item["x"], 0.0, item["width"])
            heights[0] = max(heights[0], drawn[item["name"]]["height"])

    nets = []
    for net in OTRA_TRACK_ORDER:
        if net in ports:
            nets.append(net)
    for item in placed:
        for net in tile_nets(item["device"]):
            if net not in nets:
                nets.append(net)
    track_y = {net: heights[0] + 1.0 + k * TRACK_PITCH for k, net in enumerate(nets)}
    upper_y0 = heights[0] + 1.0 + len(nets) * TRACK_PITCH + 0.6

    for item in placed:
        if item["row"] == 1:
            draw = res_tile if kind(item["device"]) == "res" else mos_tile
            drawn[item["name"]] = draw(canvas, item["device"], item["x"], upper_y0, item["width"])
            heights[1] = max(heights[1], drawn[item["name"]]["height"])

    # Stubs: met2 from each bar of a net to its track, via2 onto the track
    spans = {net: [] for net in nets}
    for item in placed:
        parity = item["row"]
        first = math.ceil((item["x"] + 0.45) / STUB_PITCH)
        columns = [c for c in range(first, first + 400) if c % 2 == parity
                   and c * STUB_PITCH + 0.45 <= item["x"] + item["width"]]
        bars = drawn[item["name"]]["bars"]
        for k, net in enumerate(tile_nets(item["device"])):
            if k >= len(columns):
                sys.exit(f"core.py: no stub column for {net} in {item['name']} {item['x']} {item['width']} {columns}")
            cx = columns[k] * STUB_PITCH
            ys = [(b[0] + b[1]) / 2 for n, b in bars if n == net]
            for y in ys:
                canvas.via1(cx, y)
            ty = track_y[net]
            # The stub itself is the via2 landing, so neighbouring columns keep their spacing
            canvas.rect("met2", cx - 0.15, min(ys + [ty]) - 0.2, cx + 0.15, max(ys + [ty]) + 0.2)
            canvas.square("via2", cx, ty, 0.2)
            canvas.square("met3", cx, ty, 0.5)
            spans[net].append(cx)

    # Tracks; ports run out to the left edge and rise to met4 there
    port_y = {}
    for net in nets:
        xs = spans[net]
        left = -1.0 if net in ports else min(xs) - 0.3
        right = max(xs) + 0.3 if xs else 1.0
        canvas.rect("met3", left, track_y[net] - TRACK_WIDTH / 2, right, track_y[net] + TRACK_WIDTH / 2)
        if net in ports:
            canvas.via3(-0.8, track_y[net])
            port_y[net] = track_y[net]
    for net in ports:
        if net not in port_y:
            sys.exit(f"core.py: OTRA port {net} has no track")

    width = max(item["x"] + item["width"] for item in placed) + 1.0
    height = upper_y0 + heights[1]
    return cell, width, height, port_y


# ==============================================================================
# MOS-C pair array
# ==============================================================================

def pair_groups(core_devices, pair_ports, pair_devices):
    """Groups of pairs by resistor name, with nets and device size of each side.

    A group is either tolvan_pair instances (XR1a) or, for a unit of another
    size, its own lvt devices named by side (XR10Aa, XR10Ba).
    """
    groups = {}
    for inst in core_devices:
        own = re.match(r"X(R\d+)([AB])[a-z]$", inst["name"])
        if own and "nfet_01v8_lvt" in inst["model"]:
            drain, gate, source, body = inst["nodes"]
            group = groups.setdefault(own[1], {"name": own[1], "units": 0, "sides": {}})
            side = {"drain": drain, "gate": gate, "source": source,
                    "w": inst["params"]["w"], "l": inst["params"]["l"]}
            if group["sides"].setdefault(own[2], side) != side:
                sys.exit(f"core.py: {inst['name']} differs from the other side {own[2]} devices of {own[1]}")
            group["units"] += own[2] == "A"
            continue
        if inst["model"] != "tolvan_pair":
            continue
        name = re.match(r"X(R\w+?)[a-z]$", inst["name"]).group(1)
        net = dict(zip(pair_ports, inst["nodes"]))
        sides = {}
        for dev in pair_devices:
            drain, gate, source, body = (net[n] for n in dev["nodes"])
            side = "A" if dev["nodes"][1] == "GA" else "B"
            sides[side] = {"drain": drain, "gate": gate, "source": source,
                           "w": dev["params"]["w"], "l": dev["params"]["l"]}
        group = groups.setdefault(name, {"name": name, "units": 0, "sides": sides})
        group["units"] += 1
    return groups


def group_columns(group):
    """Finger order ABBA.., with a shorted dummy at each end; one half unit is split in two."""
    units = group["units"]
    split = 2 if units % 2 else 1
    count = units * split
    order = []
    for k in range(count // 2 if count > 1 else 1):
        order += ["A", "B", "B", "A"]
    a, b = group["sides"]["A"], group["sides"]["B"]
    drain = a["drain"]
    other = {"A": a["source"], "B": b["source"]}
    columns = [other[order[0]]]
    for k, side in enumerate(order):
        columns.append(drain if k % 2 == 0 else other[side])
    return order, columns, a["w"] / split, a["l"]


def draw_pair_array(canvas, groups, x0, y0, gate_x):
    """Rows of pair groups; returns row buses that leave to the right."""
    rows = [[g for g in row if g in groups] for row in PAIR_ROWS]
    rows = [row for row in rows if row]
    listed = {g for row in rows for g in row}
    rows += [[g] for g in groups if g not in listed]

    # Plans first, so that every row's buses reach the same right edge
    plan_rows = []
    right_edge = x0
    for row in rows:
        plans = []
        x = x0
        for name in row:
            order, columns, w, l = group_columns(groups[name])
            cols = [columns[0]] + columns + [columns[-1]]
            fingers = ["D"] + order + ["D"]
            plans.append({"name": name, "x": x, "order": fingers, "cols": cols, "w": w, "l": l,
                          "gates": groups[name]["sides"]})
            x += len(cols) * PAIR_SD + len(fingers) * l + 1.6
        right_edge = max(right_edge, x)
        plan_rows.append(plans)

    y = y0
    buses = []
    for plans in plan_rows:
        drains = []
        inputs = []
        for p in plans:
            drain = p["gates"]["A"]["drain"]
            if drain not in drains:
                drains.append(drain)
            for net in p["cols"]:
                if net != drain and net not in inputs:
                    inputs.append(net)
        levels = len(plans)
        width = max(p["w"] for p in plans)

        # Levels from the bottom of the row
        tap = (y + 0.2, y + 0.7)
        dummy_y = y + 1.1
        d_bus = {net: y + 1.8 + k * BUS_PITCH for k, net in enumerate(drains)}
        gb_y = [y + 1.8 + len(drains) * BUS_PITCH + 0.2 + k * LEVEL_PITCH for k in range(levels)]
        diff_lo = gb_y[-1] + 0.75
        diff_hi = diff_lo + width
        ga_y = [diff_hi + 0.6 + k * LEVEL_PITCH for k in range(levels)]
        in_bus = {net: ga_y[-1] + 0.7 + k * BUS_PITCH for k, net in enumerate(inputs)}
        row_top = ga_y[-1] + 0.7 + len(inputs) * BUS_PITCH + 0.2

        # Tap strip tied to VSS
        canvas.rect("tap", x0 - 0.3, tap[0], right_edge - 1.0, tap[1])
        canvas.rect("psdm", x0 - 0.425, tap[0] - 0.125, right_edge - 0.875, tap[1] + 0.125)
        ty = (tap[0] + tap[1]) / 2
        lo, hi = canvas.contact_row("licon", x0 - 0.15, right_edge - 1.15, ty, 0.36)
        canvas.rect("li", lo - 0.08, ty - 0.165, hi + 0.08, ty + 0.165)
        canvas.contact_row("mcon", lo - 0.08, hi + 0.08, ty, 0.38)
        canvas.rect("met1", x0 - 0.3, ty - 0.2, right_edge - 1.0, ty + 0.2)
        buses.append(("VSS", ty, right_edge - 1.3))

        for level, p in enumerate(plans):
            dx0 = p["x"]
            fingers, cols, l = p["order"], p["cols"], p["l"]
            diff_len = len(cols) * PAIR_SD + len(fingers) * l
            canvas.rect("diff", dx0, diff_lo, dx0 + diff_len, diff_lo + p["w"])
            canvas.rect("nsdm", dx0 - 0.125, diff_lo - 0.125, dx0 + diff_len + 0.125, diff_lo + p["w"] + 0.125)
            canvas.rect("lvtn", dx0 - 0.25, diff_lo - 0.25, dx0 + diff_len + 0.25, diff_lo + p["w"] + 0.25)
            top_w = diff_lo + p["w"]
            drain = p["gates"]["A"]["drain"]
            a_end = b_end = None
            for k, net in enumerate(cols):
                cx = dx0 + PAIR_SD / 2 + k * (PAIR_SD + l)
                m_lo, m_hi = canvas.sd_strip(cx, diff_lo, top_w)
                if net == drain:
                    by = d_bus[net]
                    canvas.rect("met1", cx - 0.13, by, cx + 0.13, m_hi)
                else:
                    by = in_bus[net]
                    # The end columns reach down to their dummy's gate
                    low = dummy_y - 0.16 if k in (0, len(cols) - 1) else m_lo
                    canvas.rect("met1", cx - 0.13, low, cx + 0.13, by)
                canvas.via1(cx, by)
            for k, side in enumerate(fingers):
                gx = dx0 + PAIR_SD + k * (PAIR_SD + l)
                mid = gx + l / 2
                if side == "A":
                    canvas.rect("poly", gx, diff_lo - 0.15, gx + l, ga_y[level] + 0.165)
                    canvas.poly_contact(mid, ga_y[level])
                    a_end = mid
                elif side == "B":
                    canvas.rect("poly", gx, gb_y[level] - 0.165, gx + l, top_w + 0.15)
                    canvas.poly_contact(mid, gb_y[level])
                    b_end = mid
                else:
                    # Dummy with gate, source and drain on the end column
                    end_x = dx0 + PAIR_SD / 2 + (0 if k == 0 else len(cols) - 1) * (PAIR_SD + l)
                    canvas.rect("poly", gx, dummy_y - 0.165, gx + l, top_w + 0.15)
                    canvas.poly_contact(mid, dummy_y)
                    canvas.mcon(mid, dummy_y)
                    canvas.rect("met1", min(mid, end_x) - 0.16, dummy_y - 0.16, max(mid, end_x) + 0.16, dummy_y + 0.16)
            # Gate strips on li, out to the met2 gate lines on the left
            for side, sy, end in (("A", ga_y[level], a_end), ("B", gb_y[level], b_end)):
                line = gate_x[p["gates"][side]["gate"]]
                canvas.rect("li", line - 0.165, sy - 0.145, end, sy + 0.145)
                canvas.mcon(line, sy)
                canvas.via1(line, sy)

        # NPC bands over the gate contacts
        canvas.rect("npc", x0 - 0.1, ga_y[0] - 0.25, right_edge - 1.0, ga_y[-1] + 0.25)
        canvas.rect("npc", x0 - 0.1, gb_y[0] - 0.25, right_edge - 1.0, gb_y[-1] + 0.25)

        for net, by in list(d_bus.items()) + list(in_bus.items()):
            buses.append((net, by, x0))
        for net, by in d_bus.items():
            canvas.rect("met2", x0, by - 0.2, right_edge, by + 0.2)
        for net, by in in_bus.items():
            canvas.rect("met2", x0, by - 0.2, right_edge, by + 0.2)
        canvas.via1(right_edge - 1.3, ty)
        canvas.rect("met2", right_edge - 1.3, ty - 0.2, right_edge, ty + 0.2)
        y = row_top + 0.4
    return buses, right_edge, y


# ==============================================================================
# MIM capacitor arrays
# ==============================================================================

def draw_cap_array(canvas, x0, y0, cols, rows):
    """Units of one cap_mim_m3_1 on a shared bottom plate (met3) and top plate (met4).

    Returns the points where the bottom and top plates are brought out on met2.
    """
    for i in range(cols):
        for j in range(rows):
            ux = x0 + 0.5 + i * CAP_PITCH
            uy = y0 + 0.5 + j * CAP_PITCH
            canvas.rect("capm", ux, uy, ux + CAP_UNIT, uy + CAP_UNIT)
            canvas.rect("met4", ux + 0.1, uy + 0.1, ux + CAP_UNIT - 0.1, uy + CAP_UNIT - 0.1)
            # Narrow top-plate straps keep met4 off the bottom plate between units
            if i + 1 < cols:
                canvas.rect("met4", ux + CAP_UNIT - 0.2, uy + 4.5, ux + CAP_PITCH + 0.2, uy + 5.5)
            if j + 1 < rows:
                canvas.rect("met4", ux + 4.5, uy + CAP_UNIT - 0.2, ux + 5.5, uy + CAP_PITCH + 0.2)
            for a in range(5):
                for b in range(5):
                    canvas.square("via3", ux + 1.0 + 2.0 * a, uy + 1.0 + 2.0 * b, 0.2)
    span_x = 1.0 + (cols - 1) * CAP_PITCH + CAP_UNIT
    span_y = 1.0 + (rows - 1) * CAP_PITCH + CAP_UNIT
    # Bottom plate with a via2 field on its right margin
    canvas.rect("met3", x0, y0, x0 + span_x + 2.0, y0 + span_y)
    bottom_y = y0 + 1.5
    for k in range(4):
        canvas.via2(x0 + span_x + 1.0, bottom_y + k * 0.5)
    canvas.rect("met2", x0 + span_x + 0.7, bottom_y - 0.3, x0 + span_x + 1.3, bottom_y + 1.8)
    # Top plate tab past the bottom plate, then down to met2
    top_y = y0 + span_y - 1.5
    tab_x = x0 + span_x + 2.0 + 1.5
    canvas.rect("met4", x0 + span_x - 1.0, top_y - 0.5, tab_x + 0.6, top_y + 0.5)
    canvas.via3(tab_x, top_y)
    canvas.via2(tab_x, top_y)
    return {"width": tab_x + 0.6 - x0, "height": span_y,
            "bottom": (x0 + span_x + 1.0, bottom_y), "top": (tab_x, top_y)}


# ==============================================================================
# Core
# ==============================================================================

def main():
    core_ports, core_devices = read_subckt(SPICE / "tolvan_core.spice", "tolvan_core")
    otra_ports, otra_devices = read_subckt(SPICE / "tolvan_otra.spice", "tolvan_otra")
    pair_ports, pair_devices = read_subckt(SPICE / "tolvan_pair.spice", "tolvan_pair")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tolvan_core")
    canvas = Canvas(layout, top)

    # ------------------------------------------------------------------------
    # Capacitor arrays from the netlist: name prefix, top plate, bottom plate
    # ------------------------------------------------------------------------

    caps = {}
    for inst in core_devices:
        if "cap_mim" in inst["model"]:
            name = re.match(r"X(\w+?)(_\d+)?$", inst["name"]).group(1)
            p = inst["params"]
            if abs(p["w"] - CAP_UNIT) > 1e-6 or abs(p["l"] - CAP_UNIT) > 1e-6:
                sys.exit(f"core.py: {inst['name']} is not a {CAP_UNIT:g} um unit")
            entry = caps.setdefault(name, {"top": inst["nodes"][0], "bottom": inst["nodes"][1], "units": 0})
            entry["units"] += 1

    # ------------------------------------------------------------------------
    # Left side: gate lines, pair array, capacitors
    # ------------------------------------------------------------------------

    groups = pair_groups(core_devices, pair_ports, pair_devices)
    gate_nets = []
    for g in groups.values():
        for side in ("A", "B"):
            if g["sides"][side]["gate"] not in gate_nets:
                gate_nets.append(g["sides"][side]["gate"])
    gate_nets.sort(key=lambda n: core_ports.index(n) if n in core_ports else 99)
    gate_x = {net: 1.0 + k * LINE_PITCH for k, net in enumerate(gate_nets)}
    array_x0 = 1.0 + len(gate_nets) * LINE_PITCH + 1.5

    cap_order = sorted(caps, key=lambda n: -caps[n]["units"])
    big = [n for n in cap_order if caps[n]["units"] >= 9]
    small = [n for n in cap_order if caps[n]["units"] < 9]

    # Small arrays as single rows at the bottom, then the large ones side by side
    strap = []
    y = 1.0
    left_width = 0.0
    for name in reversed(small):
        units = caps[name]["units"]
        info = draw_cap_array(canvas, 1.0, y, units, 1)
        strap.append((caps[name]["bottom"], info["bottom"]))
        strap.append((caps[name]["top"], info["top"]))
        left_width = max(left_width, 1.0 + info["width"])
        y += info["height"] + 3.0

    # Core resistors above the small arrays, each end brought out on met2
    for inst in core_devices:
        if "res_high_po" not in inst["model"]:
            continue
        width = res_width(inst)
        info = res_tile(canvas, inst, 1.0, y, width)
        for node, (bar_y0, bar_y1) in info["bars"]:
            point = (1.0 + width - 0.6, (bar_y0 + bar_y1) / 2)
            canvas.via1(*point)
            strap.append((node, point))
        left_width = max(left_width, 1.0 + width)
        y += info["height"] + 3.0
    x = 1.0
    big_y = y + 4.0 * len(big)
    big_height = 0.0
    for k, name in enumerate(big):
        units = caps[name]["units"]
        cols = math.ceil(math.sqrt(units))
        rows = math.ceil(units / cols)
        if cols * rows != units:
            sys.exit(f"core.py: {name} has {units} units, not a full array")
        info = draw_cap_array(canvas, x, big_y, cols, rows)
        bottom, topp = info["bottom"], info["top"]
        # Every array but the last brings its plates down under its neighbours
        if k < len(big) - 1:
            for j, (net, point) in enumerate(((caps[name]["bottom"], bottom), (caps[name]["top"], topp))):
                drop_y = big_y - 4.0 + j * 2.0 - k * 4.0
                if j == 0:
                    canvas.rect("met2", point[0] - 0.3, drop_y - 0.2, point[0] + 0.3, point[1])
                else:
                    canvas.rect("met2", point[0] - 0.185, drop_y - 0.2, point[0] + 0.185, point[1])
                strap.append((net, (point[0], drop_y)))
        else:
            strap.append((caps[name]["bottom"], bottom))
            strap.append((caps[name]["top"], topp))
        x += info["width"] + 2.0
        big_height = max(big_height, info["height"])
        left_width = max(left_width, x)
    y = big_y + big_height + 3.0

    buses, array_right, array_top = draw_pair_array(canvas, groups, array_x0, y, gate_x)
    left_width = max(left_width, array_right)
    for net, gx in gate_x.items():
        canvas.rect("met2", gx - 0.2, y, gx + 0.2, array_top)
        canvas.label("met2", net, gx, array_top - 0.5)

    # ------------------------------------------------------------------------
    # OTRAs on the right, stacked
    # ------------------------------------------------------------------------

    otra_cell, otra_w, otra_h, port_y = draw_otra(layout, otra_ports, otra_devices)
    otras = [inst for inst in core_devices if inst["model"] == "tolvan_otra"]

    trunk_nets = []
    for net, _ in strap:
        if net not in trunk_nets:
            trunk_nets.append(net)
    for net, _, _ in buses:
        if net not in trunk_nets:
            trunk_nets.append(net)
    for o in otras:
        for port, net in zip(otra_ports, o["nodes"]):
            if net not in trunk_nets:
                trunk_nets.append(net)
    for net in core_ports:
        if net not in trunk_nets and net not in gate_x:
            trunk_nets.append(net)

    # Each OTRA's P and N trunks side by side, so both inputs see the same wiring
    for o in otras:
        pin, nin = o["nodes"][otra_ports.index("P")], o["nodes"][otra_ports.index("N")]
        trunk_nets.remove(nin)
        trunk_nets.insert(trunk_nets.index(pin) + 1, nin)

    spine_x0 = left_width + 3.0
    trunk_x = {net: spine_x0 + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
    otra_x = spine_x0 + len(trunk_nets) * TRUNK_PITCH + 2.0
    reach = {net: [] for net in trunk_nets}

    for k, o in enumerate(otras):
        oy = 1.0 + k * (otra_h + 3.0)
        top.insert(db.DCellInstArray(otra_cell.cell_index(), db.DTrans(db.DVector(snap(otra_x), snap(oy)))))
        for port, net in zip(otra_ports, o["nodes"]):
            if port not in port_y:
                continue
            py = oy + port_y[port]
            tx = trunk_x[net]
            canvas.rect("met4", tx - 0.2, py - 0.2, otra_x - 0.6, py + 0.2)
            canvas.via3(tx, py)
            reach[net].append(py)

    # ------------------------------------------------------------------------
    # Left connections on met2 into the spine
    # ------------------------------------------------------------------------

    for net, (px, py) in strap:
        tx = trunk_x[net]
        canvas.rect("met2", px - 0.2, py - 0.2, tx + 0.2, py + 0.2)
        canvas.via2(tx, py)
        reach[net].append(py)
    for net, by, bx in buses:
        tx = trunk_x[net]
        canvas.rect("met2", array_right - 0.5, by - 0.2, tx + 0.2, by + 0.2)
        canvas.via2(tx, by)
        reach[net].append(by)

    # ------------------------------------------------------------------------
    # Spine trunks on met3, labelled where they are core ports
    # ------------------------------------------------------------------------

    height = max(array_top, 1.0 + len(otras) * (otra_h + 3.0)) + 1.0
    for net in trunk_nets:
        ys = reach[net] or [height / 2]
        lo, hi = min(ys) - 0.5, max(ys) + 0.5
        if net in core_ports and hi - lo < 4.0:
            hi = lo + 4.0
        tx = trunk_x[net]
        canvas.rect("met3", tx - TRUNK_WIDTH / 2, lo, tx + TRUNK_WIDTH / 2, hi)
        if net in core_ports:
            canvas.label("met3", net, tx, (lo + hi) / 2)

    width = otra_x + otra_w + 1.0
    canvas.rect("bound", 0, 0, width, height)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"{OUT.relative_to(ROOT)}: {width:.1f} x {height:.1f} um, {width * height / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
