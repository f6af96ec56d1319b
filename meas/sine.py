# ==============================================================================
# sine.py   Sine fit and signed gain
# ==============================================================================
"""Least-squares fit of a sine of known frequency."""

import numpy as np

from .records import RecordError


def fit(time, values, frequency, trend=True):
    """Complex amplitude A and offset of values = Re(A exp(j w t)) + offset (+ slope t).

    Over a window much shorter than the period a free slope takes up part of
    the tone, so a short window is fitted with trend=False.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 16:
        raise RecordError("too few samples for a sine fit")
    omega = 2 * np.pi * frequency
    centre = time - time.mean()
    columns = [np.cos(omega * time), np.sin(omega * time), np.ones_like(time)]
    if trend:
        columns.append(centre)
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[0], -coefficients[1]), float(coefficients[2])


def phasor(time, values, frequency, trend=True):
    return fit(time, values, frequency, trend)[0]


def signed_gain(time, output, reference, frequency, trend=True):
    """Gain of output over reference at one frequency, negative when inverted.

    The sign comes from the real part of the complex ratio, so a phase lag under
    90 degrees counts as the right polarity.
    """
    reference_phasor = phasor(time, reference, frequency, trend)
    if abs(reference_phasor) == 0:
        raise RecordError("reference carries no tone")
    ratio = phasor(time, output, frequency, trend) / reference_phasor
    return abs(ratio) if ratio.real > 0 else -abs(ratio)


def settling_time(time, values, frequency, window, tolerance=0.01):
    """Last time before the end of window at which values leave the settled sine.

    The settled sine is fitted over window (start, stop) without a slope, and
    values count as settled while they stay within tolerance of its amplitude.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= window[0]) & (time < window[1])
    amplitude, offset = fit(time[inside], values[inside], frequency, trend=False)
    if abs(amplitude) == 0:
        raise RecordError("output carries no tone")
    settled = np.real(amplitude * np.exp(2j * np.pi * frequency * time)) + offset
    before = time < window[1]
    outside = np.abs(values[before] - settled[before]) > tolerance * abs(amplitude)
    if outside[-1]:
        raise RecordError("output has not settled by the end of the window")
    if not outside.any():
        return float(time[0])
    last = np.flatnonzero(outside)[-1]
    return float(time[before][last + 1])


def gain_db(gain):
    return 20 * np.log10(abs(gain))
