# ==============================================================================
# test_sine.py   Sine fit and signed gain
# ==============================================================================

import numpy as np
import pytest

from meas import sine
from meas.records import RecordError


def tone(time, amplitude, frequency, phase=0.0, offset=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase) + offset


def test_known_gain_with_lag_and_offset():
    time = np.arange(0, 2.5e-3, 50e-9)
    reference = tone(time, 5e-3, 200.0)
    output = tone(time, 0.4, 200.0, phase=-0.08, offset=0.6)
    gain = sine.signed_gain(time, output, reference, 200.0)
    assert gain == pytest.approx(80.0, rel=1e-6)
    assert sine.gain_db(gain) == pytest.approx(38.06, abs=0.01)


def test_factor_two_is_seen():
    time = np.arange(0, 2.5e-3, 50e-9)
    reference = tone(time, 5e-3, 200.0)
    assert sine.signed_gain(time, tone(time, 0.8, 200.0), reference, 200.0) == pytest.approx(160.0)


def test_inverted_output_is_negative():
    time = np.arange(0, 2.5e-3, 50e-9)
    reference = tone(time, 5e-3, 200.0)
    gain = sine.signed_gain(time, -tone(time, 0.4, 200.0), reference, 200.0)
    assert gain == pytest.approx(-80.0)


def test_half_period_window_with_trend():
    time = np.arange(0.5e-3, 3e-3, 50e-9)
    reference = tone(time, 5e-3, 200.0)
    output = tone(time, 0.4, 200.0, offset=0.6) + 2.0 * (time - 1e-3)
    assert sine.signed_gain(time, output, reference, 200.0) == pytest.approx(80.0, rel=1e-6)


def test_flat_reference_fails():
    time = np.arange(0, 1e-3, 1e-6)
    with pytest.raises(RecordError):
        sine.signed_gain(time, tone(time, 1.0, 200.0), np.zeros_like(time), 200.0)


def first_order(time, signal, gain, corner):
    """Output of gain / (1 + s / (2 pi corner)), started at gain times the first sample."""
    tau = 1 / (2 * np.pi * corner)
    decay = np.exp(-np.diff(time) / tau)
    output = np.empty_like(signal)
    output[0] = gain * signal[0]
    for k in range(1, len(time)):
        step = signal[k] - signal[k - 1]
        ramp = step / (time[k] - time[k - 1])
        output[k] = (gain * signal[k] + (output[k - 1] - gain * signal[k - 1]) * decay[k - 1]
                     - gain * ramp * tau * (1 - decay[k - 1]))
    return output


@pytest.mark.parametrize("corner", [1.7e3, 2.54e3, 4.0e3])
def test_chain_window_reads_first_order_gain(corner):
    time = np.arange(0, 0.6e-3, 50e-9)
    reference = tone(time, 5e-3, 200.0, phase=np.pi / 2)
    output = first_order(time, reference, 80.0, corner)
    window = (time >= 0.3e-3) & (time <= 0.6e-3)
    gain = sine.signed_gain(time[window], output[window], reference[window], 200.0, trend=False)
    expected = 80.0 / np.hypot(1.0, 200.0 / corner)
    assert sine.gain_db(gain) == pytest.approx(sine.gain_db(expected), abs=0.1)


def test_short_window_with_trend_reads_high():
    time = np.arange(0, 0.6e-3, 50e-9)
    reference = tone(time, 5e-3, 200.0)
    output = first_order(time, reference, 80.0, 1.7e3)
    window = (time >= 0.3e-3) & (time <= 0.6e-3)
    gain = sine.signed_gain(time[window], output[window], reference[window], 200.0)
    assert sine.gain_db(gain) - sine.gain_db(80.0 / np.hypot(1.0, 200.0 / 1.7e3)) > 1.0


# ------------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------------

def startup_record(error, tau):
    time = np.arange(0.0, 1.2e-3, 50e-9)
    settled = 0.4 * np.sin(2 * np.pi * 200.0 * time + 0.3) + 0.02
    return time, settled + error * np.exp(-time / tau)


@pytest.mark.parametrize("error", [0.1, -0.1])
def test_settling_time_of_a_decaying_error(error):
    time, values = startup_record(error, 50e-6)
    expected = 50e-6 * np.log(0.1 / (0.01 * 0.4))
    result = sine.settling_time(time, values, 200.0, (0.6e-3, 1.2e-3))
    assert result == pytest.approx(expected, abs=0.2e-6)


def test_settling_time_follows_the_time_constant():
    time, values = startup_record(0.1, 75e-6)
    result = sine.settling_time(time, values, 200.0, (0.6e-3, 1.2e-3))
    assert result == pytest.approx(75e-6 * np.log(0.1 / 0.004), abs=2e-6)


def test_settling_time_refuses_an_unsettled_window():
    time, values = startup_record(0.1, 50e-6)
    burst = 0.012 * np.sin(2 * np.pi * 5e3 * time)
    values = values + np.where(time > 1.15e-3, burst, 0.0)
    with pytest.raises(RecordError, match="not settled"):
        sine.settling_time(time, values, 200.0, (0.6e-3, 1.2e-3))
