# ==============================================================================
# test_records.py   Record reading refuses bad input
# ==============================================================================

import pathlib

import numpy as np
import pytest

from meas.records import RecordError, load, parse_wrdata
import synthetic

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_reads_named_columns(tmp_path):
    time = synthetic.grid(1e-6)
    synthetic.write(tmp_path / "r.dat", time, {"vin": time * 2, "outa": time * 3})
    record = load(tmp_path / "r.dat", ("outa", "vin"))
    assert np.allclose(record["vin"], 2 * time)
    assert np.allclose(record["outa"], 3 * time)
    assert record.step == pytest.approx(50e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        load(tmp_path / "none.dat", ("vin",))


def test_garbled_value_fails():
    with pytest.raises(RecordError, match="does not parse"):
        load(CASES / "garbled.dat", ("vin", "outa"))


def test_short_row_fails():
    with pytest.raises(RecordError, match="fields"):
        load(CASES / "short_row.dat", ("vin", "outa"))


def test_missing_column_fails(tmp_path):
    time = synthetic.grid(1e-6)
    synthetic.write(tmp_path / "r.dat", time, {"vin": time})
    with pytest.raises(RecordError, match="outb"):
        load(tmp_path / "r.dat", ("vin", "outb"))


def test_truncated_record_fails(tmp_path):
    time = synthetic.grid(1e-6)
    synthetic.write(tmp_path / "r.dat", time, {"vin": time})
    with pytest.raises(RecordError, match="truncated"):
        load(tmp_path / "r.dat", ("vin",), stop=2e-6)


def test_window_past_end_fails(tmp_path):
    time = synthetic.grid(1e-6)
    synthetic.write(tmp_path / "r.dat", time, {"vin": time})
    record = load(tmp_path / "r.dat", ("vin",))
    with pytest.raises(RecordError, match="outside"):
        record.window(0.5e-6, 3e-6)


def test_not_finite_fails():
    text = "time vin\n0 1\n1e-9 nan\n2e-9 1\n"
    with pytest.raises(RecordError, match="finite"):
        parse_wrdata(text, ("vin",))


def test_uneven_grid_fails():
    text = "time vin\n0 1\n1e-9 1\n3e-9 1\n4e-9 1\n"
    with pytest.raises(RecordError, match="uniform"):
        parse_wrdata(text, ("vin",))


def test_empty_record_fails():
    with pytest.raises(RecordError, match="empty"):
        parse_wrdata("time vin\n", ("vin",))


def test_raw_grid_keeps_later_of_repeated_point():
    text = "time a\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"
    record = parse_wrdata(text, ("a",), uniform=False)
    assert list(record.time) == [0, 1e-9, 2e-9]
    assert list(record["a"]) == [1, 3, 4]


def test_raw_grid_going_back_fails():
    text = "time a\n0 1\n2e-9 2\n1e-9 3\n3e-9 4\n"
    with pytest.raises(RecordError, match="monotonically"):
        parse_wrdata(text, ("a",), uniform=False)


def test_uniform_record_with_repeated_point_fails():
    text = "time a\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"
    with pytest.raises(RecordError, match="monotonically"):
        parse_wrdata(text, ("a",))
