#!/usr/bin/env python3
# ==============================================================================
# area_estimate.py   Area estimate of the undrawn INTAC blocks
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Drawing allowances
# ------------------------------------------------------------------------------
# Each device is grown by the spacing that the drawn demodulator and driver
# needed around the same kind of device. An undrawn block is then scaled by
# the ratio of drawn area to device area of the drawn blocks, which holds
# their dummies, wells, taps and wiring.
MIM_MARGIN_UM    = 1.2      # plate to plate, both sides together
RHIGH_PITCH_UM   = 1.4      # 0.5 um line at its drawn pitch
RHIGH_END_UM2    = 6.0      # contact heads of one resistor
MOS_GROW_W_UM    = 1.0      # source and drain contacts across the fingers
MOS_GROW_L_UM    = 0.9      # per finger, contacts and gate spacing

NUMBER = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def value(text, params):
    text = text.strip("{}")
    if text in params:
        return params[text]
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        return float(number) * 1e6
    return float(number) * SCALE[suffix[:1]]


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def read_subcircuits(folder):
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and current is not None and current["lines"]:
                current["lines"][-1] += " " + line[1:]
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                defaults = {}
                ports = []
                for word in words[2:]:
                    if "=" in word:
                        key, text = word.split("=", 1)
                        defaults[key] = text
                    else:
                        ports.append(word)
                current = {"ports": ports, "defaults": defaults, "lines": []}
                subcircuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(line)
    return subcircuits


def device_area(words, params):
    keys = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    model = nodes[-1]
    count = value(keys.get("m", "1"), params)

    if model == "cap_cmim":
        width = value(keys["w"], params) * 1e6
        length = value(keys["l"], params) * 1e6
        return "mim", count * (width + MIM_MARGIN_UM) * (length + MIM_MARGIN_UM)
    if model == "rhigh":
        length = value(keys["l"], params) * 1e6
        return "rhigh", count * (length * RHIGH_PITCH_UM + RHIGH_END_UM2)
    if model.startswith("sg13_lv_"):
        width = value(keys["w"], params) * 1e6
        length = value(keys["l"], params) * 1e6
        fingers = value(keys.get("ng", "1"), params)
        return "mos", count * (width + MOS_GROW_W_UM * fingers) * (length + MOS_GROW_L_UM) * 1.0
    if model in ("cparasitic",):
        return None, 0.0
    return "cell", model


def flatten(name, subcircuits, overrides=None, totals=None):
    totals = totals if totals is not None else {"mim": 0.0, "rhigh": 0.0, "mos": 0.0}
    block = subcircuits[name]
    params = {key: value(text, {}) for key, text in block["defaults"].items()}
    params.update(overrides or {})

    for line in block["lines"]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        kind, area = device_area(words, params)
        if kind is None:
            continue
        if kind == "cell":
            if area not in subcircuits:
                raise KeyError(f"{name}: no subcircuit {area}")
            keys = {k: value(t, params) for k, t in (w.split("=", 1) for w in words if "=" in w)}
            flatten(area, subcircuits, keys, totals)
        else:
            totals[kind] += area
    return totals


def drawn_area(cell, path):
    import gdstk

    library = gdstk.read_gds(path)
    cells = {top.name: top for top in library.top_level()}
    if cell not in cells:
        raise KeyError(f"{path}: no top cell {cell}")
    (x0, y0), (x1, y1) = cells[cell].bounding_box()
    return (x1 - x0) * (y1 - y0)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="INTAC area estimate")
    parser.add_argument("--spice", default=ROOT / "spice")
    parser.add_argument("--gds", action="append", default=[], metavar="CELL=GDS",
                        help="a drawn block and its layout")
    parser.add_argument("--clkgen", type=float, required=True, help="routed clock generator area, um2")
    args = parser.parse_args()

    subcircuits = read_subcircuits(args.spice)
    drawn = {}
    for entry in args.gds:
        cell, path = entry.split("=", 1)
        drawn[cell] = drawn_area(cell, path)
    blocks = ["intac_bias", "intac_chopper", "intac_gainstage", "intac_demod"]

    if not drawn:
        print("area_estimate: no drawn block to scale by", file=sys.stderr)
        return 1
    device_totals = {block: flatten(block, subcircuits) for block in blocks}
    ratios = [drawn[block] / sum(device_totals[block].values()) for block in drawn]
    factor = sum(ratios) / len(ratios)
    print(f"drawn to device area ratio = {factor:.2f}")

    rows = []
    for block in blocks:
        totals = device_totals[block]
        estimate = sum(totals.values()) * factor
        rows.append((block, totals, estimate, drawn.get(block)))

    print(f"{'block':18s} {'MIM':>9s} {'rhigh':>9s} {'MOS':>9s} {'estimate':>10s} {'drawn':>10s}  (um2)")
    total = 0.0
    for block, totals, estimate, measured in rows:
        used = measured if measured is not None else estimate
        total += used
        shown = f"{measured:10.0f}" if measured is not None else f"{'-':>10s}"
        print(f"{block:18s} {totals['mim']:9.0f} {totals['rhigh']:9.0f} {totals['mos']:9.0f} "
              f"{estimate:10.0f} {shown}")
    total += args.clkgen
    print(f"{'intac_clkgen':18s} {'':9s} {'':9s} {'':9s} {'':10s} {args.clkgen:10.0f}")
    print(f"ip_area_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
