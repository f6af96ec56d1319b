# ==============================================================================
# chain.py   Chopper, gain stage and demodulator as one linear system
# ==============================================================================

import dataclasses

import numpy as np
from scipy.linalg import expm

from . import npath
from .params import CHOP_PERIOD, HALF_CLOCK, PATHS

# ------------------------------------------------------------------------------
# State vector
# ------------------------------------------------------------------------------

# The gain stage carries the chopped input u through two settling poles, a
# fast one (tau_1) and a slow tail of weight alpha (tau_2), and the high-pass
# of its DC feedback element (tau_d). The OTA's own input n (offset and noise)
# takes the same path with the noise gain A + 1, and unity below the
# high-pass corner. Each path capacitor is a voltage on its line's common
# mode. u, n and a constant one are held as states, so one matrix exponential
# per segment gives the exact response to a constant input, including the
# exponential charge of every connected capacitor through R_line.
SETTLE, TAIL, DROOP = 0, 1, 2
SETTLE_OTA, TAIL_OTA, DROOP_OTA = 3, 4, 5
CAPS_P = slice(6, 10)
CAPS_N = slice(10, 14)
INPUT, OTA_INPUT, ONE = 14, 15, 16
STATES = 17
CELLS_STEADY = 16


@dataclasses.dataclass
class Paths:
    """Per-path values of both lines, P line first, in farad, ohm and coulomb."""

    caps: np.ndarray          # (2, 4)
    r_line: np.ndarray        # (2, 4)
    inject: np.ndarray        # (2, 4) turn-off charge into the capacitor
    boost: np.ndarray         # (2, 4) charge drawn from the bus at connect


def paths_of(params, draw=None):
    caps = np.array([params.path_caps_p, params.path_caps_n], dtype=float)
    r_line = np.full((2, PATHS), params.r_line)
    inject = np.full((2, PATHS), params.inject_fc * 1e-15)
    boost = np.full((2, PATHS), params.boost_fc * 1e-15)
    if draw is not None:
        caps = caps * (1 + draw.caps)
        r_line = r_line + draw.ron
        inject = inject + draw.inject
        boost = boost + draw.boost
    return Paths(caps, r_line, inject, boost)


def stage_rows(params):
    """Settled-signal row (before the high-pass) and output row of the gain stage."""
    settled = np.zeros(STATES)
    settled[SETTLE] = 1 - params.tail
    settled[TAIL] = params.tail
    settled_ota = np.zeros(STATES)
    settled_ota[SETTLE_OTA] = 1 - params.tail
    settled_ota[TAIL_OTA] = params.tail
    output = params.gain * settled + (params.gain + 1) * settled_ota
    output[DROOP] = -params.gain
    output[DROOP_OTA] = -params.gain
    return settled, settled_ota, output


def line_voltages(params):
    """Rows giving OP and ON (on their common mode) as functions of the state."""
    output = stage_rows(params)[2]
    return 0.5 * output, -0.5 * output


def system_matrix(params, paths, connected):
    """d(state)/dt = M state while path `connected` (0 to 3, or None) is closed."""
    matrix = np.zeros((STATES, STATES))
    settled, settled_ota, _ = stage_rows(params)
    for first, tail, droop, source, row in ((SETTLE, TAIL, DROOP, INPUT, settled),
                                           (SETTLE_OTA, TAIL_OTA, DROOP_OTA, OTA_INPUT, settled_ota)):
        matrix[first, source] = 1 / params.settle_tau
        matrix[first, first] = -1 / params.settle_tau
        matrix[tail, source] = 1 / params.tail_tau
        matrix[tail, tail] = -1 / params.tail_tau
        matrix[droop] = row / params.droop_tau
        matrix[droop, droop] = -1 / params.droop_tau

    if connected is not None:
        for line, (caps, row) in enumerate(zip((CAPS_P, CAPS_N), line_voltages(params))):
            index = caps.start + connected
            rate = 1 / (paths.r_line[line, connected] * paths.caps[line, connected])
            matrix[index] += rate * row
            matrix[index, index] -= rate
    return matrix


# ------------------------------------------------------------------------------
# One chopping period
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Segment:
    begin: float
    end: float
    connected: object
    sign: float
    cell: int


