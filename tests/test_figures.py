# ==============================================================================
# test_figures.py   Bench figures over both output pairs
# ==============================================================================

import numpy as np
import pytest

from meas import figures
from meas.records import RecordError
import synthetic


def chain_record(folder, gain_a, gain_b, stop=figures.CHAIN_WINDOW[1]):
    synthetic.clock_record(folder / "chain_edges.dat", figures.CHAIN_WINDOW[1])
    time = synthetic.grid(stop)
    vin = 5e-3 * np.sin(2 * np.pi * 200.0 * time)
    synthetic.write(folder / "chain.dat", time,
                    {"vin": vin, "outa": gain_a * vin + 0.01, "outb": gain_b * vin - 0.01})


@pytest.mark.parametrize("gains", [(80.0, 85.0), (85.0, 80.0)])
def test_chain_prints_worse_pair_in_both_orders(tmp_path, gains):
    chain_record(tmp_path, *gains)
    result = figures.chain(tmp_path)
    assert result["gain_db"] == pytest.approx(20 * np.log10(85.0), abs=1e-6)


def test_chain_low_pair_is_worse(tmp_path):
    chain_record(tmp_path, 80.0, 72.0)
    assert figures.chain(tmp_path)["gain_db"] == pytest.approx(20 * np.log10(72.0), abs=1e-6)


def test_chain_swapped_pair_fails(tmp_path):
    chain_record(tmp_path, 80.0, -80.0)
    with pytest.raises(RecordError, match="outb has inverted polarity"):
        figures.chain(tmp_path)


def test_chain_truncated_fails(tmp_path):
    chain_record(tmp_path, 80.0, 80.0, stop=0.8 * figures.CHAIN_WINDOW[1])
    with pytest.raises(RecordError, match="truncated"):
        figures.chain(tmp_path)


def offset_record(folder, offset_a, offset_b, gain=80.0, stop=figures.OFFSET_RECORD_END,
                  release=5.6e-6):
    synthetic.clock_record(folder / "offset_edges.dat", figures.OFFSET_RECORD_END, release)
    time = synthetic.grid(stop)
    ripple = synthetic.chopper_ripple(time, gain * 1e-6)
    vin = synthetic.chopper_step(time, 0.0, figures.OFFSET_STEP, figures.OFFSET_T0, 0.8)
    synthetic.write(folder / "offset.dat", time,
                    {"outa": gain * (vin + offset_a) + ripple,
                     "outb": gain * (vin + offset_b) + 2 * ripple})


@pytest.mark.parametrize("offsets", [(10e-6, -60e-6), (-60e-6, 10e-6)])
def test_offset_prints_worse_pair_in_both_orders(tmp_path, offsets):
    offset_record(tmp_path, *offsets)
    result = figures.offset(tmp_path)
    assert result["offset_uv"] == pytest.approx(60.0, abs=1e-3)
    assert result["ripple_uv"] == pytest.approx(2.0, rel=1e-3)
    assert result["offset_halves_uv"] < 1e-3


@pytest.mark.parametrize("gain", [40.0, 80.0, 160.0])
def test_offset_gain_comes_from_the_step(tmp_path, gain):
    offset_record(tmp_path, 10e-6, -20e-6, gain=gain)
    result = figures.offset(tmp_path)
    assert result["offset_gain_db"] == pytest.approx(20 * np.log10(gain), abs=1e-3)
    assert result["offset_uv"] == pytest.approx(20.0, abs=1e-3)


def test_offset_swapped_pair_fails(tmp_path):
    offset_record(tmp_path, 0.0, 0.0, gain=80.0)
    path = tmp_path / "offset.dat"
    record = path.read_text().splitlines()
    header, rows = record[0], [line.split() for line in record[1:]]
    for row in rows:
        row[2] = f"{-float(row[2]):.12e}"
    path.write_text("\n".join([header] + [" ".join(r) for r in rows]) + "\n")
    with pytest.raises(RecordError, match="outb has inverted polarity"):
        figures.offset(tmp_path)


def test_offset_truncated_record_fails(tmp_path):
    offset_record(tmp_path, 0.0, 0.0)
    path = tmp_path / "offset.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(RecordError, match="truncated"):
        figures.offset(tmp_path)


@pytest.mark.parametrize("name", ["offset.dat", "offset_edges.dat"])
def test_offset_missing_record_fails(tmp_path, name):
    offset_record(tmp_path, 0.0, 0.0)
    (tmp_path / name).unlink()
    with pytest.raises(RecordError, match="missing"):
        figures.offset(tmp_path)


def test_offset_step_off_period_boundary_fails(tmp_path):
    offset_record(tmp_path, 0.0, 0.0, release=8.1e-6)
    with pytest.raises(RecordError, match="not a chopping-period boundary"):
        figures.offset(tmp_path)


def bw_record(folder, corner_a, corner_b):
    synthetic.clock_record(folder / "bw_edges.dat", figures.BW_WINDOW[1])
    time = synthetic.grid(figures.BW_WINDOW[1], step=100e-9)
    phases = np.pi * np.arange(6) ** 2 / 6
    vin = sum(0.5e-3 * np.sin(2 * np.pi * f * time + p) for f, p in zip(figures.BW_TONES, phases))
    synthetic.write(folder / "bw.dat", time,
                    {"vin": vin,
                     "outa": 80 * synthetic.first_order(time, vin, corner_a),
                     "outb": 80 * synthetic.first_order(time, vin, corner_b)})


@pytest.mark.parametrize("corners", [(2.5e3, 1.6e3), (1.6e3, 2.5e3)])
def test_bw_prints_worse_pair_in_both_orders(tmp_path, corners):
    bw_record(tmp_path, *corners)
    assert figures.bw(tmp_path)["bw_khz"] == pytest.approx(1.6, rel=0.005)


def test_worst_two_sided_picks_least_margin():
    assert figures.worst_two_sided([37.2, 38.5], 37, 39) == 37.2
    assert figures.worst_two_sided([38.5, 37.2], 37, 39) == 37.2
    assert figures.worst_two_sided([38.9, 37.5], 37, 39) == 38.9


def test_chain_with_late_phase_fails(tmp_path):
    chain_record(tmp_path, 80.0, 80.0)
    path = tmp_path / "chain_edges.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("ph2")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 24.5e-6 < float(row[0]) < 25.5e-6:
            row[column] = f"{0.0:.12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(RecordError, match="clock generator edges are off"):
        figures.chain(tmp_path)


def test_supply_refuses_missing_edges(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        figures.supply(tmp_path)


def powerup_record(folder, tau_a, tau_b):
    stop = figures.POWERUP_WINDOW[1]
    synthetic.clock_record(folder / "powerup_edges.dat", stop)
    time = synthetic.grid(stop)
    vin = 5e-3 * np.sin(2 * np.pi * 200.0 * time)
    synthetic.write(folder / "powerup.dat", time,
                    {"vin": vin,
                     "outa": 80 * vin + 0.1 * np.exp(-time / tau_a),
                     "outb": 80 * vin + 0.1 * np.exp(-time / tau_b)})


@pytest.mark.parametrize("taus", [(50e-6, 75e-6), (75e-6, 50e-6)])
def test_powerup_prints_later_start_in_both_orders(tmp_path, taus):
    powerup_record(tmp_path, *taus)
    result = figures.powerup(tmp_path)
    assert result["startup_us"] == pytest.approx(75.0 * np.log(0.1 / 0.004), abs=8.0)
    assert result["gain_db"] == pytest.approx(20 * np.log10(80.0), abs=0.01)
