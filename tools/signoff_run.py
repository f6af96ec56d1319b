# ==============================================================================
# signoff_run.py   Reading a sign-off run for the datasheet
# ==============================================================================

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
STOPPED = re.compile(rf"run stopped at ({NUMBER}) s")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Figures that no SPICE deck prints
OTHER_VIEWS = {
    "model":  "model",
    "clkgen": "logic simulation (Icarus)",
    "flow":   "routed logic (OpenROAD)",
}


class RunError(Exception):
    """A run, configuration or record that cannot give a trustworthy table or plot."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass
class Config:
    name: str
    root: Path
    kind: str
    corners: list
    rows: list
    benches: dict
    drawn: list
    schematics: dict


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"configuration {path} is missing")
    return tomllib.loads(path.read_text())


def load_config(root, path):
    """One sign-off configuration with its included limits."""
    root = Path(root)
    own = read_toml(path)
    limits = read_toml(root / own["include"]) if "include" in own else {}
    merged = {**limits, **{key: value for key, value in own.items() if key != "spec"}}

    library = own.get("library", {})
    schematics, drawn = {}, []
    for cell in library.get("cells", []):
        if "schematic" in library:
            schematics[cell] = root / library["schematic"].format(cell=cell)
        if "layout" in library:
            drawn.append(cell)
    for cell in own.get("cell", []):
        if "schematic" in cell:
            schematics[cell["name"]] = root / cell["schematic"]
        if "layout" in cell:
            drawn.append(cell["name"])
    if merged.get("kind") == "analog":
        drawn = sorted(set(drawn) | set(schematics))

    return Config(
        name=Path(path).stem,
        root=root,
        kind=merged.get("kind", ""),
        corners=[corner["name"] for corner in merged.get("corner", [])],
        rows=limits.get("spec", []) + own.get("spec", []),
        benches={bench["name"]: bench for bench in own.get("bench", [])},
        drawn=drawn,
        schematics=schematics,
    )


def load_configs(signoff):
    """Every configuration in the sign-off folder, limits files aside."""
    signoff = Path(signoff)
    paths = sorted(path for path in signoff.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise RunError(f"no sign-off configuration in {signoff}")
    return [load_config(signoff.parent, path) for path in paths]


def read_pending(path):
    """Pending entries as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"pending list {path} is missing")
    entries = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries[key] = reason.strip()
    return entries


def first_clause(text):
    """Text up to the first colon or semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth = max(depth - 1, 0)
        elif character in ":;" and depth == 0:
            return text[:index].strip()
    return text.strip()


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def read_netlist(path, run_build, seen, definitions, top):
    """Collect subcircuit instances of a deck and its includes.

    An include under the project's build/ folder that is not there is taken
    from the run's own build folder, which holds the netlists it simulated.
    """
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)

    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    current = None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".include" and len(tokens) > 1:
            included = resolve_include(path.parent / tokens[1].strip("'\""), run_build)
            read_netlist(included, run_build, seen, definitions, top)
        elif word == ".subckt" and len(tokens) > 1:
            current = tokens[1].lower()
            definitions.setdefault(current, set())
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            if names:
                (definitions[current] if current else top).add(names[-1].lower())


def resolve_include(path, run_build):
    if path.is_file():
        return path
    parts = path.resolve().parts
    if run_build is not None and "build" in parts:
        inside = Path(*parts[len(parts) - parts[::-1].index("build"):])
        candidate = Path(run_build) / inside
        if candidate.is_file():
            return candidate
    raise RunError(f"deck include {path} is missing (and not in the run's build folder)")


def bench_view(config, bench, run_build=None):
    """Which netlists a bench simulates, from the configuration and its deck."""
    if bench in OTHER_VIEWS and (bench not in config.benches or "deck" not in config.benches[bench]):
        return OTHER_VIEWS[bench]
    if bench in config.drawn:
        return f"extracted layout of {bench}"
    if bench not in config.benches:
        raise RunError(f"{config.name}: no bench {bench} in the configuration")
    entry = config.benches[bench]
    if "deck" not in entry:
        if entry.get("cell") in config.drawn:
            return f"extracted layout of {entry['cell']}"
        raise RunError(f"{config.name}: bench {bench} has no deck and no view is known for it")
    deck = config.root / entry["deck"]
    if not deck.is_file():
        raise RunError(f"{config.name}: deck {deck} of bench {bench} is missing")

    definitions, top, seen = {}, set(), set()
    read_netlist(deck, run_build, seen, definitions, top)

    reached, waiting = set(), list(top)
    while waiting:
        cell = waiting.pop()
        if cell in reached:
            continue
        reached.add(cell)
        if cell in config.drawn:
            continue
        if cell not in definitions and cell in config.schematics:
            read_netlist(resolve_include(config.schematics[cell], run_build), run_build, seen, definitions, set())
        waiting.extend(definitions.get(cell, ()))

    drawn = [cell for cell in config.drawn if cell in reached]
    return "extracted layout of " + ", ".join(drawn) if drawn else "schematic"


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def read_values(spec):
    """values.csv as {row: [(where, value, unit, netlist)]}."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path} line {number} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise RunError(f"{path} line {number}: value {fields[2]!r} does not parse") from None
        if not math.isfinite(value):
            raise RunError(f"{path} line {number}: value is not finite")
        values.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    return values