def plan(params, samples):
    """Segments of one period, split at every edge and at `samples` sample times.

    The period starts at the start of quarter 1. Sample times are multiples of
    T / samples, and each segment takes the OTA input of the sample cell in
    which it lies.
    """
    spans = npath.windows(params.gap, params.rise_lag, params.fall_lag)
    edges = {0.0, CHOP_PERIOD}
    for start, stop in spans:
        edges.update((start % CHOP_PERIOD, stop % CHOP_PERIOD))
    edges.update((params.chop_delay % CHOP_PERIOD, (CHOP_PERIOD / 2 + params.chop_delay) % CHOP_PERIOD))
    step = CHOP_PERIOD / samples
    edges.update(k * step for k in range(samples))
    times = np.array(sorted(edges))
    times = times[np.concatenate(([True], np.diff(times) > 1e-13))]
    if times[-1] < CHOP_PERIOD - 1e-13:
        times = np.append(times, CHOP_PERIOD)
    else:
        times[-1] = CHOP_PERIOD

    segments = []
    for begin, end in zip(times[:-1], times[1:]):
        middle = 0.5 * (begin + end)
        connected = None
        for path, (start, stop) in enumerate(spans):
            if start <= middle < stop or start <= middle + CHOP_PERIOD < stop:
                connected = path
        sign = float(npath.chopper_sign(middle, params.chop_delay)) if params.chopped else 1.0
        segments.append(Segment(begin, end, connected, sign, int(middle // step)))
    return segments, spans


@dataclasses.dataclass
class PeriodMap:
    """State after one period and outputs at its sample times, as linear maps.

    next = phi x + b_input u + b_ota n, with u the input voltage of each
    segment (before chopping) and n the OTA input of each sample cell. Each
    output row (pair A, pair B) at sample s is h[s] x + d_input[s] u + d_ota[s] n.
    """

    phi: np.ndarray
    b_input: np.ndarray
    b_ota: np.ndarray
    h: np.ndarray
    d_input: np.ndarray
    d_ota: np.ndarray
    middles: np.ndarray
    samples: int


def pair_rows():
    rows = np.zeros((2, STATES))
    rows[0, CAPS_P.start + 1] = 1
    rows[0, CAPS_P.start + 3] = -1
    rows[1, CAPS_N.start + 3] = 1
    rows[1, CAPS_N.start + 1] = -1
    return rows


def period_map(params, samples=16, draw=None):
    segments, spans = plan(params, samples)
    paths = paths_of(params, draw)
    count = len(segments)
    width = STATES + count + samples
    inputs = slice(STATES, STATES + count)
    otas = slice(STATES + count, width)

    # each column of `state` is the dependence on one basis element
    state = np.zeros((STATES, width))
    state[:, :STATES] = np.eye(STATES)
    cache = {}
    rows = pair_rows()
    h = np.zeros((samples, 2, STATES))
    d_input = np.zeros((samples, 2, count))
    d_ota = np.zeros((samples, 2, samples))
    step = CHOP_PERIOD / samples
    starts = {round(start % CHOP_PERIOD / 1e-12): path for path, (start, _) in enumerate(spans)}
    stops = {round(stop % CHOP_PERIOD / 1e-12): path for path, (_, stop) in enumerate(spans)}

    def jumps(moment):
        key = round(moment % CHOP_PERIOD / 1e-12)
        if key in starts:
            path = starts[key]
            for line, caps in enumerate((CAPS_P, CAPS_N)):
                state[caps.start + path] -= paths.boost[line, path] / paths.caps[line, path] * state[ONE]
        if key in stops:
            path = stops[key]
            for line, caps in enumerate((CAPS_P, CAPS_N)):
                state[caps.start + path] += paths.inject[line, path] / paths.caps[line, path] * state[ONE]

    for index, segment in enumerate(segments):
        if abs(segment.begin / step - round(segment.begin / step)) < 1e-6:
            sample = int(round(segment.begin / step)) % samples
            h[sample] = rows @ state[:, :STATES]
            d_input[sample] = rows @ state[:, inputs]
            d_ota[sample] = rows @ state[:, otas]
        if index:
            jumps(segment.begin)

        state[INPUT] = 0
        state[INPUT, STATES + index] = segment.sign
        state[OTA_INPUT] = 0
        state[OTA_INPUT, STATES + count + segment.cell] = 1
        span = segment.end - segment.begin
        key = (segment.connected, round(span / 1e-13))
        if key not in cache:
            cache[key] = expm(system_matrix(params, paths, segment.connected) * span)
        state = cache[key] @ state
    jumps(CHOP_PERIOD)

    middles = np.array([0.5 * (s.begin + s.end) for s in segments])
    return PeriodMap(state[:, :STATES], state[:, inputs], state[:, otas], h, d_input, d_ota,
                     middles, samples)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def start_state(lag=0.0, offset=0.0):
    """Gain stage at rest with its OTA offset settled; pair A and B capacitors at +/- lag.

    At rest the DC feedback element has taken up the OTA's offset, so the
    offset leaves the stage with unity gain.
    """
    state = np.zeros(STATES)
    state[[SETTLE_OTA, TAIL_OTA, DROOP_OTA]] = offset
    state[CAPS_P] = [lag, lag, -lag, -lag]
    state[CAPS_N] = [-lag, -lag, lag, lag]
    state[ONE] = 1
    return state


def run(period, start, vin, ota, periods):
    """Pair outputs at every sample of `periods` periods.

    vin(count) gives the input of every segment of `count` periods (one row a
    period); ota is (periods, samples) of OTA input, or None. Returns the
    outputs (periods, samples, 2) and the state at each period start.
    """
    state = np.array(start, dtype=float)
    inputs = vin(periods)
    outputs = np.zeros((periods, period.samples, 2))
    states = np.zeros((periods + 1, STATES))
    states[0] = state
    for count in range(periods):
        noise = ota[count] if ota is not None else np.zeros(period.samples)
        outputs[count] = (period.h @ state + period.d_input @ inputs[count]
                          + period.d_ota @ noise)
        state = period.phi @ state + period.b_input @ inputs[count] + period.b_ota @ noise
        states[count + 1] = state
    return outputs, states


def record(params, source, periods, samples, begin=0.0, start=None, draw=None):
    """Pair outputs at `samples` a period for `periods` periods from `begin`.

    source(times) gives the input voltage at any times. Returns the sample
    times and the outputs (time, pair).
    """
    period = period_map(params, samples, draw)

    def vin(count):
        return source(begin + np.arange(count)[:, None] * CHOP_PERIOD + period.middles[None, :])

    ota = np.full((periods, samples), params.offset) if params.offset else None
    start = start_state(offset=params.offset) if start is None else start
    outputs, _ = run(period, start, vin, ota, periods)
    times = begin + np.arange(periods * samples) * CHOP_PERIOD / samples
    return times, outputs.reshape(-1, 2)


def sine_record(params, amplitude, frequency, stop, step, begin, lag, draw=None):
    """Pair outputs on a uniform grid from t = 0, chopping from `begin`.

    The path capacitors hold their start values until the first phase, as in
    the chain benches, and the input is a sine from t = 0.
    """
    samples = int(round(CHOP_PERIOD / step))
    periods = int(np.ceil((stop - begin) / CHOP_PERIOD)) + 1

    def source(moments):
        return amplitude * np.sin(2 * np.pi * frequency * moments)

    chopped, flat = record(params, source, periods, samples, begin,
                           start_state(lag, params.offset), draw)
    times = np.arange(int(round(stop / step)) + 1) * step
    result = np.zeros((len(times), 2))
    before = times < begin - 1e-12
    result[before] = [2 * lag, 2 * lag]
    after = np.searchsorted(chopped, times[~before] - 1e-12)
    result[~before] = flat[after]
    return times, source(times), result


def steady_state(params, vin=0.0, draw=None, offset=None, period=None):
    """State at the start of a settled period of a constant input."""
    period = period_map(params, CELLS_STEADY, draw) if period is None else period
    offset = params.offset if offset is None else offset
    inputs = np.full(period.b_input.shape[1], vin)
    ota = np.full(period.samples, offset)
    free = [index for index in range(STATES) if index not in (INPUT, OTA_INPUT, ONE)]
    drive = period.b_input @ inputs + period.b_ota @ ota + period.phi[:, ONE]
    state = np.zeros(STATES)
    state[ONE] = 1
    state[free] = np.linalg.solve(np.eye(len(free)) - period.phi[np.ix_(free, free)], drive[free])
    return state


def steady(params, vin=0.0, samples=64, draw=None, offset=None):
    """Settled period of a constant input: pair outputs at each sample."""
    period = period_map(params, samples, draw)
    offset = params.offset if offset is None else offset
    state = steady_state(params, vin, draw, offset, period)
    inputs = np.full(period.b_input.shape[1], vin)
    ota = np.full(samples, offset)
    return period.h @ state + period.d_input @ inputs + period.d_ota @ ota


# ------------------------------------------------------------------------------
# Gain stage alone
# ------------------------------------------------------------------------------

def gainstage_square(step, samples, gain, settle_tau, tail_tau, tail, droop_tau):
    """Settled output over one period of a unit square wave, +1 in the first half.

    The input is held over each step of a uniform grid of `samples` a period.
    """
    matrix = np.zeros((4, 4))
    matrix[0, 0], matrix[0, 3] = -1 / settle_tau, 1 / settle_tau
    matrix[1, 1], matrix[1, 3] = -1 / tail_tau, 1 / tail_tau
    matrix[2, :2] = np.array([1 - tail, tail]) / droop_tau
    matrix[2, 2] = -1 / droop_tau
    transition = expm(matrix * step)[:3]
    half = samples // 2

    # period map of the three states, then the settled start
    state = np.zeros((3, 4))
    state[:, :3] = np.eye(3)
    history = np.zeros((samples, 3, 4))
    for index in range(samples):
        history[index] = state
        state = np.column_stack([transition[:, :3] @ state[:, :3],
                                 transition[:, :3] @ state[:, 3] + transition[:, 3]
                                 * (1.0 if index < half else -1.0)])
    start = np.linalg.solve(np.eye(3) - state[:, :3], state[:, 3])
    trace = history[:, :, :3] @ start + history[:, :, 3]
    return gain * ((1 - tail) * trace[:, 0] + tail * trace[:, 1] - trace[:, 2])
