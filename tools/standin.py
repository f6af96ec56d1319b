# ==============================================================================
# standin.py   Own stand-in for the rows and faults that signoff leaves unjudged
# ==============================================================================
#
# signoff 1.6c reads each out_of_reach entry of a row as the path of a file.
# The locked oxide row gives its records as text, and the first one is 260
# characters long, so the spec check stops with OSError 36 at that row: the
# rows after it are simulated but not judged, and every fault fails because
# the row it names cannot be judged without the fault either. signoff/pending
# lists this under 'tool:' rows. This script is the smallest own check that
# stands in until the lock's records are paths or signoff reads text:
#
#   rows    every row that the run's report.json does not judge is simulated
#           again by 'signoff sim' (which judges each row it simulates and
#           reads no out_of_reach), and must be met unless it is a stretch
#           row or a row of signoff/pending (missed or not measured); a
#           stretch row, which gates nothing, alone sends no bench to run;
#   faults  each [[fault]] of the configuration whose fails names a spec row
#           is planted in a copy of the project and its build, the fault's
#           build command is run there, and 'signoff sim' of that row's bench
#           must print the row as missed or not measured. That the row is met
#           without the fault is the rows part's (the rows that the faults
#           name come after oxide).
#
# A missing report, a row that prints no verdict, or a command that fails
# fails the stand-in. It prints what it ran and what each item gave.
#
# Usage: python3 tools/standin.py signoff/intac.toml

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run as run  # noqa: E402  (the configuration and pending readers)

ROOT = Path(__file__).resolve().parent.parent
ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)\b")
OUT = ROOT / "build" / "standin"


class StandinError(Exception):
    """A stand-in item that could not run, which fails it."""


def judged_rows(report):
    """Names of the spec items that a run's report.json judged, and its spec status."""
    if not report.is_file():
        raise StandinError(f"{report} is missing: run 'signoff run' first")
    checks = json.loads(report.read_text())["checks"]
    if "spec" not in checks:
        raise StandinError(f"{report} has no spec check")
    spec = checks["spec"]
    judged = {item["name"] for item in spec["items"] if item["status"] in ("pass", "fail")}
    return judged, spec["status"]


class Sim:
    """One 'signoff sim' run, started at once so that the runs share the cores."""

    def __init__(self, config, benches, out, cwd):
        out.parent.mkdir(parents=True, exist_ok=True)
        self.command = ["signoff", "sim", config, *benches, "--out", str(out)]
        self.log = out.parent / f"{out.name}.log"
        self.process = subprocess.Popen(self.command, cwd=cwd, text=True,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def verdicts(self):
        """{row: (verdict, line)} of every row that the run printed."""
        output, _ = self.process.communicate()
        self.log.write_text(" ".join(self.command) + "\n" + output +
                            f"exit {self.process.returncode}\n")
        return parse_verdicts(output)


def parse_verdicts(output):
    """{row: (verdict, line)} of every 'row NAME, verdict' line of a run's output."""
    found = {}
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            found[match.group(1)] = (match.group(2), line.strip())
    return found


def bench_of(row):
    return row["figure"].split(".")[0]


def start_rows(config, name, rows):
    """The rows that the last run left unjudged, and their run (None if none)."""
    judged, status = judged_rows(ROOT / "build" / "signoff" / name / "report.json")
    left = [row for row in rows if row["name"] not in judged]
    benches = sorted({bench_of(row) for row in left if not row.get("stretch")})
    left = [row for row in left if bench_of(row) in benches]
    print(f"standin rows: spec of the last run {status}, {len(judged)} rows judged, {len(left)} not")
    if not left:
        return left, None
    print(f"standin rows: signoff sim {' '.join(benches)}")
    return left, Sim(config, benches, OUT / "rows", ROOT)


def judge_rows(name, left, run, keys):
    if run is None:
        return True
    verdicts = run.verdicts()
    good = True
    for row in left:
        key = f"{name}:spec:{row['name']}"
        verdict, text = verdicts.get(row["name"], (None, "printed no verdict"))
        if verdict == "met":
            state = "PASS"
        elif verdict and row.get("stretch"):
            state = "STRETCH"
        elif verdict and key in keys:
            state = "PENDING"
        else:
            state, good = "FAIL", False
        print(f"  {state:8} {row['name']}: {text}")
    print(f"standin rows: log {run.log}")
    return good


def project_copy(target):
    """A copy of the project's files and build, without the sign-off runs."""
    if target.exists():
        shutil.rmtree(target)
    skip = {"signoff", "standin"}

    def ignore(folder, names):
        if Path(folder).resolve() == (ROOT / "build").resolve():
            return [n for n in names if n in skip]
        return [n for n in names if n == ".git"]

    shutil.copytree(ROOT, target, symlinks=True, ignore=ignore)


def start_fault(config, by_name, fault):
    """Plant one fault in a copy and start its row's run; returns (label, row, run or error)."""
    fails = fault.get("fails", "")
    label = fault.get("name") or Path(fault.get("patch", "")).stem
    if not fails.startswith("spec:") or "patch" not in fault:
        return label, None, f"fails {fails!r} is not a patched spec row"
    row = by_name.get(fails.split(":", 1)[1])
    if row is None:
        return label, None, f"no row {fails}"
    copy = OUT / "faults" / label / "project"
    try:
        project_copy(copy)
        with open(ROOT / fault["patch"]) as patch:
            applied = subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch,
                                     capture_output=True, text=True)
        if applied.returncode:
            raise StandinError(f"patch failed: {applied.stdout}{applied.stderr}".strip())
        if "build" in fault:
            built = subprocess.run(fault["build"], shell=True, cwd=copy,
                                   capture_output=True, text=True)
            if built.returncode:
                raise StandinError(f"build '{fault['build']}' failed: {built.stderr[-300:]}")
        return label, row, Sim(config, [bench_of(row)], OUT / "faults" / label / "sim", copy)
    except (OSError, StandinError) as error:
        return label, row, str(error)


def judge_fault(label, row, run):
    if not isinstance(run, Sim):
        print(f"  FAIL     fault {label}: {run}")
        return False
    verdict, text = run.verdicts().get(row["name"], (None, "printed no verdict"))
    # A row that the planted bug leaves unmeasured fails as one missed does;
    # a verdict that is not printed is no catch.
    caught = verdict in ("missed", "not measured")
    print(f"  {'PASS' if caught else 'FAIL':8} fault {label} (spec:{row['name']}): {text} "
          f"(log {run.log.relative_to(ROOT)})")
    return caught


def main():
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} signoff/NAME.toml")
        return 2
    path = sys.argv[1]
    try:
        config = run.load_config(ROOT, ROOT / path)
        faults = run.read_toml(ROOT / path).get("fault", [])
        keys = set(run.read_pending(ROOT / "signoff" / "pending"))
        left, rows_run = start_rows(path, config.name, config.rows)
        by_name = {row["name"]: row for row in config.rows}
        planted = [start_fault(path, by_name, fault) for fault in faults]
        good = judge_rows(config.name, left, rows_run, keys)
        print(f"standin faults: {len(faults)} in {path}")
        for label, row, fault_run in planted:
            good &= judge_fault(label, row, fault_run)
    except (OSError, StandinError, run.RunError, KeyError, ValueError) as error:
        print(f"STANDIN FAIL: {error}")
        return 1
    print("STANDIN PASS" if good else "STANDIN FAIL")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
