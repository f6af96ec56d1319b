# ==============================================================================
# test_chopper.py   Offset, ripple and step gain extraction
# ==============================================================================

import numpy as np
import pytest

from meas import chopper
from meas.records import RecordError
import synthetic

PERIOD = 20e-6
SAMPLES = 400
GAIN = 80.0
STEP = 1e-3


def window(offset_in, ripple_in, count=10, gain=GAIN):
    time = np.arange(count * SAMPLES) * synthetic.STEP
    return gain * offset_in + synthetic.chopper_ripple(time, gain * ripple_in)


def step_window(offset_in, ripple_in, ratio=0.8, count=5, gain=GAIN):
    """Output from one period after Vin steps from 0 to STEP."""
    time = PERIOD + np.arange(count * SAMPLES) * synthetic.STEP
    settling = synthetic.chopper_step(time, 0.0, STEP, 0.0, ratio)
    return gain * (offset_in + settling) + synthetic.chopper_ripple(time, gain * ripple_in)


def measure(zero, step):
    return chopper.offset_and_ripple(zero, step, STEP, SAMPLES, 10)


@pytest.mark.parametrize("offset_in", [12e-6, -12e-6, 31e-6, -3e-6])
def test_known_offset_both_signs(offset_in):
    offset, ripple, gain, _ = measure(window(offset_in, 2e-6), step_window(offset_in, 2e-6))
    assert offset == pytest.approx(offset_in, abs=1e-9)
    assert ripple == pytest.approx(2e-6, rel=1e-3)
    assert gain == pytest.approx(GAIN, rel=1e-6)


def test_ripple_factor_two_is_seen():
    _, ripple, _, _ = measure(window(0.0, 4e-6), step_window(0.0, 4e-6))
    assert ripple == pytest.approx(4e-6, rel=1e-3)


def test_linear_trend_is_not_ripple():
    zero = window(5e-6, 1e-6) + np.linspace(0, 1e-5, 10 * SAMPLES)
    _, ripple, _, _ = measure(zero, step_window(5e-6, 1e-6))
    assert ripple == pytest.approx(1e-6, rel=1e-2)


def test_inverted_gain_gives_signed_values():
    offset, _, gain, _ = measure(-window(7e-6, 1e-6), -step_window(7e-6, 1e-6))
    assert gain == pytest.approx(-GAIN)
    assert offset == pytest.approx(7e-6, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.3, 0.8, 0.95])
def test_geometric_step_gives_known_gain(ratio):
    _, _, gain, _ = measure(window(4e-6, 1e-6), step_window(4e-6, 1e-6, ratio=ratio))
    assert gain == pytest.approx(GAIN, rel=1e-4)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_gain_factor_two_is_caught(factor):
    gain = factor * GAIN
    offset, ripple, measured, _ = measure(window(6e-6, 1e-6, gain=gain),
                                          step_window(6e-6, 1e-6, gain=gain))
    assert measured == pytest.approx(gain, rel=1e-4)
    assert offset == pytest.approx(6e-6, abs=1e-9)
    assert ripple == pytest.approx(1e-6, rel=1e-3)


def test_halves_difference_is_returned():
    zero = window(5e-6, 1e-6) + GAIN * np.repeat([0.0, 0.2e-6], 5 * SAMPLES)
    *_, halves = measure(zero, step_window(5e-6, 1e-6))
    assert halves == pytest.approx(0.2, rel=1e-3)


def test_decaying_staircase_is_refused():
    time = np.arange(10 * SAMPLES) * synthetic.STEP
    zero = window(5e-6, 1e-6) + GAIN * 20e-6 * np.exp(-time / 60e-6)
    with pytest.raises(RecordError, match="settling"):
        measure(zero, step_window(5e-6, 1e-6))


def test_unsettled_step_is_refused():
    time = np.arange(5 * SAMPLES) * synthetic.STEP
    ramp = GAIN * STEP * time / (5 * PERIOD)
    with pytest.raises(RecordError, match="step does not settle geometrically"):
        measure(window(0.0, 1e-6), ramp + synthetic.chopper_ripple(time, GAIN * 1e-6))


def test_ringing_step_is_refused():
    time = PERIOD + np.arange(5 * SAMPLES) * synthetic.STEP
    ring = np.cos(np.pi * np.floor(time / PERIOD)) * 0.5 ** (time / PERIOD)
    step = GAIN * STEP * (1 + ring)
    with pytest.raises(RecordError, match="step does not settle geometrically"):
        measure(window(0.0, 1e-6), step)


def test_ill_fitting_step_is_refused():
    time = PERIOD + np.arange(5 * SAMPLES) * synthetic.STEP
    fast = synthetic.chopper_step(time, 0.0, 0.5 * STEP, 0.0, 0.1)
    slow = synthetic.chopper_step(time, 0.0, 0.5 * STEP, 0.0, 0.97)
    with pytest.raises(RecordError, match="does not fit a geometric approach"):
        measure(window(0.0, 1e-6), GAIN * (fast + slow))


def test_short_window_is_refused():
    with pytest.raises(RecordError, match="samples"):
        measure(window(0.0, 1e-6, count=9), step_window(0.0, 1e-6))


def test_short_step_window_is_refused():
    with pytest.raises(RecordError, match="whole periods"):
        measure(window(0.0, 1e-6), step_window(0.0, 1e-6, count=3))


def test_dead_output_is_refused():
    with pytest.raises(RecordError, match="respond"):
        measure(np.zeros(10 * SAMPLES), np.zeros(5 * SAMPLES))