def read_status(spec):
    """The status column of table.md as {about: status}."""
    path = Path(spec) / "table.md"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_HEADER:
        raise RunError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    status = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise RunError(f"{path} line {number} has {len(row)} cells")
        if row[0] in status:
            raise RunError(f"{path} holds the row {row[0]!r} twice")
        status[row[0]] = row[-1]
    return status


def read_figures(path):
    """Lines `name = number` of a bench log as {name: value}."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def bench_figures(spec, bench, where):
    """Figures printed by one bench run, its deck's and its post script's."""
    folder = Path(spec) / bench / where
    if not (folder / "run.log").is_file():
        raise RunError(f"{folder}/run.log is missing")
    figures = read_figures(folder / "run.log")
    if (folder / "post.log").is_file():
        figures.update(read_figures(folder / "post.log"))
    return figures


@dataclass
class Sample:
    corner: str
    at: dict
    index: int
    value: float = None
    stopped: float = None

    @property
    def label(self):
        return ", ".join([format_at(self.at), f"sample {self.index}"]).lstrip(", ")


def format_at(at):
    parts = []
    for key, value in at.items():
        parts.append(f"{value:g} C" if key == "temp" else f"{key}={value:g}")
    return ", ".join(parts)


def sample_folders(row):
    """(corner, at, sample, folder name) of every run of a mismatch row."""
    at = row.get("at", {})
    combos = [{}]
    for key, values in at.items():
        values = values if isinstance(values, list) else [values]
        combos = [{**combo, key: value} for combo in combos for value in values]
    for corner in row.get("corners", []):
        for combo in combos:
            for index in range(1, row["samples"] + 1):
                parts = [corner] + [f"{key}_{value:g}" for key, value in combo.items()]
                yield corner, combo, index, "_".join(parts + [f"sample_{index}"])


def mismatch_samples(spec, row):
    """Every sample of a mismatch row, each with its figure or the time its run stopped."""
    bench, name = row["figure"].split(".", 1)
    if not row.get("corners"):
        raise RunError(f"row {row['name']} has samples but names no corner")
    samples = []
    for corner, at, index, folder_name in sample_folders(row):
        folder = Path(spec) / bench / folder_name
        log = folder / "run.log"
        if not log.is_file():
            raise RunError(f"{log} is missing")
        figures = read_figures(log)
        if (folder / "post.log").is_file():
            figures.update(read_figures(folder / "post.log"))
        if name in figures:
            samples.append(Sample(corner, at, index, value=figures[name]))
            continue
        stop = STOPPED.search(log.read_text(errors="replace"))
        if not stop:
            raise RunError(f"{folder} printed no {name} and its run.log records no stop")
        samples.append(Sample(corner, at, index, stopped=float(stop[1])))
    return samples


def check_run(spec):
    if not Path(spec).is_dir():
        raise RunError(f"run folder {spec} is missing")


def run_build(spec):
    """The build folder of the run (spec lies in build/signoff/CONFIG/spec)."""
    build = Path(spec).resolve().parents[2]
    return build if build.name == "build" else None


def config_spec(spec, config_name):
    """The spec folder of another configuration of the same run."""
    return Path(spec).resolve().parent.parent / config_name / "spec"
