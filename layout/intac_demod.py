#!/usr/bin/env python3
# ==============================================================================
# intac_demod.py   Drawn 4-path demodulator, from the kit's PCells
# ==============================================================================
"""Draw intac_demod and its driver cell with gdstk.

Writes build/gds/intac_bootdrv.gds and build/gds/intac_demod.gds (never
committed) and, with --png, doc/plots/intac_demod_layout.png.
"""

import argparse
import itertools
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as kdb      # noqa: E402
import sg13g2_pycell_lib      # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and datatype
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

_pcells = {}


def pcell(name, **params):
    """One kit PCell as a flat gdstk cell; parameters as strings ('0.5u')."""
    key = (name, tuple(sorted(params.items())))
    if key in _pcells:
        return _pcells[key]
    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"intac_demod.py: no PCell {name} in SG13_dev")
    static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
    static.flatten(True)
    label = f"{name}_{len(_pcells)}"
    static.name = label
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "device.gds"
        options = kdb.SaveLayoutOptions()
        options.add_cell(static.cell_index())
        layout.write(str(path), options)
        device = gdstk.read_gds(str(path)).cells
    device = next(c for c in device if c.name == label)
    _pcells[key] = device
    return device


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def pin(cell, layer, name, x0, y0, x1, y1):
    """Port label: pin shape and text on the metal, in the cell given."""
    number, _ = LAYER[layer]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT_DATATYPE))


def unlabelled(cell, name):
    """A copy without labels, for placing a drawn block inside another."""
    copy = cell.copy(name, deep_copy=False)
    copy.remove(*copy.labels)
    return copy


# ------------------------------------------------------------------------------
# Driver cell
# ------------------------------------------------------------------------------

DRIVER_WIDTH = 29.0
BOOST        = 6.0      # boost capacitor side, over the right-hand devices
STEP         = 0.9      # right terminal to the next origin, 0.63 um between stubs
RAIL         = 0.6      # rail height
PITCH        = 0.42     # stub columns and channel tracks
VIA          = 0.19
PAD          = 0.4      # via-stack pads, above minimum metal area
ROW_N        = 2.4      # NMOS active bottom
TRACK_0      = 3.55     # lowest channel track
WELL_GAP     = 1.8      # NW.b1
RESISTOR_X   = 2.0
RESISTOR_Y   = 1.55

# name, w, l, left net, gate, right net
NMOS_ROW = [
    ("xm21", "0.3u", "0.13u", "VSS", "ckb",   "ckd"),
    ("xm23", "0.3u", "0.13u", "VSS", "ckd",   "hold"),
    ("xm16", "0.3u", "0.13u", "VSS", "ckd",   "nq"),
    ("xm15", "0.3u", "0.13u", "nq",  "CK",    "lateb"),
    ("xm1",  "0.3u", "0.13u", "VSS", "CK",    "ckb"),
    ("xm13", "0.3u", "0.13u", "VSS", "ckb",   "cks"),
    ("xm19", "0.3u", "0.13u", "VSS", "lateb", "late"),
    ("xm22", "0.3u", "0.13u", "VSS", "late",  "hold"),
    ("xm9",  "0.3u", "0.13u", "G",   "VDD",   "gc"),
    ("xm10", "0.3u", "0.13u", "gc",  "ckb",   "gd"),
    ("xm26", "0.3u", "0.13u", "gd",  "hold",  "VSS"),
    ("xm27", "0.3u", "0.13u", "VSS", "hold",  "ns"),
    ("xm3",  "0.3u", "0.13u", "ns",  "hold",  "bot"),
    ("xm12", "0.3u", "0.13u", "bot", "late",  "S"),
    ("xm6",  "0.3u", "0.13u", "bot", "CK",    "pg"),
]
PMOS_VDD = [
    ("xm18", "0.3u", "0.13u", "VDD", "ckd",   "lateb"),
    ("xm25", "0.6u", "0.13u", "VDD", "ckd",   "nr"),
    ("xm24", "0.6u", "0.13u", "nr",  "late",  "hold"),
    ("xm17", "0.3u", "0.13u", "VDD", "CK",    "lateb"),
    ("xm2",  "0.3u", "0.13u", "VDD", "CK",    "ckb"),
    ("xm14", "0.3u", "0.13u", "VDD", "ckb",   "cks"),
    ("xm20", "0.3u", "0.13u", "VDD", "lateb", "late"),
]
PMOS_TOP = [
    ("xm4",  "0.3u",  "0.13u", "VDD", "G",  "top"),
    ("xm5",  "0.3u",  "0.13u", "top", "pg", "G"),
    ("xm8",  "0.15u", "0.5u",  "top", "G",  "pg"),
]

# nets joined beside their row, out of the channel
NMOS_LOCAL = {"nq", "gd", "gc", "ns"}
PMOS_LOCAL = {"nr"}


def span(cell, layer, x0, y0, x1, y1):
    rect(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def put(cell, device, x, y, rotation=0.0, mirror=False):
    for polygon in device.polygons:
        shape = polygon.copy()
        if mirror:
            shape.mirror((0, 0), (1, 0))
        if rotation:
            shape.rotate(rotation)
        shape.translate(x, y)
        cell.add(shape)


def extent(device, layer):
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == LAYER[layer]]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def mos(kind, w, l, x, y, flip, cell=None):
    """A MOS with its active bottom at y, drawn when a cell is given; flip turns its gate exit down."""
    device = pcell(kind, w=w, l=l, ng="1")
    metal = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                    for p in device.polygons if (p.layer, p.datatype) == LAYER["Metal1"]})
    _, _, active_right, top = extent(device, "Activ")
    gate = extent(device, "GatPoly")
    if cell is not None:
        put(cell, device, x, y + top if flip else y, mirror=flip)
    return {
        "left": x + metal[0], "right": x + metal[-1], "column": x + metal[0] - PITCH,
        "gate": (x + gate[0], x + gate[2]), "active_right": x + active_right,
        "bottom": y, "top": y + top, "middle": y + top / 2,
    }


