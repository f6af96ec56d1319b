#!/usr/bin/env python3
# ==============================================================================
# run.py   clock generator through the kit's OpenROAD flow
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent

DESIGN = "intac_clkgen"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
SOURCES = ["config.mk", "intac_clkgen.sdc", "synth_attributes.tcl", "pdn.tcl",
           "make_tracks.tcl", "fastroute.tcl", "final_timing.tcl"]
RTL = ROOT / "rtl" / "intac_clkgen.sv"
STAGES = ("objects", "logs", "reports", "results", "design", "routed_bench")
CLKGEN_BENCH = ROOT / "benches" / "clkgen" / "run.py"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
CELL = re.compile(r"^cell (\S+) (\S+) (kept|free) (\S*)$", re.M)
DERATE = re.compile(r"^set_timing_derate -(early|late) (\S+)$", re.M)
ROUTED = re.compile(r"^(\w+) on netlist: (\d+) periods, (\d+) samples, (\d+) mismatches, (\d+) glitches, "
                    r"(\d+) overlaps, (\d+) unknown, (\d+) pulses at reset assertion$", re.M)


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(folder / stage, ignore_errors=True)
    design = folder / "design"
    design.mkdir()
    for name in SOURCES:
        shutil.copy2(HERE / name, design / name)
    shutil.copy2(RTL, design / RTL.name)
    return folder


def cores():
    value = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
    if not value.isdigit() or int(value) < 1:
        raise FlowError(f"NUM_CORES={value} is not a count of cores")
    return value


def flow_home():
    home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"{home} does not hold the OpenROAD flow's Makefile (FLOW_HOME?)")
    return Path(home)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(folder, home, num_cores):
    log = folder / "flow.log"
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={folder / 'design' / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={num_cores}", "finish"]
    start = time.monotonic()
    before = os.times()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"the flow stopped with code {result.returncode}, see {log}\n{tail}")
    return wall, cpu


def place(folder, kind, name):
    path = folder / kind / PLATFORM / DESIGN / "base" / name
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def metrics(folder, name, keys):
    data = json.loads(place(folder, "logs", name).read_text())
    missing = [key for key in keys if key not in data]
    if missing:
        raise FlowError(f"{name} lacks {', '.join(missing)}")
    return {key: data[key] for key in keys}


# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------

def corner_libraries(folder, corner):
    # the Liberty files that the flow's final report read at this corner
    log = place(folder, "logs", "6_report.log").read_text()
    libraries = re.findall(rf"^read_liberty -corner {corner} (\S+)$", log, re.M)
    if not libraries:
        raise FlowError(f"the final report read no Liberty at {corner}")
    return " ".join(libraries)


def time_corner(folder, corner):
    log = folder / "reports" / PLATFORM / DESIGN / "base" / f"final_timing_{corner}.rpt"
    environment = dict(os.environ,
                       RESULTS_DIR=str(place(folder, "results", "6_final.odb").parent),
                       CORNER=corner, CORNER_LIBS=corner_libraries(folder, corner))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
               str(folder / "design" / "final_timing.tcl")]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"timing at {corner} failed, see {log}")

    found = {kind: value for kind, value in WORST_SLACK.findall(result.stdout)}
    if set(found) != {"max", "min"}:
        raise FlowError(f"timing at {corner}: no worst slack lines in {log}")
    slack = {}
    for kind, value in found.items():
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"timing at {corner}: {kind} slack {value}, nothing constrained")
        slack[kind] = number
    return slack, result.stdout


def check_sdc(folder):
    sdc = place(folder, "results", "6_final.sdc").read_text()
    if not re.search(r"^set_propagated_clock ", sdc, re.M):
        raise FlowError("the final SDC does not propagate the clock")
    derate = dict(DERATE.findall(sdc))
    if derate.get("early") is None or derate.get("late") is None:
        raise FlowError("the final SDC carries no early and late derate")
    if float(derate["early"]) > 0.95 or float(derate["late"]) < 1.05:
        raise FlowError(f"the final SDC's derate {derate} is under 5%")


