# ==============================================================================
# npath.py   Four-path demodulator equations
# ==============================================================================

import math

import numpy as np

from .params import CHOP_FREQUENCY, CHOP_PERIOD, HALF_CLOCK, PATHS, QUARTER

# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

# Baseband corner and bandpass Q of an N-path filter whose paths each see the
# line for a fraction duty of the period (Design and Analysis of N-path Filter
# for Radio Frequencies, section 1.2). With duty = 1/N these are the
# specification's 1/(2 pi N R C) and pi N R C f_ch.


def baseband_corner(r, c, paths=PATHS, duty=None):
    duty = 1 / paths if duty is None else duty
    return duty / (2 * math.pi * r * c)


def bandpass_q(r, c, paths=PATHS, duty=None, f_ch=CHOP_FREQUENCY):
    return f_ch / (2 * baseband_corner(r, c, paths, duty))


def charge(v_start, v_line, span, r, c):
    """Capacitor voltage after span seconds on a constant line through r."""
    return v_line + (v_start - v_line) * math.exp(-span / (r * c))


def lowpass_gain(frequency, corner):
    return 1 / math.sqrt(1 + (frequency / corner) ** 2)


# ------------------------------------------------------------------------------
# Phase windows
# ------------------------------------------------------------------------------

def windows(gap=HALF_CLOCK, rise_lag=(0, 0, 0, 0), fall_lag=(0, 0, 0, 0)):
    """Connected window (start, stop) of each path within one chopping period.

    Quarter k starts at (k - 1) T / 4. Its path closes one gap later, when the
    phase rises, and opens at the end of the quarter. The lags are the clock
    generator's edge delays of each phase output.
    """
    spans = []
    for path in range(PATHS):
        begin = path * QUARTER
        spans.append((begin + gap + rise_lag[path], begin + QUARTER + fall_lag[path]))
    return spans


def chopper_sign(moment, delay=0.0):
    """Chopper sign m: +1 in quarters 1 and 2, -1 in quarters 3 and 4."""
    phase = np.mod(np.asarray(moment) - delay, CHOP_PERIOD)
    return np.where(phase < CHOP_PERIOD / 2, 1.0, -1.0)


# ------------------------------------------------------------------------------
# Read-out
# ------------------------------------------------------------------------------

# Path 2 reads quarter 2 (m = +1) and path 4 quarter 4 (m = -1), so on the P
# line OUTAP - OUTAN = Cp2 - Cp4 carries +A Vin, and on the N line, which
# carries -A Vin / 2, OUTBP - OUTBN = Cn4 - Cn2 does. A line offset reaches
# both capacitors of a pair equally and drops out of the difference.


def pair_a(caps_p):
    return caps_p[..., 1] - caps_p[..., 3]


def pair_b(caps_n):
    return caps_n[..., 3] - caps_n[..., 1]
