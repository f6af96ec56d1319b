# ==============================================================================
# records.py   Long model records outside CI
# ==============================================================================

import argparse
import dataclasses
import pathlib
import time

import numpy as np

from scipy import signal

from meas.chopper import ripple_peak

from . import chain, noise
from .params import CHOP_PERIOD, PATHS, Params

SEED = 20261222
CELLS = 16
RIPPLE_SAMPLES = 64

# ------------------------------------------------------------------------------
# Mismatch of one sample
# ------------------------------------------------------------------------------

# Standard deviations from the kit's mismatch libraries: cap_cmim carries
# 1% / sqrt(area in um^2) per unit, and sg13_lv_nmos 3.9 mV um of Vt and
# 0.5% um of mobility over sqrt(W L). A demodulator switch (0.5 um by
# 0.13 um) then has 15 mV of Vt and 2% of mobility, about 3% of Ron at a
# 0.75 V overdrive, and its channel charge moves with the same 2% of Vt. The
# OTA offset is that of the input pair alone (120 um by 1 um, both sides).
UNIT_CAP_SIGMA = 0.01 / np.sqrt(25.8 * 25.8)
RON_SIGMA = 0.03
CHARGE_SIGMA = 0.02
OFFSET_SIGMA = np.sqrt(2) * 3.9e-3 / np.sqrt(120 * 1)


@dataclasses.dataclass
class Draw:
    caps: np.ndarray          # relative, (2, 4)
    ron: np.ndarray           # ohm, (2, 4)
    inject: np.ndarray        # coulomb, (2, 4)
    boost: np.ndarray         # coulomb, (2, 4)
    offset: float             # OTA input, volt


def draw(params, generator):
    units = np.round(np.array([params.path_caps_p, params.path_caps_n]) / 1e-12)
    shape = (2, PATHS)
    return Draw(
        caps=generator.standard_normal(shape) * UNIT_CAP_SIGMA / np.sqrt(units),
        ron=generator.standard_normal(shape) * RON_SIGMA * params.ron,
        inject=generator.standard_normal(shape) * CHARGE_SIGMA * abs(params.inject_fc) * 1e-15,
        boost=generator.standard_normal(shape) * CHARGE_SIGMA * abs(params.boost_fc) * 1e-15,
        offset=float(generator.standard_normal() * OFFSET_SIGMA))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def dc_gain(params, sample=None):
    return chain.steady(params, vin=1e-3, draw=sample, offset=0.0).mean(axis=0) / 1e-3


def modes(period):
    """Eigenvectors of the period map, refused when they are near dependent."""
    values, vectors = np.linalg.eig(period.phi)
    if np.linalg.cond(vectors) > 1e9:
        raise ValueError("the period map has near-dependent modes; use chain.run")
    return values, vectors, np.linalg.inv(vectors)


def noise_record(params, seconds, segment_seconds, generator, chunk=250_000):
    """Input-referred density of the chopped chain and of the OTA input itself.

    Pair A is averaged over each period. The period map is run mode by mode,
    each mode a first-order recursion, so a record of minutes takes seconds.
    """
    period = chain.period_map(params, CELLS)
    periods = int(round(seconds / CHOP_PERIOD))
    gain = dc_gain(params)[0]
    values, vectors, inverse = modes(period)
    mean_h = period.h[:, 0].mean(axis=0) @ vectors
    mean_d = period.d_ota[:, 0].mean(axis=0)
    drive = inverse @ period.b_ota
    slow = noise.flicker(periods, 1 / CHOP_PERIOD, params.white_nv, params.flicker_corner_hz,
                         generator)

    modal = inverse @ chain.start_state()
    output = np.zeros(periods)
    plain = np.zeros(periods)
    for begin in range(0, periods, chunk):
        count = min(chunk, periods - begin)
        ota = slow[begin:begin + count, None] + noise.white((count, CELLS), CHOP_PERIOD / CELLS,
                                                            params.white_nv, generator)
        inputs = drive @ ota.T
        trace = np.zeros((len(values), count), dtype=complex)
        for mode, value in enumerate(values):
            filtered, _ = signal.lfilter([1.0], [1.0, -value], inputs[mode], zi=[value * modal[mode]])
            trace[mode, 0] = modal[mode]
            trace[mode, 1:] = filtered[:-1]
            modal[mode] = filtered[-1]
        output[begin:begin + count] = np.real(mean_h @ trace) + ota @ mean_d
        plain[begin:begin + count] = ota.mean(axis=1)

    frequencies = np.logspace(-1, 4, 51)
    segment = int(round(segment_seconds / CHOP_PERIOD))
    chopped = noise.density(output / gain, 1 / CHOP_PERIOD, segment, frequencies)
    unchopped = noise.density(plain, 1 / CHOP_PERIOD, segment, frequencies)
    return frequencies, chopped, unchopped