# ------------------------------------------------------------------------------
# Output stage and supplies
# ------------------------------------------------------------------------------

def kept_in_synthesis(folder):
    netlist = place(folder, "results", "1_2_yosys.v").read_text()
    pattern = re.compile(r"\(\* dont_touch = 1'b1 \*\)\s*(?:\(\*[^)]*\*\)\s*)*(sg13g2_\w+)\s+\\?(\S+)\s*\(")
    kept = {name.replace("\\", ""): master for master, name in pattern.findall(netlist)}
    masters = set(kept.values())
    if not {"sg13g2_dlygate4sd3_1", "sg13g2_and2_1"} <= masters:
        raise FlowError(f"synthesis kept no delay cells or AND gates ({sorted(masters)})")
    return kept


def check_cells(report, kept):
    cells = {name.replace("\\", ""): (master, state, supplies)
             for name, master, state, supplies in CELL.findall(report)}
    if not cells:
        raise FlowError("the timing report lists no cells")
    for name, master in kept.items():
        if name not in cells:
            raise FlowError(f"{name} ({master}) is gone from the routed design")
        final_master, state, _ = cells[name]
        if final_master != master or state != "kept":
            raise FlowError(f"{name} is {final_master} ({state}) in the routed design, {master} in the RTL")
    unpowered = [name for name, (_, _, supplies) in cells.items()
                 if not supplies or "=-" in supplies]
    if unpowered:
        raise FlowError(f"cells without supply nets: {', '.join(sorted(unpowered)[:8])}")
    return len(cells)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(folder):
    figures = metrics(folder, "5_2_route.json", ["detailedroute__route__drc_errors"])
    from_metrics = int(figures["detailedroute__route__drc_errors"])
    listed = place(folder, "reports", "5_route_drc.rpt").read_text().count("violation type:")
    if listed != from_metrics:
        raise FlowError(f"the route report lists {listed} violations, its metrics {from_metrics}")
    return from_metrics


# ------------------------------------------------------------------------------
# Icarus benches on the routed netlist
# ------------------------------------------------------------------------------

def routed_bench(folder):
    work = folder / "routed_bench"
    work.mkdir()
    netlist = place(folder, "results", "6_final.v")
    result = subprocess.run([sys.executable, str(CLKGEN_BENCH), "--netlist", str(netlist)],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(work)),
                            capture_output=True, text=True)
    log = work / "bench.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the clkgen benches on the routed netlist stopped, see {log}")
    found = ROUTED.findall(result.stdout)
    if sorted(bench for bench, *_ in found) != ["clkgen_reset_tb", "clkgen_tb"]:
        raise FlowError(f"the clkgen benches on the routed netlist gave no summary, see {log}")
    failures = sum(int(mismatches) + int(glitches) + int(overlaps)
                   for _, _, _, mismatches, glitches, overlaps, _, _ in found)
    unknown = sum(int(entry[6]) for entry in found)
    return failures, unknown


def main():
    try:
        home = flow_home()
        num_cores = cores()
        folder = run_folder()
        wall, cpu = run_flow(folder, home, num_cores)

        check_sdc(folder)
        kept = kept_in_synthesis(folder)
        setup = {}
        hold = {}
        report = ""
        for corner in CORNERS:
            slack, report = time_corner(folder, corner)
            setup[corner] = slack["max"]
            hold[corner] = slack["min"]
        count = check_cells(report, kept)
        violations = route_violations(folder)
        area = metrics(folder, "6_report.json", ["finish__design__core__area", "finish__design__die__area"])
        routed_failures, routed_unknown = routed_bench(folder)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow at {corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    print(f"flow: {len(kept)} kept cells of {count}, run in {wall:.0f} s wall, "
          f"{cpu:.0f} s CPU on {num_cores} cores, in {folder}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")
    print(f"routed_failures = {routed_failures}")
    print(f"routed_unknown_outputs = {routed_unknown}")
    print(f"core_area_um2 = {area['finish__design__core__area']:.1f}")
    print(f"die_area_um2 = {area['finish__design__die__area']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
