# ==============================================================================
# chopper.py   Offset, ripple and step gain of a chopped output
# ==============================================================================
"""Offset and ripple from whole chopping periods, gain from a DC input step."""

import numpy as np

from .records import RecordError

SETTLED_UV = 0.5

# Five period means of a step with two time constants, whose fitted limit is
# 40% off, still fit one geometric approach within 0.7% of the change, so the
# fit residual is held to 0.1%. The bench's steps fit within about 1e-6.
FIT_RESIDUAL = 1e-3
GAIN_MIN = 1.0
STEP_PERIODS_MIN = 4


def periods(values, samples_per_period, count):
    """The last `count` whole periods of values, one period a row."""
    needed = samples_per_period * count
    if len(values) < needed:
        raise RecordError(f"window holds {len(values)} samples, {needed} are needed")
    return np.asarray(values[-needed:], dtype=float).reshape(count, samples_per_period)


def halves_difference(values, gain):
    """Difference between the means of the two halves, input-referred, in uV."""
    half = len(values) // 2
    return abs(np.mean(values[:half]) - np.mean(values[half:2 * half])) / abs(gain) * 1e6


def check_settled(values, gain, label):
    """Refuse a window whose two halves differ by more than SETTLED_UV at the input."""
    difference = halves_difference(values, gain)
    if difference > SETTLED_UV:
        raise RecordError(f"{label} window is still settling: halves differ by "
                          f"{difference:.3g} uV at the input (limit {SETTLED_UV} uV)")
    return difference


def ripple_peak(values, samples_per_period, count):
    """Peak of the synchronous average after its mean and linear trend are removed.

    The trend is fitted to the period means, so the ripple's own shape within a
    period does not leak into it.
    """
    rows = periods(values, samples_per_period, count)
    means = rows.mean(axis=1)
    slope, _ = np.polyfit(np.arange(count), means, 1)
    ramp = slope * np.arange(rows.size).reshape(rows.shape) / samples_per_period
    average = (rows - ramp).mean(axis=0)
    average -= average.mean()
    return float(np.max(np.abs(average)))


def geometric_limit(means, label):
    """Limit Y of period means that follow Y + C r^k, with r and the fit residual.

    r comes from the successive differences by least squares, then Y and C
    from a linear least-squares fit with r held.
    """
    differences = np.diff(means)
    spread = np.dot(differences[:-1], differences[:-1])
    ratio = np.dot(differences[1:], differences[:-1]) / spread if spread > 0 else np.nan
    if not 0 < ratio < 1:
        raise RecordError(f"{label} step does not settle geometrically "
                          f"(ratio {ratio:.3g} per period)")
    basis = np.column_stack([np.ones(len(means)), ratio ** np.arange(len(means))])
    fit, *_ = np.linalg.lstsq(basis, means, rcond=None)
    residual = float(np.max(np.abs(means - basis @ fit)))
    return float(fit[0]), float(ratio), residual


def offset_and_ripple(zero, step, step_volts, samples_per_period, count, label="output"):
    """Input-referred offset and ripple, in volts, with the gain from a DC step.

    zero holds the output at Vin = 0, at least `count` whole periods long.
    step holds whole periods after Vin stepped from 0 to step_volts, from the
    first period that the fit may use. Returns (offset, ripple, gain, halves),
    halves being the Vin = 0 window's halves difference in uV.
    """
    zero_rows = periods(zero, samples_per_period, count)
    zero_level = zero_rows.mean()

    whole = len(step) // samples_per_period
    if whole < STEP_PERIODS_MIN:
        raise RecordError(f"{label} step window holds {whole} whole periods, "
                          f"{STEP_PERIODS_MIN} are needed")
    means = np.asarray(step[:whole * samples_per_period], dtype=float)
    means = means.reshape(whole, samples_per_period).mean(axis=1)
    if abs(means[-1] - zero_level) < GAIN_MIN * abs(step_volts):
        raise RecordError(f"{label} does not respond to the input step")

    limit, ratio, residual = geometric_limit(means, label)
    change = limit - zero_level
    if residual > FIT_RESIDUAL * abs(change):
        raise RecordError(f"{label} step does not fit a geometric approach: residual "
                          f"{residual:.3g} V against a change of {abs(change):.3g} V")
    gain = change / step_volts

    halves = check_settled(zero_rows.reshape(-1), gain, f"{label} Vin = 0")
    offset = zero_level / gain
    ripple = ripple_peak(zero, samples_per_period, count) / abs(gain)
    return float(offset), float(ripple), float(gain), float(halves)