def ripple_record(params, seconds, generator, chunk_seconds=1.0):
    """Offset and ripple of each chunk of a long Vin = 0 record with OTA noise.

    The record is run a chunk at a time. The ripple of the whole record is
    the synchronous average of every period less the linear trend of the
    period means, as meas.chopper.ripple_peak takes it.
    """
    period = chain.period_map(params, RIPPLE_SAMPLES)
    periods = int(round(seconds / CHOP_PERIOD))
    per_chunk = int(round(chunk_seconds / CHOP_PERIOD))
    gain = dc_gain(params)
    slow = noise.flicker(periods, 1 / CHOP_PERIOD, params.white_nv, params.flicker_corner_hz,
                         generator)
    inputs = period.b_input.shape[1]

    state = chain.steady_state(params, offset=params.offset)
    chunks = []
    means = np.zeros((periods, 2))
    total = np.zeros((RIPPLE_SAMPLES, 2))
    for begin in range(0, periods, per_chunk):
        count = min(per_chunk, periods - begin)
        ota = params.offset + slow[begin:begin + count, None] + noise.white(
            (count, RIPPLE_SAMPLES), CHOP_PERIOD / RIPPLE_SAMPLES, params.white_nv, generator)
        outputs, states = chain.run(period, state, lambda rows: np.zeros((rows, inputs)), ota, count)
        state = states[-1]
        outputs = outputs / gain
        means[begin:begin + count] = outputs.mean(axis=1)
        total += outputs.sum(axis=0)
        chunks.append([(outputs[:, :, pair].mean(),
                        ripple_peak(outputs[:, :, pair].reshape(-1), RIPPLE_SAMPLES, count))
                       for pair in range(2)])

    whole = []
    index = np.arange(periods)
    for pair in range(2):
        slope, _ = np.polyfit(index, means[:, pair], 1)
        average = total[:, pair] / periods - slope * (index.mean() + np.arange(RIPPLE_SAMPLES) / RIPPLE_SAMPLES)
        whole.append(float(np.max(np.abs(average - average.mean()))))
    return np.array(chunks), whole


def mismatch_record(params, count, generator):
    """Offset and ripple of each pair over `count` mismatch draws, input-referred."""
    rows = []
    for _ in range(count):
        sample = draw(params, generator)
        gain = dc_gain(params, sample)
        zero = chain.steady(params, vin=0.0, samples=64, draw=sample, offset=sample.offset)
        offsets = zero.mean(axis=0) / gain
        ripples = np.abs(zero - zero.mean(axis=0)).max(axis=0) / np.abs(gain)
        rows.append([offsets[0], offsets[1], ripples[0], ripples[1], sample.offset])
    return np.array(rows)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def parse(arguments, name, defaults):
    parser = argparse.ArgumentParser(prog=f"python3 -m model {name}")
    parser.add_argument("--params", required=True, type=pathlib.Path,
                        help="model_params.json written by the model bench")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--seed", type=int, default=SEED)
    for option, value in defaults.items():
        parser.add_argument(f"--{option}", type=type(value), default=value)
    return parser.parse_args(arguments)


def report(lines, path):
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    print(text, end="")
    return text


