# ==============================================================================
# sine.py   Sine fit and signed gain
# ==============================================================================
"""Least-squares fit of a sine of known frequency."""

import numpy as np

from .records import RecordError


def phasor(time, values, frequency, trend=True):
    """Complex amplitude A of values = Re(A exp(j w t)) + offset (+ slope t).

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
    return complex(coefficients[0], -coefficients[1])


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


def gain_db(gain):
    return 20 * np.log10(abs(gain))
