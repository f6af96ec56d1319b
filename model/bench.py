# ==============================================================================
# bench.py   Block benches, parameters and the transistor comparison
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares, nnls

from meas import edges, sine
from meas.figures import worst_two_sided
from meas.records import RecordError, load

from . import chain, decks, npath
from .params import (CHOP_PERIOD, GRSTN_RISE, HALF_CLOCK, OUTPUT_LOAD, PASSBAND_AMPLITUDE,
                     PASSBAND_FREQUENCY, PASSBAND_START_LAG, PASSBAND_STOP, PASSBAND_WINDOW,
                     QUARTER, RESET_RELEASE, Params)

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A simulation that failed or a figure that could not be read."""


# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

GAINSTAGE_PERIODS = 5                   # square wave, then the Zo current
ZO_PERIODS = 3
ZO_CURRENT = 100e-9
SQUARE_AMPLITUDE = 2.5e-3               # per side, 5 mV differential
FIT_PERIODS = 2
CLOCK_STOP = 38e-6                      # one period after GRSTN (16.25 us)
RECORD_STEP = 50e-9
NOISE_FIT = (10e3, 1e6)

PATH_NETS = (("cp1", "OUTAP", "cp3", "OUTAN"), ("cn1", "OUTBN", "cn3", "OUTBP"))
UNIT_SIZE = ("25.8u", "25.8u")
SEGMENT_SIZE = ("78u", "0.5u")


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def environment():
    settings = dict(os.environ)
    settings["PDK"] = "ihp-sg13g2"
    settings.setdefault("PDK_ROOT", "/opt/pdk")
    return settings


def prepare(folder):
    kit = pathlib.Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"the kit's .spiceinit is missing at {kit}")
    text = kit.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment())
    return process, log


def finish(folder, name, job):
    process, log = job
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see {folder / name}.log")
    for line in text.splitlines():
        if re.search(r"run stopped|^error|timestep too small", line.strip(), re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    found = re.findall(r"Total analysis time \(seconds\) =\s*([0-9.eE+-]+)", text)
    if not found:
        raise BenchError(f"{name}: the log has no analysis time, so the run did not finish")
    return text, sum(float(value) for value in found)


def printed(text, name, source):
    """A `name = value` line that the deck echoed."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: {name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"{source}: {name} = {found[0]} does not parse") from error
    if not np.isfinite(value):
        raise BenchError(f"{source}: {name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Reading the figures of each block bench
# ------------------------------------------------------------------------------

def gainstage_figures(path):
    """Gain, settling and droop fitted to the settled chopped record, Zo from the current."""
    record = load(path, ("vod",), stop=(GAINSTAGE_PERIODS + ZO_PERIODS) * CHOP_PERIOD)
    step = record.step
    samples = int(round(CHOP_PERIOD / step))
    if abs(samples * step - CHOP_PERIOD) > 1e-3 * step:
        raise BenchError("gain stage record step does not divide the chopping period")
    begin = (GAINSTAGE_PERIODS - FIT_PERIODS) * CHOP_PERIOD
    folded = record.window(begin, begin + FIT_PERIODS * CHOP_PERIOD)["vod"]
    folded = folded[:FIT_PERIODS * samples].reshape(FIT_PERIODS, samples).mean(axis=0)
    scale = 2 * SQUARE_AMPLITUDE

    def model(values):
        gain, settle, tail_tau, tail, droop_rate, offset = values
        return scale * chain.gainstage_square(step, samples, gain, np.exp(settle), np.exp(tail_tau),
                                              tail, 1 / max(droop_rate, 1e-3)) + offset

    # Only h1 to h3 of each quarter are seen by a path, so only they are fitted.
    seen = np.mod(np.arange(samples) * step + 0.5 * step, QUARTER) >= HALF_CLOCK

    def residual(values):
        return (model(values) - folded)[seen] / (scale * 80)

    guess = [80.0, np.log(0.1e-6), np.log(1e-6), 0.02, 100.0, 0.0]
    lower = [1.0, np.log(1e-9), np.log(0.2e-6), 0.0, 0.0, -0.1]
    upper = [1e3, np.log(2e-6), np.log(50e-6), 0.5, 1e5, 0.1]
    result = least_squares(residual, guess, bounds=(lower, upper),
                           x_scale=[10, 1, 1, 0.01, 100, 0.01])
    if not result.success:
        raise BenchError(f"gain stage fit failed: {result.message}")
    gain, settle, tail_tau, tail, droop_rate, offset = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)))

    # Zo from the window means of quarters 2 and 4 of the last current period
    last = (GAINSTAGE_PERIODS + ZO_PERIODS - 1) * CHOP_PERIOD
    q2 = record.window(last + QUARTER + HALF_CLOCK, last + 2 * QUARTER)["vod"].mean()
    q4 = record.window(last + 3 * QUARTER + HALF_CLOCK, last + 4 * QUARTER)["vod"].mean()
    zo = (q2 - q4) / (4 * ZO_CURRENT)
    if not (gain > 1 and zo > 0):
        raise BenchError(f"gain stage figures make no sense: gain {gain:.4g}, Zo {zo:.4g} ohm")
    return {"gain": float(gain), "settle_tau": float(np.exp(settle)),
            "tail_tau": float(np.exp(tail_tau)), "tail": float(tail),
            "droop_tau": float(1 / max(droop_rate, 1e-3)), "output_offset": float(offset),
            "fit_rms": rms, "zo": float(zo)}


