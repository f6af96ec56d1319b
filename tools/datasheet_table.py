#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py   Electrical characteristics table from a sign-off run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import signoff_run as run

HEADER = ["Parameter", "Description", "Min", "Max", "Unit"]
TAIL = ["Worst sample", "Status", "View"]
STATUS = re.compile(r"^(met|missed|not measured)\b")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def worst(row, values):
    """The value with the least margin to the row's limits."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    return min(values) if low is not None else max(values)


def judged_status(row, status):
    text = status.get(row["about"])
    if text is None:
        raise run.RunError(f"row {row['name']} ({row['about']!r}) is not in the run's table.md")
    match = STATUS.match(text)
    if not match:
        raise run.RunError(f"row {row['name']}: status {text!r} does not parse")
    return match[1]


def row_cells(config, row, spec, values, status, pending, corners, build):
    """Table cells of one row, and the problems that make the table fail."""
    problems = []
    bench = row["figure"].split(".", 1)[0]
    figures = {corner: [] for corner in corners}
    sample_text = ""
    verdict = judged_status(row, status)
    reason = pending.get(f"{config.name}:spec:{row['name']}")

    if row.get("samples"):
        samples = run.mismatch_samples(spec, row)
        measured = [sample for sample in samples if sample.value is not None]
        stopped = [sample for sample in samples if sample.stopped is not None]
        for corner in corners:
            here = [sample.value for sample in measured if sample.corner == corner]
            total = sum(1 for sample in samples if sample.corner == corner)
            if here:
                figures[corner].append(f"{number(worst(row, here))} ({len(here)} of {total} samples)")
            elif total:
                figures[corner].append(f"none of {total} samples")
        parts = []
        if measured:
            target = worst(row, [sample.value for sample in measured])
            picked = next(sample for sample in measured if sample.value == target)
            parts.append(f"{number(picked.value)} at {picked.label}")
        parts += [f"{sample.label} stopped at {sample.stopped * 1e6:.5g} us" for sample in stopped]
        sample_text = "; ".join(parts)
        if stopped:
            verdict += f", {len(stopped)} of {len(samples)} samples stopped"
            if reason is None and not row.get("stretch"):
                problems.append(f"{row['name']}: {len(stopped)} samples stopped and the row is not pending")
        if not measured and reason is None:
            problems.append(f"{row['name']}: no sample gave a figure and the row is not pending")
    else:
        for where, value, _unit, _netlist in values.get(row["name"], []):
            corner, _, qualifier = where.partition(" ")
            if corner not in figures:
                raise run.RunError(f"row {row['name']}: value at {where!r}, which is no corner")
            figures[corner].append(number(value) + (f" ({qualifier})" if qualifier else ""))
        missing = [corner for corner in row.get("corners", config.corners) if not figures.get(corner)]
        if missing and reason is None:
            problems.append(f"{row['name']}: no figure at {', '.join(missing)} in the run and no pending entry")

    if reason is not None:
        verdict += f"; pending: {run.first_clause(reason)}"

    limit = lambda key: f"{row[key]:g}" if key in row else ""
    cells = [row["name"], row["about"], limit("min"), limit("max"), row.get("unit", "")]
    cells += ["; ".join(figures[corner]) for corner in corners]
    cells += [sample_text, verdict, run.bench_view(config, bench, build)]
    return cells, problems


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            mark = "   * -" if index == 0 else "     -"
            text = escape(cell)
            lines.append(f"{mark} {text}" if text else mark)
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's electrical characteristics")
    parser.add_argument("--run", required=True, help="spec folder of the sign-off run")
    parser.add_argument("--label", required=True, help="the run's name, as printed in the table's comment")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations and pending list")
    options = parser.parse_args(arguments)

    try:
        run.check_run(options.run)
        configs = run.load_configs(options.signoff)
        named = Path(options.run).resolve().parent.name
        configs.sort(key=lambda config: config.name != named)
        pending = run.read_pending(Path(options.signoff) / "pending")
        corners = list(dict.fromkeys(corner for config in configs for corner in config.corners))
        build = run.run_build(options.run)

        binding, stretch, problems = [], [], []
        for config in configs:
            spec = Path(options.run) if config.name == named else run.config_spec(options.run, config.name)
            values = run.read_values(spec)
            status = run.read_status(spec)
            for row in config.rows:
                cells, found = row_cells(config, row, spec, values, status, pending, corners, build)
                (stretch if row.get("stretch") else binding).append(cells)
                problems += found
    except run.RunError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    header = HEADER + corners + TAIL
    lines = [f".. Generated by tools/datasheet_table.py from {options.label}.", ""]
    lines += list_table("Electrical characteristics", header, binding)
    if stretch:
        lines += [""] + list_table("Stretch goals", header, stretch)
    print("\n".join(lines))

    for problem in problems:
        print(f"datasheet_table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
