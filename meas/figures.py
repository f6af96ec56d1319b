# ==============================================================================
# figures.py   Bench figures from chain records
# ==============================================================================
"""Figures of the chain benches, printed as `name = value` lines.

Both output pairs are measured: pair A (OUTAP - OUTAN) and pair B
(OUTBP - OUTBN) must each carry +A Vin. Where a limit is judged, the pair
that is worse against it is printed, and a pair of the wrong polarity fails
the run.
"""

import numpy as np

from . import bandwidth, chopper, edges, sine
from .records import RecordError, load

PAIRS = ("outa", "outb")

# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

CHOP_PERIOD = 20e-6

CHAIN_FREQUENCY = 200.0
CHAIN_WINDOW = (0.2e-3, 0.4e-3)
POWERUP_WINDOW = (0.5e-3, 1.0e-3)

BW_TONES = tuple(k * 1e4 / 6 for k in (1, 2, 3, 4))
BW_WINDOW = (0.6e-3, 1.2e-3)

# The offset bench holds Vin = 0 until OFFSET_T0, a chopping-period boundary,
# and then steps it to +1 mV. Offset and ripple come from the last
# OFFSET_PERIODS periods before the step, the gain from the periods after the
# first one that follows it.
OFFSET_STEP = 1e-3
OFFSET_PERIODS = 10
OFFSET_T0 = 437.5e-6
OFFSET_SKIP = 1
OFFSET_GAIN_PERIODS = 5
OFFSET_RECORD_END = OFFSET_T0 + (OFFSET_SKIP + OFFSET_GAIN_PERIODS) * CHOP_PERIOD
BOUNDARY_TOLERANCE = 50e-9


def worst_two_sided(values, low, high):
    """The value with the least margin to either bound."""
    return min(values, key=lambda value: min(value - low, high - value))


def worst_magnitude(values):
    return max(values, key=abs)


def check_polarity(gains):
    for pair, gain in gains.items():
        if gain <= 0:
            raise RecordError(f"{pair} has inverted polarity (gain {gain:.4g})")


def check_clock(folder, name, stop):
    """Refuse a chain record whose clock generator edges are off the phase table."""
    record = load(folder / f"{name}_edges.dat", edges.SIGNALS, stop=stop, uniform=False)
    return edges.check_record(record)


def sine_gains(folder, name, span):
    """The chain record and its gain figures over span."""
    check_clock(folder, name, span[1])
    record = load(folder / f"{name}.dat", ("vin",) + PAIRS, stop=span[1])
    window = record.window(*span)
    gains = {pair: sine.signed_gain(window.time, window[pair], window["vin"], CHAIN_FREQUENCY,
                                     trend=False)
             for pair in PAIRS}
    check_polarity(gains)
    decibels = [sine.gain_db(gain) for gain in gains.values()]
    return record, {
        "gain_a_db": decibels[0],
        "gain_b_db": decibels[1],
        "gain_db": worst_two_sided(decibels, 37.0, 39.0),
    }


def chain(folder):
    return sine_gains(folder, "chain", CHAIN_WINDOW)[1]


def powerup(folder):
    """Gain after a cold start, and the start-up time of the later pair.

    The start-up time runs from the start of the supply ramp (t = 0) until the
    output stays within 1% of the settled sine fitted over the window.
    """
    record, figures = sine_gains(folder, "powerup", POWERUP_WINDOW)
    times = [sine.settling_time(record.time, record[pair], CHAIN_FREQUENCY, POWERUP_WINDOW)
             for pair in PAIRS]
    figures["startup_us"] = 1e6 * max(times)
    return figures


def bw(folder):
    check_clock(folder, "bw", BW_WINDOW[1])
    record = load(folder / "bw.dat", ("vin",) + PAIRS, stop=BW_WINDOW[1])
    window = record.window(*BW_WINDOW)
    corners = {}
    gains = {}
    for pair in PAIRS:
        responses = bandwidth.tone_response(window.time, window[pair], window["vin"], BW_TONES)
        corners[pair], gains[pair] = bandwidth.first_order_corner(BW_TONES, responses)
    check_polarity(gains)
    kilohertz = [corner / 1e3 for corner in corners.values()]
    return {
        "bw_a_khz": kilohertz[0],
        "bw_b_khz": kilohertz[1],
        "bw_khz": worst_two_sided(kilohertz, 1.5, 4.5),
    }


def check_boundary(clock, moment):
    """Refuse a bench time that is not a chopping-period boundary.

    Quarter 1 of the first period starts when GRSTN rises.
    """
    first = clock.placed["grstn", "rise", 0][1]
    periods = (moment - first) / CHOP_PERIOD
    if periods < 0 or abs(periods - round(periods)) * CHOP_PERIOD > BOUNDARY_TOLERANCE:
        raise RecordError(f"{moment * 1e6:.6g} us is not a chopping-period boundary "
                          f"(GRSTN rose at {first * 1e6:.6g} us)")


def offset(folder):
    clock = check_clock(folder, "offset", OFFSET_RECORD_END)
    check_boundary(clock, OFFSET_T0)
    record = load(folder / "offset.dat", PAIRS, stop=OFFSET_RECORD_END)
    samples = int(round(CHOP_PERIOD / record.step))
    if abs(samples * record.step - CHOP_PERIOD) > 1e-3 * CHOP_PERIOD:
        raise RecordError("record step does not divide the chopping period")

    zero = record.window(OFFSET_T0 - OFFSET_PERIODS * CHOP_PERIOD, OFFSET_T0)
    step = record.window(OFFSET_T0 + OFFSET_SKIP * CHOP_PERIOD, OFFSET_RECORD_END)
    results = {pair: chopper.offset_and_ripple(zero[pair], step[pair], OFFSET_STEP, samples,
                                               OFFSET_PERIODS, label=pair)
               for pair in PAIRS}
    gains = {pair: results[pair][2] for pair in PAIRS}
    check_polarity(gains)

    offsets = [1e6 * results[pair][0] for pair in PAIRS]
    ripples = [1e6 * results[pair][1] for pair in PAIRS]
    return {
        "offset_a_uv": offsets[0],
        "offset_b_uv": offsets[1],
        "offset_uv": abs(worst_magnitude(offsets)),
        "ripple_a_uv": ripples[0],
        "ripple_b_uv": ripples[1],
        "ripple_uv": worst_magnitude(ripples),
        "offset_gain_db": float(sine.gain_db(min(gains.values(), key=abs))),
        "offset_halves_uv": max(results[pair][3] for pair in PAIRS),
    }


SUPPLY_END = 0.12e-3


def supply(folder):
    """The supply bench prints its own current; its record is checked here."""
    return {"edges_off": check_clock(folder, "supply", SUPPLY_END).edges_off}


BENCHES = {"chain": chain, "powerup": powerup, "bw": bw, "offset": offset, "supply": supply}


def format_figures(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
