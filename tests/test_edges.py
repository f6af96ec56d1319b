# ==============================================================================
# test_edges.py   Clock generator edges against the phase table
# ==============================================================================

import numpy as np
import pytest

from meas.edges import SIGNALS, check_record
from meas.records import RecordError, load, parse_wrdata
import synthetic

PERIOD = synthetic.CLOCK_PERIOD
STEP = 0.25e-9
RELEASE = 1.6e-6
STOP = 36e-6


def right_edges(gap=2e-9):
    return synthetic.right_edges(STOP, RELEASE, gap)


def write_record(path, edges):
    time = synthetic.grid(STOP, STEP)
    synthetic.write(path, time, synthetic.clock_columns(time, STOP, RELEASE, edges))
    return path


@pytest.fixture(scope="module")
def right_record(tmp_path_factory):
    path = write_record(tmp_path_factory.mktemp("edges") / "right.dat", right_edges())
    return path.read_text()


def test_right_record_passes(right_record):
    edges = check_record(parse_wrdata(right_record, SIGNALS))
    assert edges.edges_off == 0
    assert edges.gap_min == pytest.approx(2e-9, abs=0.2e-9)
    assert len(edges.gaps) == 2


def test_edge_half_period_late_fails(tmp_path):
    edges = right_edges()
    moment, level = edges["ph2"][0]
    edges["ph2"][0] = (moment + PERIOD / 2, level)
    record = load(write_record(tmp_path / "late.dat", edges), SIGNALS)
    with pytest.raises(RecordError, match="ph2 rise"):
        check_record(record)


def test_missing_edge_fails(tmp_path):
    edges = right_edges()
    edges["grstn"] = []
    record = load(write_record(tmp_path / "missing.dat", edges), SIGNALS)
    with pytest.raises(RecordError, match="grstn rise .* missing"):
        check_record(record)


def test_short_gap_fails(tmp_path):
    record = load(write_record(tmp_path / "gap.dat", right_edges(gap=0.5e-9)), SIGNALS)
    with pytest.raises(RecordError, match="chopper gap"):
        check_record(record)


def test_truncated_record_fails(right_record):
    lines = right_record.splitlines()
    record = parse_wrdata("\n".join(lines[: len(lines) // 2]), SIGNALS)
    with pytest.raises(RecordError, match="chopping period"):
        check_record(record)


def test_garbled_record_fails(right_record):
    lines = right_record.splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    with pytest.raises(RecordError, match="does not parse"):
        parse_wrdata("\n".join(lines), SIGNALS)
