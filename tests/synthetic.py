# ==============================================================================
# synthetic.py   Synthetic bench records with known answers
# ==============================================================================

import numpy as np

STEP = 50e-9


def grid(stop, step=STEP):
    return np.arange(0.0, stop + step / 2, step)


def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        data = np.column_stack([time] + [columns[name] for name in names])
        np.savetxt(handle, data, fmt="%.12e")


def first_order(time, source, corner):
    """Exact response of a first-order low-pass started from rest, on a uniform grid."""
    step = time[1] - time[0]
    alpha = np.exp(-2 * np.pi * corner * step)
    output = np.zeros_like(source)
    for index in range(1, len(source)):
        output[index] = alpha * output[index - 1] + (1 - alpha) * source[index - 1]
    return output


def chopper_ripple(time, amplitude, period=20e-6):
    """A periodic ripple shape with a known peak: a sharp dip and its recovery."""
    samples = int(round(period / STEP))
    index = np.rint(np.asarray(time) / STEP).astype(int)
    phase = (index % samples) / samples
    shape = np.where(phase < 0.25, -np.exp(-phase / 0.05), 0.0)
    shape = shape - shape.mean()
    return amplitude * shape / np.max(np.abs(shape))


def chopper_step(time, start, level, onset, ratio, period=20e-6):
    """A first-order approach from start to level, beginning at onset.

    The remaining distance falls by `ratio` every period, so the means of
    whole periods counted from onset approach level geometrically.
    """
    elapsed = np.clip(np.asarray(time) - onset, 0.0, None)
    return level + (start - level) * ratio ** (elapsed / period)


# ------------------------------------------------------------------------------
# Clock generator records
# ------------------------------------------------------------------------------

CLOCK_PERIOD = 2.5e-6
VDD = 1.2
OUTPUTS = ("cha", "chb", "ph1", "ph2", "ph3", "ph4", "grstn")


def clock_edges(stop, first_rise=1.25e-6):
    """Rising and falling CLK edge times, rising at first_rise + k 2.5 us."""
    rising = first_rise + CLOCK_PERIOD * np.arange(int(stop / CLOCK_PERIOD) + 4)
    return rising, rising + CLOCK_PERIOD / 2


def right_edges(stop, release, gap=2e-9, first_rise=1.25e-6):
    """Output edges of a right generator, as (time, level) lists, with the
    chopper gap on each closing edge."""
    rising, falling = clock_edges(stop, first_rise)
    start = np.searchsorted(rising, release)
    rise = rising[start:]
    fall = falling[start:]
    edges = {name: [] for name in OUTPUTS}

    edges["cha"].append((rise[2] + gap, 1))
    edges["chb"].append((rise[2] + gap, 1))
    edges["grstn"].append((rise[4], 1))
    edges["chb"].append((rise[4], 0))

    quarter = 0
    while rise[4 + 2 * quarter] < stop:
        begin = rise[4 + 2 * quarter]
        phase = f"ph{quarter % 4 + 1}"
        edges[phase] += [(fall[4 + 2 * quarter], 1), (rise[6 + 2 * quarter], 0)]
        if quarter % 4 == 2:
            edges["cha"].append((begin, 0))
            edges["chb"].append((begin + gap, 1))
        elif quarter % 4 == 0 and quarter > 0:
            edges["chb"].append((begin, 0))
            edges["cha"].append((begin + gap, 1))
        quarter += 1
    return edges


def waveform(time, edges, ramp=0.5e-9):
    """Levels between 0 and VDD stepping through each edge with a short ramp."""
    values = np.zeros_like(time)
    for moment, level in sorted(edges):
        blend = np.clip((time - moment) / ramp + 0.5, 0.0, 1.0)
        values = values * (1 - blend) + level * VDD * blend
    return values


def clock_columns(time, stop, release, edges, first_rise=1.25e-6):
    rising, falling = clock_edges(stop, first_rise)
    clock = [(t, 1) for t in rising] + [(t, 0) for t in falling]
    columns = {"clk": waveform(time, clock, ramp=5e-9),
               "rstn": waveform(time, [(release, 1)], ramp=5e-9)}
    for name, moments in edges.items():
        columns[name] = waveform(time, moments)
    return columns


def clock_record(path, stop, release=5.6e-6, first_rise=0.0):
    """A right clock generator record on a sparse grid that is dense at every
    edge, like the simulator's own time steps."""
    edges = right_edges(stop, release, first_rise=first_rise)
    rising, falling = clock_edges(stop, first_rise)
    moments = np.concatenate([rising, falling, [release]]
                             + [np.array([t for t, _ in edges[name]]) for name in OUTPUTS])
    near = (moments[:, None] + np.linspace(-6e-9, 6e-9, 25)[None, :]).ravel()
    time = np.unique(np.round(np.concatenate([near, np.arange(0.0, stop, 100e-9), [stop]]), 13))
    time = time[(time >= 0) & (time <= stop)]
    write(path, time, clock_columns(time, stop, release, edges, first_rise))
    return path
