# ==============================================================================
# oxide.py   Gate-oxide voltage of every driver and switch device
# ==============================================================================
"""python3 -m meas.oxide [FOLDER]: the drive bench's oxide figure.

FOLDER (default $SIGNOFF_DIR) holds the deck as it ran (run.sp, with the
files it includes) and the record oxide.dat of every MOS terminal node.
"""

import functools
import os
import pathlib
import re
import sys

import numpy as np

from .records import RecordError, load

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"

DECK = "run.sp"
RECORD = "oxide.dat"
GROUND = {"0", "gnd"}
SHOWN = 8
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_PASSIVES = {"rhigh", "rppd", "rsil", "cap_cmim", "cparasitic"}

# Kit logic cells only stand in the bench as stimulus, so their devices are
# not the IP's and are not judged.
STIMULUS_CELL = re.compile(r"sg13g2_\w+$")

OTHER_ELEMENTS = set("rclkvieghfbd")
DOT_IGNORED = {".param", ".csparam", ".option", ".options", ".ic", ".nodeset",
               ".temp", ".lib", ".end", ".title"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A netlist line the device list cannot be read from."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(path, kit_root):
    """Joined, comment-free lines of a deck and the project files it includes."""
    lines, control = [], False
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = re.sub(r"\s\$.*", "", raw).strip()
        if line_number == 1 and path.name == DECK or not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path.name}:{line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        elif word in (".include", ".inc"):
            name = text.split(None, 1)[1].strip().strip("'\"")
            included = (path.parent / name).resolve()
            if kit_root not in included.parents:
                lines += logical_lines(included, kit_root)
        else:
            lines.append((f"{path.name}:{line_number}", text))
    return lines


def read_netlist(path, kit_root):
    """Subcircuits {name: (ports, elements)} and the top-level elements."""
    subckts, top, current = {}, [], None
    for where, text in logical_lines(path, kit_root):
        words = text.lower().split()
        head = words[0]
        if head == ".subckt":
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subckts[current[0]] = current[1:]
            current = None
        elif head in DOT_IGNORED:
            continue
        elif head[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            element = (head, nodes[:-1], nodes[-1], params)
            (current[2] if current else top).append(element)
        elif head[0] not in OTHER_ELEMENTS:
            raise NetlistError(f"{where}: line not understood: {text[:60]}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subckts, top


def flatten(subckts, elements, prefix="", mapping=None, devices=None):
    """MOS devices as (name, kind, length, drain, gate, source, bulk), nodes flattened."""
    devices = [] if devices is None else devices
    mapping = mapping or (lambda node: "0" if node in GROUND else node)
    for name, nodes, model, params in elements:
        path = prefix + name
        if model in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS needs four nodes")
            length = number(params.get("l", ""))
            devices.append((path, MOS[model], length) + tuple(mapping(n) for n in nodes))
        elif model in KIT_PASSIVES or STIMULUS_CELL.match(model):
            continue
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            outer = {port: mapping(node) for port, node in zip(ports, nodes)}

            def inner(node, outer=outer, path=path):
                if node in outer:
                    return outer[node]
                return "0" if node in GROUND else f"{path}.{node}"

            flatten(subckts, body, path + ".", inner, devices)
        else:
            raise NetlistError(f"{path}: no subcircuit {model}")
    return devices


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def threshold(kind, process, length):
    """Threshold magnitude from the gm/ID table at the nearest length not above the device's."""
    tables = {}
    for path in TABLES.glob(f"sg13_lv_{kind}_{process}_L*.csv"):
        tables[float(path.stem.rsplit("_L", 1)[1]) * 1e-6] = path
    shorter = [table_length for table_length in tables if table_length <= length * (1 + 1e-6)]
    if not shorter:
        raise RecordError(f"no gm/ID table for sg13_lv_{kind} at {process}, L <= {length:.3g} m")
    data = np.loadtxt(tables[max(shorter)], delimiter=",", comments="#", ndmin=2)
    return float(np.max(np.abs(data[:, 6])))


# ------------------------------------------------------------------------------
# Oxide voltage
# ------------------------------------------------------------------------------

def oxide(devices, record, process):
    """Per device, the peak oxide voltage and the peak gate-to-bulk with a channel.

    Each peak is (volts, device, terminal pair, time). The channel is taken with
    its polarity, so a gate in accumulation still counts its gate-to-bulk.
    """
    stress, conducting = [], []
    zero = np.zeros_like(record.time)
    for name, kind, length, *nodes in devices:
        drain, gate, source, bulk = (zero if n == "0" else record[n] for n in nodes)
        sign = 1.0 if kind == "nmos" else -1.0
        vth = threshold(kind, process, length)
        vgs, vgd, vgb = gate - source, gate - drain, gate - bulk
        channel = (sign * vgs > vth) | (sign * vgd > vth)
        pairs = {"gs": np.abs(vgs), "gd": np.abs(vgd), "gb": np.where(channel, 0.0, np.abs(vgb))}
        for pair, values in pairs.items():
            at = int(np.argmax(values))
            stress.append((float(values[at]), name, pair, float(record.time[at])))
        bulk_on = np.where(channel, np.abs(vgb), 0.0)
        at = int(np.argmax(bulk_on))
        conducting.append((float(bulk_on[at]), name, "gb", float(record.time[at])))
    return sorted(stress, reverse=True), sorted(conducting, reverse=True)


def measure(folder, process):
    kit_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    deck = folder / DECK
    if not deck.is_file():
        raise RecordError(f"deck {deck} is missing")
    try:
        devices = flatten(*read_netlist(deck, kit_root))
    except (NetlistError, OSError) as error:
        raise RecordError(f"netlist: {error}") from error
    if not devices:
        raise RecordError("no MOS device found in the netlist")
    nodes = sorted({n for device in devices for n in device[3:] if n != "0"})
    record = load(folder / RECORD, nodes, uniform=False)
    return oxide(devices, record, process), len(devices)


def main(arguments):
    folder = pathlib.Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    missing = [name for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD") if name not in os.environ]
    if missing:
        print(f"oxide: refused: {' and '.join(missing)} not set", file=sys.stderr)
        return 1
    process, vdd = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"])
    try:
        (stress, conducting), count = measure(folder, process)
    except RecordError as error:
        print(f"oxide: refused: {error}", file=sys.stderr)
        return 1
    print(f"vox_per_vdd = {stress[0][0] / vdd:.6g}")
    print(f"vgb_on_per_vdd = {conducting[0][0] / vdd:.6g}")
    print(f"oxide: {count} MOS devices at {process}, {vdd:g} V, largest first")
    for volts, name, pair, time in stress[:SHOWN]:
        print(f"oxide:   {name:<20} V{pair} {volts / vdd:.4f} vdd at {time * 1e6:.4f} us")
    volts, name, pair, time = conducting[0]
    print(f"oxide: gate-to-bulk with a channel {volts / vdd:.4f} vdd, {name} at {time * 1e6:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
