#!/usr/bin/env python3
# ==============================================================================
# intac_demod.py   Drawn 4-path demodulator, from the kit's PCells
# ==============================================================================
"""Draw intac_demod and its driver cell with gdstk.

Writes build/gds/intac_bootdrv.gds and build/gds/intac_demod.gds (never
committed) and, with --png, doc/plots/intac_demod_layout.png.
"""

import argparse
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

def draw_bootdrv():
    """intac_bootdrv; returns the cell and its ports as {name: (layer, x, y)}."""
    raise NotImplementedError


# ------------------------------------------------------------------------------
# Demodulator
# ------------------------------------------------------------------------------

def draw_demod(bootdrv, ports):
    """intac_demod around eight unlabelled copies of the driver cell."""
    raise NotImplementedError


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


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


if __name__ == "__main__":
    main()