def noise_figures(path):
    """White density and 1/f corner, from S = W^2 (1 + fc / f) over NOISE_FIT."""
    if not path.is_file():
        raise BenchError(f"noise record {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"noise record {path} does not parse") from error
    if data.ndim != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"noise record {path} is short or not finite")
    frequency, density = data[:, 0], data[:, 1]
    inside = (frequency >= NOISE_FIT[0]) & (frequency <= NOISE_FIT[1])
    power = density[inside] ** 2
    basis = np.column_stack([np.ones(inside.sum()), 1 / frequency[inside]])

    # Both terms are held non-negative, because a stage with unequal halves
    # shows a bump near its closed-loop bandwidth that a free fit answers
    # with a negative 1/f term.
    (white, flicker), _ = nnls(basis / power[:, None], np.ones(inside.sum()))
    if white <= 0:
        raise BenchError("noise density shows no white floor")
    return {"white_nv": float(np.sqrt(white) * 1e9), "flicker_corner_hz": float(flicker / white),
            "density_50k_nv": float(np.interp(50e3, frequency, density) * 1e9)}


def clock_figures(path):
    """Edge delays of each phase and of the chopper change, transistor view."""
    record = load(path, edges.SIGNALS, stop=CLOCK_STOP, uniform=False)
    found = edges.Edges(record).check()
    lags = {}
    for (name, way, _), (due, moment) in found.placed.items():
        lags.setdefault((name, way), []).append(moment - due)
    mean = {key: float(np.mean(values)) for key, values in lags.items()}
    try:
        rise = tuple(mean[f"ph{path}", "rise"] for path in range(1, 5))
        fall = tuple(mean[f"ph{path}", "fall"] for path in range(1, 5))
        chop = 0.5 * (mean["cha", "fall"] + mean["chb", "rise"])
    except KeyError as error:
        raise BenchError(f"clock record lacks the edge {error}") from error
    return {"rise_lag": rise, "fall_lag": fall, "chop_delay": chop,
            "gap_min_ns": found.gap_min * 1e9}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def path_capacitors(netlist, unit):
    """Capacitance on each path net of the extracted demodulator, in farad.

    Units of the array are counted by net, and every extracted capacitance
    that touches a path net is taken as to ground.
    """
    text = netlist.read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+intac_demod\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist} holds no intac_demod")
    body = match.group(0).splitlines()
    caps = {net: 0.0 for line in PATH_NETS for net in line}
    units = {net: 0 for net in caps}
    segments = 0
    for line in body:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and "cap_cmim" in fields:
            size = (re.search(r"\bl=(\S+)", line), re.search(r"\bw=(\S+)", line))
            if fields[2] == "VSS" and fields[1] in caps and size[0] and size[1]:
                if (size[0].group(1), size[1].group(1)) != UNIT_SIZE:
                    raise BenchError(f"path capacitor of unexpected size: {line.strip()}")
                units[fields[1]] += 1
        elif fields[0][0] in "Xx" and "rhigh" in fields:
            size = (re.search(r"\bl=(\S+)", line), re.search(r"\bw=(\S+)", line))
            if size[0] and size[1] and (size[0].group(1), size[1].group(1)) == SEGMENT_SIZE:
                segments += 1
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            for net in fields[1:3]:
                if net in caps:
                    caps[net] += spice_number(fields[3])
    if any(count == 0 for count in units.values()):
        raise BenchError(f"a path net has no capacitor unit: {units}")
    if segments % 2 or segments == 0:
        raise BenchError(f"found {segments} line resistor segments, not two equal lines")
    values = {net: caps[net] + units[net] * unit for net in caps}
    for net in ("OUTAP", "OUTAN", "OUTBP", "OUTBN"):
        values[net] += OUTPUT_LOAD / 1e-12 * unit
    return ([tuple(values[net] for net in line) for line in PATH_NETS], units, segments // 2)


# ------------------------------------------------------------------------------
# Figures of the model
# ------------------------------------------------------------------------------

def pair_gains(time, vin, outputs, window=PASSBAND_WINDOW):
    inside = (time >= window[0] - 1e-12) & (time < window[1] - 1e-12)
    gains = [sine.signed_gain(time[inside], outputs[inside, pair], vin[inside], PASSBAND_FREQUENCY,
                              trend=False) for pair in range(2)]
    for pair, gain in zip("ab", gains):
        if gain <= 0:
            raise BenchError(f"pair {pair} has inverted polarity (gain {gain:.4g})")
    return [float(sine.gain_db(gain)) for gain in gains]


def model_passband(params):
    time, vin, outputs = chain.sine_record(params, PASSBAND_AMPLITUDE, PASSBAND_FREQUENCY,
                                           PASSBAND_STOP, RECORD_STEP, GRSTN_RISE,
                                           PASSBAND_START_LAG)
    return pair_gains(time, vin, outputs)


def transistor_passband(folder):
    stop = PASSBAND_STOP
    edges.check_record(load(folder / "passband_edges.dat", edges.SIGNALS, stop=stop, uniform=False))
    record = load(folder / "passband.dat", ("vin", "outa", "outb"), stop=stop)
    outputs = np.column_stack([record["outa"], record["outb"]])
    return pair_gains(record.time, record["vin"], outputs)


def offset_ripple(params):
    """Input-referred offset and peak ripple of the settled chain at Vin = 0."""
    gain = chain.steady(params, vin=1e-3).mean(axis=0) / 1e-3
    zero = chain.steady(params, vin=0.0, samples=64)
    offsets = zero.mean(axis=0) / gain
    ripples = np.abs(zero - zero.mean(axis=0)).max(axis=0) / np.abs(gain)
    return offsets, ripples, gain


# ------------------------------------------------------------------------------
# The command
# ------------------------------------------------------------------------------

def run(folder, header, netlist, corner, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    netlist_text = netlist.read_text()

    # Each run loads its own copy of the Icarus image that the view names.
    # Three corners that loaded the one in build/syn at the same time all
    # hung at t = 0.
    view = (ROOT / "build" / "syn" / "intac_clkgen_cosim.sp").read_text()
    images = re.findall(r'sim_args=\["([^"]+)"\]', view)
    if len(images) != 1:
        raise BenchError(f"the co-simulation view names {len(images)} Icarus images, not one")
    image = pathlib.Path(images[0])
    if not image.is_file():
        raise BenchError(f"{image} is missing (run make syn)")
    shutil.copyfile(image, folder / "clkgen_core.vvp")
    view = view.replace(f'sim_args=["{images[0]}"]', 'sim_args=["./clkgen_core.vvp"]')
    (folder / "cosim.sp").write_text(decks.cosim_view(view, netlist_text))
    common = {"header": header, "netlist": netlist, "root": ROOT}

    texts = {
        "passband": decks.PASSBAND.format(
            title="INTAC model bench, chain passband record", cosim=folder / "cosim.sp",
            trst=f"{RESET_RELEASE:g}", icd=f"{PASSBAND_START_LAG:g}",
            half_amplitude=f"{PASSBAND_AMPLITUDE / 2:g}", frequency=f"{PASSBAND_FREQUENCY:g}",
            stop=f"{PASSBAND_STOP:g}", stop_check=f"{PASSBAND_STOP * 0.99975:g}", **common),
        "gainstage": decks.GAINSTAGE.format(
            title="INTAC model bench, gain stage chopped transient",
            chop_pwl=decks.square_pwl(SQUARE_AMPLITUDE, GAINSTAGE_PERIODS),
            drive_pwl=decks.step_pwl(ZO_CURRENT, GAINSTAGE_PERIODS * CHOP_PERIOD,
                                     (GAINSTAGE_PERIODS + ZO_PERIODS) * CHOP_PERIOD),
            stop=f"{(GAINSTAGE_PERIODS + ZO_PERIODS) * CHOP_PERIOD:g}",
            stop_check=f"{(GAINSTAGE_PERIODS + ZO_PERIODS) * CHOP_PERIOD * 0.9999:g}", **common),
        "drive": decks.DRIVE.format(title="INTAC model bench, driver and switch", **common),
        "noise": decks.NOISE.format(title="INTAC model bench, gain stage noise", **common),
        "clock": decks.CLOCK.format(title="INTAC model bench, clock generator transistor view",
                                    stop=f"{CLOCK_STOP:g}", stop_check=f"{CLOCK_STOP * 0.9999:g}",
                                    **common),
    }

    # one run at a time, the block benches first
    logs = {}
    cpu = {}
    failures = []
    for name in ("gainstage", "drive", "noise", "clock", "passband"):
        try:
            logs[name], cpu[name] = finish(folder, name, start(folder, name, texts[name]))
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return evaluate(folder, netlist, logs, cpu, corner, vdd, temp)


def evaluate(folder, netlist, logs, cpu, corner, vdd, temp):
    """Parameters and figures from the finished runs in folder."""
    try:
        stage = gainstage_figures(folder / "gainstage.dat")
        noise = noise_figures(folder / "noise.dat")
        clock = clock_figures(folder / "clock.dat")
        drive = {name: printed(logs["drive"], name, "drive")
                 for name in ("ron_high_ohm", "ron_low_ohm", "boost_high_fc", "boost_low_fc",
                              "inject_high_fc", "inject_low_fc", "unit_pf", "segment_kohm")}
        caps, _, segments = path_capacitors(netlist, drive["unit_pf"] * 1e-12)
        transistor = transistor_passband(folder)
    except RecordError as error:
        raise BenchError(str(error)) from error

    params = Params(
        corner=corner, vdd=vdd, temp=temp,
        gain=stage["gain"], settle_tau=stage["settle_tau"], tail_tau=stage["tail_tau"],
        tail=stage["tail"], droop_tau=stage["droop_tau"], offset=stage["output_offset"],
        zo=stage["zo"], white_nv=noise["white_nv"], flicker_corner_hz=noise["flicker_corner_hz"],
        rhigh=segments * drive["segment_kohm"] * 1e3,
        ron=0.5 * (drive["ron_high_ohm"] + drive["ron_low_ohm"]),
        path_caps_p=caps[0], path_caps_n=caps[1],
        inject_fc=0.5 * (drive["inject_high_fc"] + drive["inject_low_fc"]),
        boost_fc=0.5 * (drive["boost_high_fc"] + drive["boost_low_fc"]),
        inject_swing_fc=abs(drive["inject_high_fc"] - drive["inject_low_fc"]),
        boost_swing_fc=abs(drive["boost_high_fc"] - drive["boost_low_fc"]),
        rise_lag=clock["rise_lag"], fall_lag=clock["fall_lag"], chop_delay=clock["chop_delay"])
    params.save(folder / "model_params.json")

    model = model_passband(params)
    offsets, ripples, _ = offset_ripple(params)
    errors = [abs(m - t) for m, t in zip(model, transistor)]
    corner_hz = npath.baseband_corner(params.r_line, params.path_caps_p[1], duty=3 / 16)

    figures = {
        "gain_error_db": max(errors),
        "gain_db": worst_two_sided(model, 37.0, 39.0),
        "gain_a_db": model[0],
        "gain_b_db": model[1],
        "transistor_gain_a_db": transistor[0],
        "transistor_gain_b_db": transistor[1],
        "bw_khz": corner_hz / 1e3,
        "q": npath.bandpass_q(params.r_line, params.path_caps_p[1], duty=3 / 16),
        "offset_uv": float(np.max(np.abs(offsets)) * 1e6),
        "ripple_uv": float(np.max(ripples) * 1e6),
        "stage_gain": stage["gain"],
        "stage_fit_rms": stage["fit_rms"],
        "settle_ns": stage["settle_tau"] * 1e9,
        "tail_us": stage["tail_tau"] * 1e6,
        "tail_pct": stage["tail"] * 100,
        "droop_hz": 1 / (2 * np.pi * stage["droop_tau"]),
        "zo_kohm": stage["zo"] / 1e3,
        "ron_kohm": params.ron / 1e3,
        "rhigh_kohm": params.rhigh / 1e3,
        "r_line_kohm": params.r_line / 1e3,
        "cap_p2_pf": params.path_caps_p[1] * 1e12,
        "cap_p4_pf": params.path_caps_p[3] * 1e12,
        "cap_spread_pct": 100 * (max(caps[0] + caps[1]) / min(caps[0] + caps[1]) - 1),
        "inject_fc": params.inject_fc,
        "boost_fc": params.boost_fc,
        "white_nv": noise["white_nv"],
        "flicker_corner_khz": noise["flicker_corner_hz"] / 1e3,
        "skew_ns": (max(params.rise_lag + params.fall_lag) - min(params.rise_lag + params.fall_lag)) * 1e9,
        "chop_delay_ns": params.chop_delay * 1e9,
        "cpu_s": sum(cpu.values()),
        "cpu_passband_s": cpu["passband"],
    }
    return figures


def main(arguments):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model bench: {', '.join(missing)} not set (run it through signoff)", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = run(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                      pathlib.Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                      float(os.environ.get("SIGNOFF_VDD", "nan")),
                      float(os.environ.get("SIGNOFF_TEMP", "nan")))
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
