# ==============================================================================
# test_standin.py   The stand-in's reading of a run's report and of row verdicts
# ==============================================================================

import json

import pytest

from conftest import ROOT
import tools.standin as standin

CASE = ROOT / "tests" / "cases" / "standin"


class Printed:
    """A finished run that printed these row lines."""

    log = "case.log"

    def __init__(self, lines):
        self.lines = lines

    def verdicts(self):
        return standin.parse_verdicts("\n".join(self.lines))


def test_judged_rows_reads_items_before_the_stop():
    judged, status = standin.judged_rows(CASE / "report.json")
    assert judged == {"gain", "offset"}
    assert status == "error"


def test_missing_report_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="missing"):
        standin.judged_rows(tmp_path / "report.json")


def test_report_without_spec_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"lock": {}}}))
    with pytest.raises(standin.StandinError, match="no spec check"):
        standin.judged_rows(tmp_path / "report.json")


ROWS = [{"name": "noise"}, {"name": "noise_stretch", "stretch": True},
        {"name": "headroom_hot_low"}, {"name": "cmfb_pm"}]
LINES = ["row noise, met on the schematic: 24.195 nV/rtHz (at most 40) at tt",
         "row noise_stretch, missed on the schematic: 26 nV/rtHz (at most 25) at tt",
         "row headroom_hot_low, missed on the schematic: -37 mV (at least 0) at ff_hot_low",
         "row cmfb_pm, met on the schematic: 78.6 deg (at least 60) at slow"]


def test_rows_met_pending_or_stretch_pass():
    keys = {"case:spec:headroom_hot_low"}
    assert standin.judge_rows("case", ROWS, Printed(LINES), keys)


def test_missed_row_not_pending_fails():
    assert not standin.judge_rows("case", ROWS, Printed(LINES), set())


def test_row_without_verdict_fails():
    keys = {"case:spec:headroom_hot_low"}
    assert not standin.judge_rows("case", ROWS, Printed(LINES[:3]), keys)


def test_unmeasured_row_fails_unless_pending():
    lines = LINES[:3] + ["row cmfb_pm, not measured: 1 of 3 runs gave no value: at slow"]
    keys = {"case:spec:headroom_hot_low"}
    assert not standin.judge_rows("case", ROWS, Printed(lines), keys)
    assert standin.judge_rows("case", ROWS, Printed(lines), keys | {"case:spec:cmfb_pm"})
