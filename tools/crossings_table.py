#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py   Corner-crossing figures against their limits
# ==============================================================================

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

RUNS    = Path("build/crossings")
CONFIGS = [Path("signoff/intac.limits.toml"), Path("signoff/intac.toml")]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
STOP   = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|[Tt]imestep too small|run stopped at", re.M)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_rows():
    rows = []
    for config in CONFIGS:
        rows += tomllib.loads(config.read_text()).get("spec", [])
    return [row for row in rows if "figure" in row]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def judge(row, values):
    low, high = row.get("min"), row.get("max")
    if low is not None and min(values) < low:
        return "miss", min(values)
    if high is not None and max(values) > high:
        return "miss", max(values)
    # A lone max met only by a negative value is no pass.
    if low is None and high is not None and high > 0 and min(values) < 0:
        return "miss", min(values)
    worst = min(values) if low is not None and high is None else max(values)
    return "pass", worst


def row_note(row):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if row.get("corners"):
        notes.append("row binds at " + ", ".join(row["corners"]) + " only")
    return ", ".join(notes)


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def read_values(text):
    found, echoed = {}, []
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
        if not match[3].strip():
            echoed.append(match[1].lower())
    return found, list(dict.fromkeys(echoed))


def read_run(bench, corner):
    log = RUNS / f"{bench}_{corner}.log"
    if not log.exists():
        return ({}, []), "not run"

    summary = log.read_text(errors="replace")
    exit_code = re.search(r"^signoff exit (\d+)", summary, re.M)
    records = sorted((RUNS / f"{bench}_{corner}" / "spec" / bench).glob(f"{corner}*/run.log"))
    text = "".join(path.read_text(errors="replace") for path in records)
    text += "".join(path.with_name("post.log").read_text(errors="replace")
                    for path in records if path.with_name("post.log").exists())

    stops = [line.strip() for line in text.splitlines() if STOP.search(line)]
    if stops:
        return read_values(text), stops[0][:90]
    if not records:
        said = [line.strip() for line in summary.splitlines()
                if line.strip() and not line.startswith("signoff exit")]
        return ({}, []), (said[-1] if said else "no run record")[:90]
    if exit_code and exit_code[1] != "0" and not re.search(r"^row .*, missed", summary, re.M):
        said = [line.strip() for line in summary.splitlines() if line.strip()]
        return read_values(text), f"signoff exit {exit_code[1]}: {said[0][:70]}"
    return read_values(text), None


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_lines(benches, corners):
    rows = load_rows()
    lines = []
    for bench in benches:
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
        for corner in corners:
            (values, echoed), stop = read_run(bench, corner)

            # A bench with no row shows the figures that its deck echoes by name.
            if bench_rows:
                entries = [(row["figure"].split(".", 1)[1], row) for row in bench_rows]
            else:
                entries = [(name, None) for name in echoed] or [("-", None)]

            for figure, row in entries:
                found = [value for value in values.get(figure.lower(), []) if not math.isnan(value)]
                limit = limit_text(row) if row else "none"
                note = row_note(row) if row else "no row"
                if stop:
                    shown = f"{found[-1]:.5g}" if found else "-"
                    lines.append((bench, corner, figure, shown, limit, "stop", stop))
                elif not found:
                    lines.append((bench, corner, figure, "-", limit, "stop", "figure not printed"))
                elif row is None:
                    lines.append((bench, corner, figure, f"{found[-1]:.5g}", limit, "-", note))
                else:
                    mark, worst = judge(row, found)
                    lines.append((bench, corner, figure, f"{worst:.5g}", limit, mark, note))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    options = parser.parse_args()

    lines = table_lines(options.benches.split(), options.corners.split())
    header = ("bench", "crossing", "figure", "value", "limit", "mark", "note")
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    for line in [header, tuple("-" * width for width in widths), *lines]:
        print("  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip())

    marks = [line[5] for line in lines]
    print(f"\n{marks.count('pass')} pass, {marks.count('miss')} miss, {marks.count('stop')} stop, "
          f"{marks.count('-')} without a row")
    return 1 if "stop" in marks else 0


if __name__ == "__main__":
    sys.exit(main())