def noise_command(arguments):
    options = parse(arguments, "noise", {"seconds": 100.0, "segment": 50.0})
    params = Params.load(options.params)
    began = time.process_time()
    frequencies, chopped, unchopped = noise_record(params, options.seconds, options.segment,
                                                   np.random.default_rng(options.seed))
    cpu = time.process_time() - began
    options.out.parent.mkdir(parents=True, exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write("frequency_hz,chopped_nv_rthz,unchopped_nv_rthz\n")
        for row in zip(frequencies, chopped * 1e9, unchopped * 1e9):
            handle.write(f"{row[0]:.6g},{row[1]:.6g},{row[2]:.6g}\n")
    chopped_corner, chopped_floor = noise.corner(frequencies, chopped)
    at = {f: np.interp(np.log10(f), np.log10(frequencies), chopped) * 1e9 for f in (0.1, 1, 1e3)}
    at_plain = {f: np.interp(np.log10(f), np.log10(frequencies), unchopped) * 1e9 for f in (0.1, 1, 1e3)}
    if np.isnan(chopped_corner):
        chopped_line = (f"chopped_corner_hz: none, the density stays within 3 dB of its floor "
                        f"down to {frequencies[0]:g} Hz")
    else:
        chopped_line = f"chopped_corner_hz = {chopped_corner:.4g}"
    report([f"corner = {params.corner}, record = {options.seconds:g} s, seed = {options.seed}",
            f"chopped_floor_nv = {chopped_floor * 1e9:.4g}",
            chopped_line,
            f"ota_white_nv = {params.white_nv:.4g}, ota_flicker_corner_hz = "
            f"{params.flicker_corner_hz:.4g} (the bench's .noise fit)",
            "chopped_nv at 0.1, 1, 1000 Hz = " + ", ".join(f"{value:.4g}" for value in at.values()),
            "unchopped_nv at 0.1, 1, 1000 Hz = " + ", ".join(f"{value:.4g}" for value in at_plain.values()),
            f"cpu_s = {cpu:.1f}",
            f"written {options.out}"], options.out)
    return 0


def ripple_command(arguments):
    options = parse(arguments, "ripple", {"seconds": 10.0})
    params = Params.load(options.params)
    began = time.process_time()
    chunks, whole = ripple_record(params, options.seconds, np.random.default_rng(options.seed))
    cpu = time.process_time() - began
    options.out.parent.mkdir(parents=True, exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write("second,offset_a_uv,ripple_a_uv,offset_b_uv,ripple_b_uv\n")
        for index, row in enumerate(chunks):
            handle.write(f"{index},{row[0][0] * 1e6:.5g},{row[0][1] * 1e6:.5g},"
                         f"{row[1][0] * 1e6:.5g},{row[1][1] * 1e6:.5g}\n")
    report([f"corner = {params.corner}, record = {options.seconds:g} s, seed = {options.seed}, "
            f"OTA offset {params.offset * 1e3:.3g} mV",
            f"ripple_uv (whole record, pairs A and B) = {whole[0] * 1e6:.4g}, {whole[1] * 1e6:.4g}",
            f"ripple_uv of each second, largest = {chunks[:, :, 1].max() * 1e6:.4g}",
            f"offset_uv of each second, from {chunks[:, :, 0].min() * 1e6:.4g} to "
            f"{chunks[:, :, 0].max() * 1e6:.4g}",
            f"cpu_s = {cpu:.1f}",
            f"written {options.out}"], options.out)
    return 0


def mismatch_command(arguments):
    options = parse(arguments, "mismatch", {"count": 1000})
    params = Params.load(options.params)
    began = time.process_time()
    rows = mismatch_record(params, options.count, np.random.default_rng(options.seed))
    cpu = time.process_time() - began
    options.out.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(options.out, rows * 1e6, delimiter=",", fmt="%.5g",
               header="offset_a_uv,offset_b_uv,ripple_a_uv,ripple_b_uv,ota_offset_uv", comments="")
    offsets = np.abs(rows[:, :2]).max(axis=1) * 1e6
    ripples = rows[:, 2:4].max(axis=1) * 1e6
    report([f"corner = {params.corner}, draws = {options.count}, seed = {options.seed}",
            f"offset_uv: mean {rows[:, 0].mean() * 1e6:.4g}, sigma {rows[:, 0].std() * 1e6:.4g}, "
            f"worst {offsets.max():.4g}, over 30 uV {int((offsets > 30).sum())}",
            f"ripple_uv: median {np.median(ripples):.4g}, worst {ripples.max():.4g}, "
            f"over 10 uV {int((ripples > 10).sum())}, over 2 uV {int((ripples > 2).sum())}",
            f"cpu_s = {cpu:.1f}",
            f"written {options.out}"], options.out)
    return 0


COMMANDS = {"noise": noise_command, "ripple": ripple_command, "mismatch": mismatch_command}
