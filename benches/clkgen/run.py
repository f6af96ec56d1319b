#!/usr/bin/env python3
# ==============================================================================
# run.py   clock generator Icarus benches, RTL and netlist
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

BENCHES = ("clkgen_tb", "clkgen_reset_tb")
SOURCES = ("phase_table.sv", "clkgen_checker.sv")
MIN_PERIODS = {"clkgen_tb": 20, "clkgen_reset_tb": 16}

SUMMARY = re.compile(
    r"^SUMMARY (?P<bench>\w+) periods=(?P<periods>\d+) samples=(?P<samples>\d+) "
    r"mismatches=(?P<mismatches>\d+) glitches=(?P<glitches>\d+) "
    r"overlaps=(?P<overlaps>\d+) unknown=(?P<unknown>\d+) reset_pulses=(?P<reset_pulses>\d+)$",
    re.MULTILINE,
)


class BenchError(Exception):
    pass


def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"cell model {model} is missing (PDK_ROOT?)")
    return models


def run_bench(bench, view, design, models, work):
    image = work / f"{bench}_{view}.vvp"
    compile_log = work / f"{bench}_{view}.iverilog.log"
    run_log = work / f"{bench}_{view}.log"
    files = [HERE / name for name in SOURCES] + [HERE / f"{bench}.sv", design] + models

    # iverilog reports the kit's ifnone specify paths as unsupported and still
    # compiles, so only its exit code is judged.
    command = ["iverilog", "-g2012", "-I", str(HERE), "-o", str(image), "-s", bench] + [str(f) for f in files]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} {view}: iverilog failed, see {compile_log}\n{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    run_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} {view}: vvp failed with code {result.returncode}, see {run_log}")

    found = [m for m in SUMMARY.finditer(result.stdout) if m["bench"] == bench]
    if len(found) != 1:
        raise BenchError(f"{bench} {view}: no summary line, see {run_log}")
    summary = {key: int(value) for key, value in found[0].groupdict().items() if key != "bench"}
    if summary["periods"] < MIN_PERIODS[bench] or summary["samples"] == 0:
        raise BenchError(f"{bench} {view}: only {summary['periods']} periods checked")

    for line in result.stdout.splitlines():
        if line.startswith(("MISMATCH", "GLITCH", "OVERLAP", "UNKNOWN", "RESET PULSE")):
            print(f"  {view} {line}")
    return summary


def main():
    parser = argparse.ArgumentParser(description="Clock generator Icarus benches")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "intac_clkgen.sv")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "syn" / "intac_clkgen.v")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR")
    if work:
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="clkgen_"))
        print(f"clkgen: logs in {work}", file=sys.stderr)

    failures = unknown = 0
    try:
        models = cell_models()
        views = {"rtl": args.rtl.resolve(), "netlist": args.netlist.resolve()}
        for view, design in views.items():
            if not design.is_file():
                raise BenchError(f"{design} is missing (run make syn)")

        for bench in BENCHES:
            for view, design in views.items():
                result = run_bench(bench, view, design, models, work)
                bad = result["mismatches"] + result["glitches"] + result["overlaps"]
                print(f"{bench} on {view}: {result['periods']} periods, {result['samples']} samples, "
                      f"{result['mismatches']} mismatches, {result['glitches']} glitches, "
                      f"{result['overlaps']} overlaps, {result['unknown']} unknown, "
                      f"{result['reset_pulses']} pulses at reset assertion")
                failures += bad
                unknown += result["unknown"]
    except (BenchError, OSError) as error:
        print(f"clkgen: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
