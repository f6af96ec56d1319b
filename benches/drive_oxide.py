#!/usr/bin/env python3
# ==============================================================================
# drive_oxide.py   Writes the oxide checks of benches/drive.sp
# ==============================================================================
"""Flatten drive.sp down to its MOS devices and write, between the marker
lines of the deck, one check per gate-to-drain, gate-to-source and
gate-to-bulk pair of every device.

Run from the project root after any change to the driver, the chopper or the
bench:  python3 benches/drive_oxide.py
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "drive.sp"
BLOCKS = [ROOT / "spice" / "intac_bootdrv.sp", ROOT / "spice" / "intac_chopdrv.sp",
          ROOT / "spice" / "intac_chopper.sp"]
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
BEGIN = "* ---- oxide checks, written by benches/drive_oxide.py, do not edit ----"
END = "* ---- end of oxide checks ----"
GROUND = {"0", "gnd"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Return ({subckt: (ports, instances)}, top-level instances)."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
            continue
        if head == ".ends":
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if head.startswith("x"):
            nodes_model = [w for w in words[1:] if "=" not in w]
            instance = (words[0].lower(), [n.lower() for n in nodes_model[:-1]],
                        nodes_model[-1].lower())
            (current[2] if current else top).append(instance)
    return subckts, top


def flatten(subckts, instances, prefix, mapping, devices):
    for name, nodes, model in instances:
        if model in MOS_MODELS:
            drain, gate, source, bulk = (mapping(n) for n in nodes[:4])
            devices.append((prefix + name, drain, gate, source, bulk))
        elif model in subckts:
            ports, body = subckts[model]
            outer = {p.lower(): mapping(n) for p, n in zip(ports, nodes)}
            path = prefix + name + "."

            def inner(node, outer=outer, path=path):
                node = node.lower()
                if node in outer:
                    return outer[node]
                return "0" if node in GROUND else path + node

            flatten(subckts, body, path, inner, devices)


def top_node(node):
    node = node.lower()
    return "0" if node in GROUND else node


def difference(a, b):
    if a == b:
        return None
    if b == "0":
        return f"v({a})"
    if a == "0":
        return f"v({b})"
    return f"v({a}) - v({b})"


def checks(devices):
    groups = ("vox_driver", "vox_switch", "vox_bulk")
    lines = [BEGIN]
    for group in groups:
        lines += [f"let {group} = 0", f"set {group}_at = none"]
    for name, drain, gate, source, bulk in devices:
        for label, other in (("gd", drain), ("gs", source), ("gb", bulk)):
            term = difference(gate, other)
            if term is None:
                continue
            if ".xd" in name:
                group = "vox_driver"
            elif label == "gb":
                group = "vox_bulk"
            else:
                group = "vox_switch"
            lines += [f"let t = vecmax(abs({term}))",
                      f"if t > {group}",
                      f"  let {group} = t",
                      f"  set {group}_at = {name}.{label}",
                      "end"]
    lines.append(END)
    return lines


def main():
    subckts = {}
    for path in BLOCKS:
        subckts.update(parse(path.read_text())[0])
    deck = DECK.read_text()
    bench_subckts, top = parse(deck)
    subckts.update(bench_subckts)
    devices = []
    flatten(subckts, top, "", top_node, devices)
    if not devices:
        sys.exit("drive_oxide: no MOS device found")
    lines = deck.splitlines()
    try:
        start, stop = lines.index(BEGIN), lines.index(END)
    except ValueError:
        sys.exit("drive_oxide: marker lines missing in " + str(DECK))
    lines[start:stop + 1] = checks(devices)
    DECK.write_text("\n".join(lines) + "\n")
    print(f"drive_oxide: {len(devices)} devices checked")


if __name__ == "__main__":
    main()