def gate_contact(cell, device, up):
    """Poly jog from the gate to a contact one column left of the source; returns the contact y.

    The gate stub then never runs beside its own drain stub, whose Miller
    coupling kicked inverter outputs 0.13 V past VDD when the stubs were
    neighbours.
    """
    sign = 1 if up else -1
    edge = device["top"] if up else device["bottom"]
    column = device["column"]
    gate_x0, gate_x1 = device["gate"]
    span(cell, "GatPoly", gate_x0, edge, gate_x1, edge + sign * 0.31)
    span(cell, "GatPoly", column - 0.15, edge + sign * 0.18, gate_x1, edge + sign * 0.31)
    span(cell, "GatPoly", column - 0.15, edge + sign * 0.18, column + 0.15, edge + sign * 0.48)
    middle = edge + sign * 0.33
    centred(cell, "Cont", column, middle, 0.16, 0.16)
    return middle


def via_stack(cell, x, y, bottom, top):
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = metals.index(bottom), metals.index(top)
    for index in range(first, last):
        centred(cell, vias[index], x, y, VIA, VIA)
    for index in range(first + 1, last):
        centred(cell, metals[index], x, y, PAD, PAD)


def plate_via(cell, x, y):
    """Metal5 island, TopVia1 and TopMetal1 that reach a capacitor top plate."""
    centred(cell, "Metal5", x, y, 0.62, 0.62)
    centred(cell, "TopVia1", x, y, 0.42, 0.42)
    centred(cell, "TopMetal1", x, y, 1.64, 1.64)


