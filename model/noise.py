# ==============================================================================
# noise.py   OTA offset and 1/f noise records
# ==============================================================================

import numpy as np
from scipy import signal

from .params import CHOP_PERIOD


def flicker(count, rate, white_nv, corner_hz, generator):
    """1/f part of S(f) = W^2 (1 + fc / f), one value per 1/rate, in volt.

    Seeded white noise is shaped in the frequency domain. The one-sided
    density of the result is W^2 fc / f above the record's lowest bin.
    """
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt((white_nv * 1e-9) ** 2 * corner_hz / frequency[1:] * rate / 2)
    return np.fft.irfft(spectrum * shape, count)


def white(shape, hold, white_nv, generator):
    """White noise held over `hold` seconds a value, of one-sided density W^2."""
    return generator.standard_normal(shape) * white_nv * 1e-9 / np.sqrt(2 * hold)


def ota_input(periods, cells, params, generator, offset=None):
    """OTA input (offset, 1/f and white noise) for each cell of each period."""
    offset = params.offset if offset is None else offset
    slow = flicker(periods, 1 / CHOP_PERIOD, params.white_nv, params.flicker_corner_hz, generator)
    fast = white((periods, cells), CHOP_PERIOD / cells, params.white_nv, generator)
    return offset + slow[:, None] + fast


def density(values, rate, segment, frequencies):
    """Density of values in V/rtHz, averaged over log bands around each frequency."""
    frequency, power = signal.welch(values, fs=rate, nperseg=segment, detrend="constant")
    edges = np.sqrt(frequencies[1:] * frequencies[:-1])
    low = np.concatenate(([frequencies[0] / (edges[0] / frequencies[0])], edges))
    high = np.concatenate((edges, [frequencies[-1] * frequencies[-1] / edges[-1]]))
    result = []
    for bottom, top in zip(low, high):
        inside = (frequency >= bottom) & (frequency < top) & (frequency > 0)
        if not inside.any():
            raise ValueError(f"no Welch bin between {bottom:.3g} and {top:.3g} Hz")
        result.append(np.sqrt(np.mean(power[inside])))
    return np.array(result)


def corner(frequencies, densities, floor_band=(100.0, 1000.0)):
    """Frequency below which the density stays 3 dB over its floor, or nan."""
    inside = (frequencies >= floor_band[0]) & (frequencies <= floor_band[1])
    floor = np.median(densities[inside])
    above = densities > np.sqrt(2) * floor
    if not above.any():
        return float("nan"), floor
    index = np.flatnonzero(above)[-1]
    if index + 1 >= len(frequencies):
        return float(frequencies[-1]), floor
    return float(frequencies[index + 1]), floor