def tap(cell, x, y, length, p_type):
    rect(cell, "Activ", x, y, x + length, y + 0.3)
    if p_type:
        rect(cell, "pSD", x - 0.03, y - 0.03, x + length + 0.03, y + 0.33)
    count = int((length - 0.3) // 0.34) + 1
    start = x + (length - (count * 0.34 - 0.18)) / 2
    for index in range(count):
        rect(cell, "Cont", start + index * 0.34, y + 0.07, start + index * 0.34 + 0.16, y + 0.23)


def track_extent(terminals):
    """Metal2 span of a channel net; a pin end stops at the pin, a via end gets its end cap."""
    low = min(terminals, key=lambda t: t[0])
    high = max(terminals, key=lambda t: t[0])
    return (low[0] - (0 if low[1] == "pin" else 0.15),
            high[0] + (0 if high[1] == "pin" else 0.15))


def assign_tracks(channel):
    """Left-edge packing of the channel nets; returns {net: track slot}.

    Every other slot is left empty, because side coupling at the minimum
    Metal2 space kicked late 0.16 V past VDD at every CK fall. The boosted
    nets lie at the ends of the channel, where their stubs are shortest:
    bot lowest, beside its NMOS, and pg and G highest.
    """
    def fits(row, low, high):
        return all(low >= taken_high + 0.25 or high <= taken_low - 0.25 for taken_low, taken_high in row)

    rows = [[track_extent(channel["bot"])], [track_extent(channel["bot"])]]
    tracks = {"bot": 0}
    ordinary = [net for net in channel if net not in ("bot", "pg", "G")]
    for net in sorted(ordinary, key=lambda n: track_extent(channel[n])[0]):
        low, high = track_extent(channel[net])
        index = next((i for i in range(1, len(rows)) if fits(rows[i], low, high)), len(rows))
        if index == len(rows):
            rows.append([])
        rows[index].append((low, high))
        tracks[net] = index
    tracks = order_rows(channel, tracks, len(rows))
    slots = {net: 0 if row == 0 else 2 * row - 1 for net, row in tracks.items()}
    slots["pg"] = 2 * len(rows) - 1
    slots["G"] = 2 * len(rows) + 1
    return slots


def order_rows(channel, tracks, count):
    """Permute the ordinary tracks for the least side coupling between switching nets.

    VDD and S are quiet neighbours. A gate beside its own output weighs
    four times, because the two move in opposite directions: CK beside ckb
    kicked ckb 0.17 V below VSS at every CK fall.
    """
    quiet = {"VDD", "S"}
    heavy = {frozenset((gate, terminal)) for row in NMOS_ROW + PMOS_VDD + PMOS_TOP
             for gate, terminal in ((row[4], row[3]), (row[4], row[5]))}
    content = {row: [net for net in tracks if tracks[net] == row] for row in range(1, count)}
    bot_low, bot_high = track_extent(channel["bot"])

    def coupling(row_a, row_b):
        cost = 0.0
        for a in content[row_a]:
            for b in content[row_b]:
                if a in quiet or b in quiet:
                    continue
                low_a, high_a = track_extent(channel[a])
                low_b, high_b = track_extent(channel[b])
                overlap = max(0.0, min(high_a, high_b) - max(low_a, low_b))
                cost += overlap * (4.0 if frozenset((a, b)) in heavy else 1.0)
        return cost

    def clear_of_bot(row):
        return all(track_extent(channel[net])[1] <= bot_low - 0.25 or track_extent(channel[net])[0] >= bot_high + 0.25
                   for net in content[row])

    pairs = {(a, b): coupling(a, b) for a in content for b in content if a != b}
    orders = (order for order in itertools.permutations(content) if clear_of_bot(order[0]))
    best = min(orders, key=lambda order: sum(pairs[order[i], order[i + 1]] for i in range(len(order) - 1)))
    position = {row: index + 1 for index, row in enumerate(best)}
    return {net: position.get(row, row) for net, row in tracks.items()}


def draw_bootdrv():
    """intac_bootdrv; returns the cell and its ports as {name: (layer, x, y)}."""
    cell = gdstk.Cell("intac_bootdrv")
    width = DRIVER_WIDTH
    channel = {}

    def join(net, x, kind, y=0.0):
        # kind: n (Metal1 stub from below), p (Metal3 stub from above), pin, stack
        channel.setdefault(net, []).append((x, kind, y))

    # Delay resistor below the NMOS row, its ckd end beside the ckd devices
    put(cell, pcell("rhigh", w="0.5u", l="26u"), RESISTOR_X, RESISTOR_Y, rotation=-math.pi / 2)
    head_y = RESISTOR_Y - 0.25
    ckd_x, cks_x = RESISTOR_X - 0.28, RESISTOR_X + 26.28
    join("cks", cks_x, "n", head_y)
    join("ckd", ckd_x, "n", head_y)

    # NMOS row
    nmos = []
    x = ckd_x + 0.69
    for name, w, l, left, gate, right in NMOS_ROW:
        device = mos("nmos", w, l, x, ROW_N, False, cell)
        device["nets"] = (left, gate, right)
        middle = gate_contact(cell, device, up=True)
        join(gate, device["column"], "n", middle - 0.13)
        for net, column in ((left, device["left"]), (right, device["right"])):
            if net == "VSS":
                span(cell, "Metal1", column - 0.08, RAIL - 0.01, column + 0.08, ROW_N + 0.1)
            elif net not in NMOS_LOCAL:
                join(net, column, "n", ROW_N)
        nmos.append(device)
        x = device["right"] + STEP

    for first, second in zip(nmos, nmos[1:]):
        net = first["nets"][2]
        if net in NMOS_LOCAL and second["nets"][0] == net:
            y = ROW_N - 0.45
            span(cell, "Metal1", first["right"] - 0.08, y - 0.08, first["right"] + 0.08, ROW_N + 0.1)
            span(cell, "Metal1", second["left"] - 0.08, y - 0.08, second["left"] + 0.08, ROW_N + 0.1)
            span(cell, "Metal1", first["right"] - 0.08, y - 0.08, second["left"] + 0.08, y + 0.08)

    # PMOS columns, before the row height is known
    plan = []
    x = 1.3
    for row in PMOS_VDD:
        plan.append((row, x))
        x = mos("pmos", row[1], row[2], x, 0, True)["right"] + STEP
    vdd_well = (1.3 - 0.31, mos("pmos", *PMOS_VDD[-1][1:3], plan[-1][1], 0, True)["active_right"] + 0.31)
    top_well_left = vdd_well[1] + WELL_GAP
    vdd_tie_x = (vdd_well[1] + top_well_left) / 2
    x = top_well_left + 0.31
    for row in PMOS_TOP:
        plan.append((row, x))
        x = mos("pmos", row[1], row[2], x, 0, True)["right"] + STEP
    for (name, w, l, left, gate, right), x0 in plan:
        device = mos("pmos", w, l, x0, 0, True)
        join(gate, device["column"], "p")
        for net, column in ((left, device["left"]), (right, device["right"])):
            if net not in ("VDD", "top") and net not in PMOS_LOCAL:
                join(net, column, "p")
    join("VDD", vdd_tie_x, "p")
    last = mos("pmos", *PMOS_TOP[-1][1:3], plan[-1][1], 0, True)

    # G rises in Metal3 to its pin at the top edge, beside the top-well group
    g_riser_x = last["right"] + 0.63
    join("G", g_riser_x, "riser")

    # capacitor columns
    top_stack_x = g_riser_x + 0.6
    boost_x = top_stack_x + 0.31 + 0.35 + 0.6           # MIM left edge
    bot_x = boost_x + 1.6
    delay_x = ckd_x + 0.31 + 0.35 + 0.6                  # MIM left edge
    join("bot", bot_x, "stack")

    # ports at the cell edges
    join("CK", 0.3, "pin")
    join("S", width - 0.3, "pin")

    tracks = assign_tracks(channel)
    track_y = {net: TRACK_0 + index * PITCH for net, index in tracks.items()}
    row_p = max(track_y.values()) + 1.05
    bar_y = row_p + 0.85
    height = round(row_p + 3.2, 1)

    # PMOS row
    pmos = []
    for (name, w, l, left, gate, right), x0 in plan:
        device = mos("pmos", w, l, x0, row_p, True, cell)
        device["nets"] = (left, gate, right)
        middle = gate_contact(cell, device, up=False)
        stacks = [(gate, device["column"], middle, -0.3)]
        for net, column in ((left, device["left"]), (right, device["right"])):
            if net == "VDD":
                span(cell, "Metal1", column - 0.08, row_p + 0.1, column + 0.08, height - RAIL + 0.01)
            elif net == "top":
                span(cell, "Metal1", column - 0.08, row_p + 0.1, column + 0.08, bar_y)
            elif net not in PMOS_LOCAL:
                stacks.append((net, column, device["middle"], 0.3))
        for net, column, y, reach in stacks:
            # Metal1 pad lengthened for M1.d
            span(cell, "Metal1", column - 0.105, y - 0.145 * (1 if reach > 0 else -1), column + 0.105, y + reach)
            centred(cell, "Via1", column, y, VIA, VIA)
            centred(cell, "Metal2", column, y, 0.2, 0.72)
            centred(cell, "Via2", column, y, VIA, VIA)
            span(cell, "Metal3", column - 0.1, y + 0.145, column + 0.1, track_y[net] - 0.145)
            centred(cell, "Via2", column, track_y[net], VIA, VIA)
        pmos.append(device)

    for first, second in zip(pmos, pmos[1:]):
        net = first["nets"][2]
        if net in PMOS_LOCAL and second["nets"][0] == net:
            y = max(first["top"], second["top"]) + 0.45
            span(cell, "Metal1", first["right"] - 0.08, row_p + 0.1, first["right"] + 0.08, y + 0.08)
            span(cell, "Metal1", second["left"] - 0.08, row_p + 0.1, second["left"] + 0.08, y + 0.08)
            span(cell, "Metal1", first["right"] - 0.08, y - 0.08, second["left"] + 0.08, y + 0.08)

    # Wells and ties
    # pSD bridges between PMOS neighbours, whose PCells leave 0.18 um gaps (pSD.b)
    for group in (pmos[:len(PMOS_VDD)], pmos[len(PMOS_VDD):]):
        for first, second in zip(group, group[1:]):
            rect(cell, "pSD", first["left"] - 0.33, row_p - 0.3, second["active_right"] + 0.18,
                 min(first["top"], second["top"]) + 0.3)
    rect(cell, "NWell", vdd_well[0], row_p - 0.31, vdd_well[1], height)
    tie_right = vdd_well[1] - 0.24 - 1.0
    for x0 in (1.3, (1.3 + tie_right) / 2, tie_right):
        tap(cell, x0, height - 0.55, 1.0, p_type=False)
    for x0 in (5.5, 10.0, 14.5, 19.0, 23.5, 27.0):
        tap(cell, x0, 0.15, 1.0, p_type=True)

    # top well, its tie under the bar that joins the top terminals
    bar_left = pmos[len(PMOS_VDD)]["right"]
    tie_left = bar_left + 0.2
    tie_length = pmos[-1]["left"] - 0.2 - tie_left
    tap(cell, tie_left, bar_y - 0.15, tie_length, p_type=False)
    top_well_right = max(pmos[-1]["active_right"] + 0.31, tie_left + tie_length + 0.24)
    rect(cell, "NWell", top_well_left, row_p - 0.31, top_well_right, bar_y + 0.15 + 0.24)
    span(cell, "Metal1", bar_left - 0.08, bar_y - 0.15, top_stack_x + 0.3, bar_y + 0.15)

    # VDD down to the channel for the cascode gate
    rail_y = height - RAIL / 2
    centred(cell, "Via1", vdd_tie_x, rail_y, VIA, VIA)
    centred(cell, "Metal2", vdd_tie_x, rail_y, PAD, PAD)
    centred(cell, "Via2", vdd_tie_x, rail_y, VIA, VIA)
    span(cell, "Metal3", vdd_tie_x - 0.1, rail_y + 0.145, vdd_tie_x + 0.1, track_y["VDD"] - 0.145)
    centred(cell, "Via2", vdd_tie_x, track_y["VDD"], VIA, VIA)

    # Channel
    for net, terminals in channel.items():
        y = track_y[net]
        low, high = track_extent(terminals)
        rect(cell, "Metal2", low, y - 0.1, high, y + 0.1)
        for x0, kind, y0 in terminals:
            if kind == "n":
                span(cell, "Metal1", x0 - 0.08, y0, x0 + 0.08, y + 0.145)
                centred(cell, "Metal1", x0, y, 0.21, 0.29)
                centred(cell, "Via1", x0, y, VIA, VIA)

    # Boost capacitor, top plate to the bar, bottom plate to the bot track
    boost_y = bar_y + 1.6 - BOOST
    put(cell, pcell("cmim", w=f"{BOOST}u", l=f"{BOOST}u"), boost_x, boost_y)
    via_stack(cell, top_stack_x, bar_y, "Metal1", "Metal5")
    plate_via(cell, top_stack_x, bar_y)
    rect(cell, "TopMetal1", top_stack_x - 0.82, bar_y - 0.82, boost_x + 1.6, bar_y + 0.82)
    via_stack(cell, bot_x, track_y["bot"], "Metal2", "Metal5")
    span(cell, "Metal5", bot_x - 0.31, track_y["bot"] - 0.31, bot_x + 0.31, boost_y - 0.6)

    # Delay capacitor, top plate to the ckd head, bottom plate to the VSS rail
    delay_stack_y = 2.6
    delay_y = delay_stack_y - 1.5
    put(cell, pcell("cmim", w="3u", l="3u"), delay_x, delay_y)
    centred(cell, "Metal1", ckd_x, delay_stack_y, 0.21, 0.29)
    via_stack(cell, ckd_x, delay_stack_y, "Metal1", "Metal5")
    plate_via(cell, ckd_x, delay_stack_y)
    rect(cell, "TopMetal1", ckd_x - 0.82, delay_stack_y - 0.82, delay_x + 1.5, delay_stack_y + 0.82)
    ground_x = delay_x + 0.5
    via_stack(cell, ground_x, RAIL / 2, "Metal1", "Metal5")
    span(cell, "Metal5", ground_x - 0.31, 0.05, ground_x + 0.31, delay_y - 0.6 + 0.1)

    # Rails and ports
    pin(cell, "Metal1", "VSS", 0, 0, width, RAIL)
    pin(cell, "Metal1", "VDD", 0, height - RAIL, width, height)
    ports = {"VSS": ("Metal1", width / 2, RAIL / 2), "VDD": ("Metal1", width / 2, height - RAIL / 2)}
    for name, x0, x1 in (("CK", 0.3, 0.8), ("S", width - 0.8, width - 0.3)):
        y = track_y[name]
        pin(cell, "Metal2", name, x0, y - 0.1, x1, y + 0.1)
        ports[name] = ("Metal2", round((x0 + x1) / 2, 3), round(y, 3))
    centred(cell, "Via2", g_riser_x, track_y["G"], VIA, VIA)
    span(cell, "Metal3", g_riser_x - 0.1, track_y["G"] - 0.145, g_riser_x + 0.1, rail_y + 0.145)
    centred(cell, "Via2", g_riser_x, rail_y, VIA, VIA)
    pin(cell, "Metal2", "G", g_riser_x - 0.25, rail_y - 0.25, g_riser_x + 0.25, rail_y + 0.25)
    ports["G"] = ("Metal2", round(g_riser_x, 3), round(rail_y, 3))
    return cell, ports


# ------------------------------------------------------------------------------
# Demodulator
# ------------------------------------------------------------------------------

# Capacitor array, upper-left quadrant of the 8 x 10 active units, outer corner
# first. Each entry also fixes three more units: its mirror across the vertical
# centre line carries the other line's net of the same path, and the point
# reflection carries the same net. The inner corner entry is the centre quad,
# which holds one unit each of P2, N2, N4 and P4.
QUADRANT = [
    ["D",  "P3", "P1", "N4", "P2"],
    ["P4", "N3", "N2", "N1", "N3"],
    ["P2", "N4", "N1", "P1", "N4"],
    ["N1", "N3", "N2", "N3", "*"],
]
CENTRE = {(3, 4): "P2", (3, 5): "N2", (4, 4): "N4", (4, 5): "P4"}

PATH_NET = {
    "P1": "cp1", "P2": "OUTAP", "P3": "cp3", "P4": "OUTAN",
    "N1": "cn1", "N2": "OUTBN", "N3": "cn3", "N4": "OUTBP",
}
PATHS = ["P1", "N1", "P2", "N2", "P3", "N3", "P4", "N4"]

UNIT   = 27.0      # cap_cmim pitch, Metal5 tiles abut
ROWS   = 10        # with the dummy ring
COLS   = 12
SLOT   = 4.5       # TopMetal2 strap pitch over a row
TRUNK  = 4.0       # TopMetal1 trunk pitch beside the array
RUN    = 4.0       # TopMetal2 run pitch under the array
RPITCH = 2.0       # rhigh segment pitch
GAP    = 3.0       # between driver copies, for the wires from ports on their side edges
EDGE   = 1.5       # a port this near a side edge leaves the driver sideways

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
          "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
# cut size, cut space, lower and upper metal pad sides
CUT    = {"Via1": (0.19, 0.22, 0.40, 0.40), "Via2": (0.19, 0.22, 0.40, 0.40),
          "Via3": (0.19, 0.22, 0.40, 0.40), "Via4": (0.19, 0.22, 0.40, 0.62),
          "TopVia1": (0.42, 0.42, 0.62, 1.64), "TopVia2": (0.90, 1.06, 2.00, 2.00)}


def snap(value):
    return round(value / 0.005) * 0.005


def centred(cell, layer, cx, cy, width, height):
    """Rectangle by its centre, on the 5 nm grid."""
    rect(cell, layer, snap(cx - width / 2), snap(cy - height / 2), snap(cx + width / 2), snap(cy + height / 2))


def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire between two centre points."""
    half = width / 2
    rect(cell, layer, snap(min(x0, x1) - half), snap(min(y0, y1) - half),
         snap(max(x0, x1) + half), snap(max(y0, y1) + half))


def stack(cell, lower, upper, cx, cy):
    """Single-cut vias with their pads from metal lower up to metal upper."""
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via = VIAS[metal]
        size, _, below, above = CUT[via]
        centred(cell, metal, cx, cy, below, below)
        centred(cell, via, cx, cy, size, size)
        centred(cell, METALS[METALS.index(metal) + 1], cx, cy, above, above)


_devices = {}


def device(name, **params):
    """A kit PCell without its labels, one copy per parameter set."""
    key = (name, tuple(sorted(params.items())))
    if key not in _devices:
        _devices[key] = unlabelled(pcell(name, **params), f"{name}_{len(_devices)}_dev")
    return _devices[key]


def place(cell, part, x, y, rotation=0, mirror=False):
    cell.add(gdstk.Reference(part, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))


def unit_map():
    """Array of net names by (row, column), row 0 at the bottom, with D for dummies."""
    grid = [["D"] * COLS for _ in range(ROWS)]
    flip = {"P": "N", "N": "P"}
    for r, line in enumerate(QUADRANT):
        for c, entry in enumerate(line):
            if entry in ("D", "*"):
                continue
            other = flip[entry[0]] + entry[1]
            top, bottom, left, right = 8 - r, 1 + r, 1 + c, 10 - c
            grid[top][left] = entry
            grid[top][right] = other
            grid[bottom][left] = other
            grid[bottom][right] = entry
    for (r, c), entry in CENTRE.items():
        grid[8 - r][1 + c] = entry
    return grid


def centroids(grid):
    """Offset of each path's centroid from the array centre, in um."""
    result = {}
    for name in PATHS:
        cells = [(c, r) for r in range(ROWS) for c in range(COLS) if grid[r][c] == name]
        x = sum(c for c, _ in cells) / len(cells) - (COLS - 1) / 2
        y = sum(r for _, r in cells) / len(cells) - (ROWS - 1) / 2
        result[name] = (len(cells), x * UNIT, y * UNIT)
    return result


def draw_caps(top, x0, y0, runs, shields):
    """Path capacitor array with its straps, trunks, and the runs and shields below it."""
    grid = unit_map()
    unit = device("cmim", w="25.8u", l="25.8u")
    width, height = COLS * UNIT, ROWS * UNIT

    # units and Metal5 plane
    for r in range(ROWS):
        for c in range(COLS):
            place(top, unit, x0 + c * UNIT + 0.6, y0 + r * UNIT + 0.6)
    rect(top, "Metal5", x0 - 5.0, y0, x0 + width + 5.0, y0 + height)

    # trunk order outward from the array
    left = ["VSS"] + [PATH_NET[name] for name in PATHS]
    right = ["VSS"] + [PATH_NET[("N" if name[0] == "P" else "P") + name[1]] for name in PATHS]
    trunk_x = {}
    for side, order in (("left", left), ("right", right)):
        for index, net in enumerate(order):
            offset = 3.0 + TRUNK * index
            trunk_x[side, net] = x0 - offset if side == "left" else x0 + width + offset

    # TopMetal2 straps over each half row, VSS in the lowest slot
    for r in range(ROWS):
        cy = y0 + r * UNIT + 13.5
        if r in (0, ROWS - 1):
            wire(top, "TopMetal2", trunk_x["left", "VSS"], cy, trunk_x["right", "VSS"], cy, 2.0)
            for c in range(COLS):
                for dx in (-1.0, 1.0):
                    centred(top, "TopVia2", x0 + c * UNIT + 13.5 + dx, cy, 0.9, 0.9)
            for side in ("left", "right"):
                centred(top, "TopVia2", trunk_x[side, "VSS"], cy, 0.9, 0.9)
            continue
        for side, columns in (("left", range(0, COLS // 2)), ("right", range(COLS - 1, COLS // 2 - 1, -1))):
            nets = ["VSS"]
            for c in columns:
                net = "VSS" if grid[r][c] == "D" else PATH_NET[grid[r][c]]
                if net not in nets:
                    nets.append(net)
            for slot, net in enumerate(nets):
                sy = cy + (slot - 2) * SLOT
                inner = [c for c in columns if ("VSS" if grid[r][c] == "D" else PATH_NET[grid[r][c]]) == net]
                ux = [x0 + c * UNIT + 13.5 for c in inner]
                end = max(ux) + 2.0 if side == "left" else min(ux) - 2.0
                start = trunk_x[side, net]
                wire(top, "TopMetal2", start + (-1.0 if side == "left" else 1.0), sy, end, sy, 2.0)
                for x in ux:
                    for dx in (-1.0, 1.0):
                        centred(top, "TopVia2", x + dx, sy, 0.9, 0.9)
                centred(top, "TopVia2", start, sy, 0.9, 0.9)

    # TopMetal1 trunks, VSS dropped onto the plane
    for side, order in (("left", left), ("right", right)):
        for net in order:
            x = trunk_x[side, net]
            bottom = min(shields) if net == "VSS" else runs[net]
            wire(top, "TopMetal1", x, bottom, x, y0 + height - 2.0, 2.0)
            if net == "VSS":
                for step in range(1, int(height // 10)):
                    centred(top, "TopVia1", x, y0 + step * 10.0, 0.42, 0.42)
                for y in shields:
                    centred(top, "TopVia2", x, y, 0.9, 0.9)
            else:
                centred(top, "TopVia2", x, runs[net], 0.9, 0.9)

    # TopMetal2 runs under the array, left trunk to right trunk
    for net, y in runs.items():
        wire(top, "TopMetal2", trunk_x["left", net] - 1.0, y, trunk_x["right", net] + 1.0, y, 2.0)
    for y in shields:
        wire(top, "TopMetal2", trunk_x["left", "VSS"] - 1.0, y, trunk_x["right", "VSS"] + 1.0, y, 2.0)


def draw_resistors(top, x0, y0):
    """Eight rhigh segments, P and N interleaved; returns the end points by net."""
    segment = device("rhigh", w="0.5u", l="78u")
    order = ["P1", "N1", "P2", "N2", "P3", "N3", "P4", "N4"]
    ends = {}
    for index, name in enumerate(order):
        x = x0 + index * RPITCH
        place(top, segment, x, y0)
        ends[name] = (x + 0.25, y0 - 0.28, y0 + 78.28)

    # series links, P on the inner track and N on the outer
    for line, depth in (("P", 1.0), ("N", 2.0)):
        for first, second, side in ((1, 2, "top"), (2, 3, "bottom"), (3, 4, "top")):
            xa, lo, hi = ends[f"{line}{first}"]
            xb, _, _ = ends[f"{line}{second}"]
            y = hi + depth if side == "top" else lo - depth
            edge = hi if side == "top" else lo
            for x in (xa, xb):
                wire(top, "Metal1", x, edge, x, y, 0.3)
                stack(top, "Metal1", "Metal2", x, y)
            wire(top, "Metal2", xa, y, xb, y, 0.3)
    return ends


def draw_switch(top, gate_x, y):
    """One sg13_lv_nmos switch, gate contact below; returns gate, source and drain via points."""
    switch = device("nmos", w="0.5u", l="0.13u")
    x = gate_x - 0.405
    place(top, switch, x, y)

    # gate
    rect(top, "GatPoly", snap(gate_x - 0.065), snap(y - 0.55), snap(gate_x + 0.065), snap(y - 0.15))
    centred(top, "GatPoly", gate_x, y - 0.72, 0.34, 0.34)
    centred(top, "Cont", gate_x, y - 0.72, 0.16, 0.16)
    rect(top, "Metal1", snap(gate_x - 0.2), snap(y - 1.5), snap(gate_x + 0.2), snap(y - 0.5))
    gate = (gate_x, y - 1.3)
    stack(top, "Metal1", "Metal2", *gate)

    # source to the left, drain to the right
    rect(top, "Metal1", x + 0.07, y, x + 0.23, y + 1.3)
    rect(top, "Metal1", x - 1.3, y + 0.9, x + 0.23, y + 1.3)
    rect(top, "Metal1", x + 0.58, y, x + 0.74, y + 1.3)
    rect(top, "Metal1", x + 0.58, y + 0.9, x + 2.1, y + 1.3)
    source = (snap(x - 1.0), y + 1.1)
    drain = (snap(x + 1.8), y + 1.1)
    stack(top, "Metal1", "Metal2", *source)
    stack(top, "Metal1", "Metal2", *drain)
    return gate, source, drain


def draw_demod(bootdrv, ports):
    """intac_demod around eight unlabelled copies of the driver cell."""
    top = gdstk.Cell("intac_demod")
    driver = unlabelled(bootdrv, "intac_bootdrv")
    (bx0, by0), (bx1, by1) = bootdrv.bounding_box()
    drv_w, drv_h = bx1 - bx0, by1 - by0

    # driver row orientation, G toward the switches
    flip = ports["G"][2] < drv_h / 2

    def port(name, base_x, base_y):
        _, px, py = ports[name]
        return base_x + px, base_y + (drv_h - py if flip else py)

    # floor plan
    res_x0 = 30.0
    array_x0 = res_x0 + 56.0
    pitch = drv_w + GAP
    row_x0 = snap(array_x0 + (COLS * UNIT - 8 * pitch + GAP) / 2)
    row_y0 = 8.0
    row_x1, row_top = row_x0 + 8 * pitch - GAP, row_y0 + drv_h
    switch_y = row_top + 3.0
    tap_y = switch_y + 2.2
    bus_y = {"busp": switch_y + 3.8, "busn": switch_y + 4.8}
    far_bus_y = {"busp": row_y0 - 3.0, "busn": row_y0 - 4.0}
    stack_y = switch_y + 7.0
    # each P and N pair of runs between VSS shields, so the two lines see alike neighbours
    order = []
    for k in range(4):
        order += ["VSS", PATH_NET[PATHS[2 * k]], PATH_NET[PATHS[2 * k + 1]]]
    order.append("VSS")
    levels = [stack_y + 4.0 + RUN * index for index in range(len(order))]
    runs = {net: y for net, y in zip(order, levels) if net != "VSS"}
    shields = [y for net, y in zip(order, levels) if net == "VSS"]
    array_y0 = levels[-1] + 4.0
    res_y0 = bus_y["busn"] + 3.5
    tie_x = row_x0 - 2.5

    # drivers, P and N of a path side by side
    bases = []
    for index, name in enumerate(PATHS):
        bx = row_x0 + index * pitch - bx0
        by = row_y0 - by0
        if flip:
            place(top, driver, bx, by + drv_h + 2 * by0, mirror=True)
        else:
            place(top, driver, bx, by)
        bases.append((name, bx, by))

    def leave(name, base_x, base_y):
        """Where a port's vertical wire starts: beside the cell for a port on a side edge."""
        x, y = port(name, base_x, base_y)
        local = x - base_x
        if local < EDGE or local > drv_w - EDGE:
            beside = base_x - 0.8 if local < EDGE else base_x + drv_w + 0.8
            wire(top, "Metal2", x, y, beside, y, 0.2)
            return beside, y, True
        return x, y, False

    # rails bridged across the gaps
    for _, bx, by in bases[:-1]:
        for rail in ("VSS", "VDD"):
            _, _, ry = ports[rail]
            ry = row_y0 + (drv_h - ry if flip else ry)
            wire(top, "Metal1", bx + drv_w, ry, bx + pitch, ry, 0.6)

    # supply rails
    _, _, vss_y = ports["VSS"]
    _, _, vdd_y = ports["VDD"]
    vss_y = row_y0 + (drv_h - vss_y if flip else vss_y)
    vdd_y = row_y0 + (drv_h - vdd_y if flip else vdd_y)
    wire(top, "Metal1", tie_x, vss_y, row_x0, vss_y, 0.6)
    wire(top, "Metal1", row_x1, vdd_y, row_x1 + 6.0, vdd_y, 0.6)
    pin(top, "Metal1", "VDDD", row_x1 + 3.0, vdd_y - 0.3, row_x1 + 6.0, vdd_y + 0.3)
    pin(top, "Metal1", "VSS", tie_x - 0.4, vss_y - 3.0, tie_x + 0.4, vss_y - 0.3)
    wire(top, "Metal1", tie_x, vss_y - 3.0, tie_x, tap_y, 0.8)

    # substrate ties along the switch row and both sides of the resistors
    row_tap = device("ptap1", w="0.5u", l=f"{snap(row_x1 - tie_x):.3f}u")
    place(top, row_tap, row_x1 + 0.5, tap_y - 0.25, rotation=math.pi / 2)
    wire(top, "Metal1", tie_x, tap_y, row_x1 + 0.5, tap_y, 0.4)
    column_tap = device("ptap1", w="0.5u", l="80u")
    for x in (res_x0 - 3.0, res_x0 + 7 * RPITCH + 3.0):
        place(top, column_tap, x, res_y0 - 1.0)
        wire(top, "Metal1", x + 0.25, vss_y - 1.0, x + 0.25, res_y0 + 79.0, 0.4)
    wire(top, "Metal1", res_x0 - 2.75, vss_y - 1.0, tie_x, vss_y - 1.0, 0.4)

    # Metal5 plane to the VSS rail
    wire(top, "Metal5", tie_x, vss_y, tie_x, array_y0 + 2.0, 2.0)
    for y in (vss_y - 1.0, tap_y):
        stack(top, "Metal1", "Metal5", tie_x, y)

    # switches, buses and phases
    for name, bx, by in bases:
        gx, gy = port("G", bx, by)
        gate, source, drain = draw_switch(top, gx, switch_y)
        wire(top, "Metal2", gx, gy, gx, gate[1], 0.3)

        bus = "busp" if name[0] == "P" else "busn"
        wire(top, "Metal2", source[0], source[1], source[0], bus_y[bus], 0.3)
        stack(top, "Metal2", "Metal3", source[0], bus_y[bus])
        sx, sy, beside = leave("S", bx, by)
        far = far_bus_y[bus] if sy < row_y0 + drv_h / 2 and not beside else bus_y[bus]
        wire(top, "Metal2", sx, sy, sx, far, 0.3)
        stack(top, "Metal2", "Metal3", sx, far)

        net = PATH_NET[name]
        wire(top, "Metal2", drain[0], drain[1], drain[0], stack_y, 0.3)
        stack(top, "Metal2", "TopMetal1", drain[0], stack_y)
        wire(top, "TopMetal1", drain[0], stack_y, drain[0], runs[net], 2.0)
        centred(top, "TopVia2", drain[0], runs[net], 0.9, 0.9)
        if not net.startswith("c"):
            pin(top, "TopMetal1", net, snap(drain[0] - 0.82), snap(stack_y + 1.0), snap(drain[0] + 0.82), snap(stack_y + 3.0))

    # line resistors into the buses
    ends = draw_resistors(top, res_x0, res_y0)
    for bus, name in (("busp", "P4"), ("busn", "N4")):
        x, lo, _ = ends[name]
        wire(top, "Metal1", x, lo, x, bus_y[bus], 0.3)
        stack(top, "Metal1", "Metal3", x, bus_y[bus])
        wire(top, "Metal3", x, bus_y[bus], row_x1 + 3.0, bus_y[bus], 0.4)

    # S ports below the row join the buses past the row end
    _, s_x, _ = ports["S"]
    if port("S", *bases[0][1:])[1] < row_y0 + drv_h / 2 and EDGE <= s_x <= drv_w - EDGE:
        for bus, x in (("busp", row_x1 + 2.0), ("busn", row_x1 + 3.0)):
            wire(top, "Metal3", row_x0, far_bus_y[bus], x, far_bus_y[bus], 0.4)
            stack(top, "Metal2", "Metal3", x, far_bus_y[bus])
            stack(top, "Metal2", "Metal3", x, bus_y[bus])
            wire(top, "Metal2", x, far_bus_y[bus], x, bus_y[bus], 0.3)
    for port_name, name in (("INP", "P1"), ("INN", "N1")):
        x, lo, _ = ends[name]
        wire(top, "Metal1", x, lo, x, lo - 5.0, 0.3)
        pin(top, "Metal1", port_name, snap(x - 0.15), snap(lo - 5.0), snap(x + 0.15), snap(lo - 4.0))

    # phases, one M3 track shared by the pair of a path
    for k in range(4):
        pair = bases[2 * k:2 * k + 2]
        xs = []
        for _, bx, by in pair:
            cx, cy, beside = leave("CK", bx, by)
            ck_y = row_top + 1.0 if cy > row_y0 + drv_h / 2 and not beside else row_y0 - 2.0
            wire(top, "Metal2", cx, cy, cx, ck_y, 0.3)
            stack(top, "Metal2", "Metal3", cx, ck_y)
            xs.append(cx)
        wire(top, "Metal3", xs[0], ck_y, xs[1], ck_y, 0.4)
        mid = (xs[0] + xs[1]) / 2
        pin(top, "Metal3", f"PH{k + 1}", snap(mid - 1.0), snap(ck_y - 0.2), snap(mid + 1.0), snap(ck_y + 0.2))

    draw_caps(top, array_x0, array_y0, runs, shields)
    return top


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def render(gds, png):
    """Plot of the top cell with the kit's layer colours."""
    sys.path.insert(0, str(ROOT / "tools"))
    from layout_png import render as render_png
    render_png(gds, png, "Generated by layout/intac_demod.py --png from build/gds/intac_demod.gds")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--png", action="store_true")
    args = parser.parse_args()
    out = Path(args.out)

    bootdrv, ports = draw_bootdrv()
    write(bootdrv, out / "intac_bootdrv.gds")
    demod = draw_demod(bootdrv, ports)
    write(demod, out / "intac_demod.gds")
    if args.png:
        render(out / "intac_demod.gds", ROOT / "doc" / "plots" / "intac_demod_layout.png")


if __name__ == "__main__":
    main()
