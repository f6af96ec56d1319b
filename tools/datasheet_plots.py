#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py   Datasheet figures from a sign-off run
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import signoff_run as run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import bandwidth, figures as chain_figures  # noqa: E402
from meas.records import RecordError, load  # noqa: E402

GENERATOR = "tools/datasheet_plots.py"
SIZE = (6.0, 4.0)
DPI = 100
LARGEST_BYTES = 120_000
MODEL_COLUMNS = ["frequency_hz", "chopped_nv_rthz", "unchopped_nv_rthz"]
CORNER_COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
PAIR_MARKERS = {"outa": "o", "outb": "s"}


# ------------------------------------------------------------------------------
# Common
# ------------------------------------------------------------------------------

def save(figure, path, title, view, label, source=None):
    """Write a PNG that names its generator, run and view in its text chunks."""
    footer = f"{label}, {view}" + (f", from {source}" if source else "")
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    metadata = {"Title": title, "Generator": GENERATOR, "Run": label, "View": view}
    if source:
        metadata["Source"] = str(source)
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_BYTES:
        raise run.RunError(f"{path} is {size} bytes, above {LARGEST_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def view_title(view):
    return {"schematic": "schematic", "model": "model"}.get(view, view)


def rows_of(configs, figure):
    return [(config, row) for config in configs for row in config.rows if row["figure"] == figure]


def limit_lines(axes, rows, unit):
    for _config, row in rows:
        style = "--" if row.get("stretch") else "-"
        word = "stretch" if row.get("stretch") else "limit"
        for key in ("min", "max"):
            if key in row:
                axes.axhline(row[key], color="tab:red", linestyle=style, linewidth=1,
                             label=f"{word} {row[key]:g} {unit}")


def intac_config(configs, spec):
    named = Path(spec).resolve().parent.name
    for config in configs:
        if config.name == named:
            return config
    raise run.RunError(f"no configuration named {named} for the run folder {spec}")


# ------------------------------------------------------------------------------
# Gain against frequency
# ------------------------------------------------------------------------------

def pair_responses(spec, corner):
    """Tone responses of both pairs in one bw run, and the bench's printed corners."""
    folder = Path(spec) / "bw" / corner
    printed = run.bench_figures(spec, "bw", corner)
    record = load(folder / "bw.dat", ("vin",) + chain_figures.PAIRS, stop=chain_figures.BW_WINDOW[1])
    window = record.window(*chain_figures.BW_WINDOW)
    results = {}
    for pair, letter in zip(chain_figures.PAIRS, "ab"):
        responses = bandwidth.tone_response(window.time, window[pair], window["vin"], chain_figures.BW_TONES)
        corner_hz, dc_gain = bandwidth.first_order_corner(chain_figures.BW_TONES, responses)

        # The fit must give what the bench printed, or the plot shows another record.
        key = f"bw_{letter}_khz"
        if key not in printed:
            raise run.RunError(f"{folder}: the bench printed no {key}")
        if abs(corner_hz / 1e3 - printed[key]) > 1e-4 * printed[key]:
            raise run.RunError(f"{folder}: refit corner {corner_hz / 1e3:.6g} kHz differs from "
                               f"the printed {key} = {printed[key]:.6g}")
        results[pair] = (np.abs(responses), corner_hz, dc_gain)
    return results


def plot_gain(configs, spec, label, out):
    config = intac_config(configs, spec)
    view = run.bench_view(config, "bw", run.run_build(spec))
    if run.bench_view(config, "chain", run.run_build(spec)) != view:
        raise run.RunError("the chain and bw benches simulate different views")
    band = [row for _config, row in rows_of(configs, "bw.bw_khz") if not row.get("stretch")]
    if not band:
        raise run.RunError("no row holds bw.bw_khz")

    figure, axes = plt.subplots(figsize=SIZE)
    low, high = band[0]["min"] * 1e3, band[0]["max"] * 1e3
    axes.axvspan(low, high, color="0.9", label=f"bandwidth {band[0]['min']:g} to {band[0]['max']:g} kHz")
    sweep = np.logspace(2, math.log10(2e4), 200)

    for corner in config.corners:
        colour = CORNER_COLOURS.get(corner, "black")
        chain = run.bench_figures(spec, "chain", corner)
        for pair, letter in zip(chain_figures.PAIRS, "ab"):
            if f"gain_{letter}_db" not in chain:
                raise run.RunError(f"chain at {corner} printed no gain_{letter}_db")
        responses = pair_responses(spec, corner)
        for pair, letter in zip(chain_figures.PAIRS, "ab"):
            magnitudes, corner_hz, dc_gain = responses[pair]
            fit = 20 * np.log10(abs(dc_gain) / np.sqrt(1 + (sweep / corner_hz) ** 2))
            axes.plot(sweep, fit, color=colour, linewidth=1, linestyle="-" if letter == "a" else ":",
                      label=f"{corner} fit, {corner_hz / 1e3:.2f} kHz" if letter == "a" else None)
            axes.plot(chain_figures.BW_TONES, 20 * np.log10(magnitudes), PAIR_MARKERS[pair],
                      color=colour, markersize=4, fillstyle="none")
            axes.plot([chain_figures.CHAIN_FREQUENCY], [chain[f"gain_{letter}_db"]], PAIR_MARKERS[pair],
                      color=colour, markersize=5)

    axes.plot([], [], "o", color="0.3", markersize=4, label="pair A")
    axes.plot([], [], "s", color="0.3", markersize=4, label="pair B")
    axes.text(0.99, 0.97, "filled: chain at 200 Hz\nopen: bw tones", transform=axes.transAxes,
              ha="right", va="top", fontsize=7, color="0.35")
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(20, 42)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    title = f"Chain gain against frequency ({view_title(view)})"
    axes.set_title(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "intac_gain_frequency.png", title, view, label)


# ------------------------------------------------------------------------------
# Offset and ripple over mismatch samples
# ------------------------------------------------------------------------------

def plot_mismatch(configs, spec, label, out):
    config = intac_config(configs, spec)
    view = run.bench_view(config, "offset", run.run_build(spec))
    panels = []
    for name in ("offset.offset_uv", "offset.ripple_uv"):
        rows = rows_of(configs, name)
        binding = [row for _config, row in rows if row.get("samples") and not row.get("stretch")]
        if not binding:
            raise run.RunError(f"no mismatch row holds {name}")
        panels.append((name, rows, run.mismatch_samples(spec, binding[0])))

    figure, axes_pair = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    floor = 0.01
    for axes, (name, rows, samples) in zip(axes_pair, panels):
        groups = list(dict.fromkeys(run.format_at(sample.at) for sample in samples))
        for offset_index, group in enumerate(groups):
            shift = (offset_index - (len(groups) - 1) / 2) * 0.18
            here = [sample for sample in samples if run.format_at(sample.at) == group]
            measured = [sample for sample in here if sample.value is not None]
            line, = axes.plot([sample.index + shift for sample in measured],
                              [abs(sample.value) for sample in measured], "o", markersize=4,
                              label=f"{samples[0].corner}, {group}")
            for sample in here:
                if sample.stopped is None:
                    continue
                axes.plot([sample.index + shift], [floor * 1.4], "x", color=line.get_color(), markersize=6)
                axes.text(sample.index + shift, floor * 2, f"stopped {sample.stopped * 1e6:.5g} us",
                          rotation=90, ha="center", va="bottom", fontsize=6, color=line.get_color())
        axes.plot([], [], "x", color="0.3", label="run stopped")
        limit_lines(axes, rows, "uV")
        axes.set_yscale("log")
        axes.set_ylim(floor, 60)
        axes.set_xticks(range(1, max(sample.index for sample in samples) + 1))
        axes.set_xlabel("Mismatch sample")
        axes.set_title("Offset magnitude" if name.endswith("offset_uv") else "Peak ripple", fontsize=9)
        axes.grid(True, which="major", linewidth=0.3)
        axes.legend(fontsize=6, loc="upper right")
    axes_pair[0].set_ylabel("Input-referred (uV)")
    title = f"Offset and ripple over mismatch samples ({view_title(view)})"
    figure.suptitle(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "intac_offset_ripple.png", title, view, label)


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

READOUT = re.compile(rf"vn_nv\s*=\s*sqrt\(\(({run.NUMBER})\s*\*\s*vn_gain_nv\)\^2\s*\+\s*vn_path_nv\^2\)")


def plot_noise(configs, spec, label, out):
    config = intac_config(configs, spec)
    rows = rows_of(configs, "noise.vn_nv")
    binding = [row for _config, row in rows if not row.get("stretch")]
    if not binding:
        raise run.RunError("no row holds noise.vn_nv")
    corner = binding[0].get("corners", config.corners)[0]
    view = run.bench_view(config, "noise", run.run_build(spec))

    printed = run.bench_figures(spec, "noise", corner)
    for name in ("vn_gain_nv", "vn_path_nv", "vn_nv"):
        if name not in printed:
            raise run.RunError(f"noise at {corner} printed no {name}")
    deck = Path(spec) / "noise" / corner / "run.sp"
    if not deck.is_file():
        raise run.RunError(f"{deck} is missing")
    readout = READOUT.search(deck.read_text())
    if not readout:
        raise run.RunError(f"{deck} holds no vn_nv sum of the form sqrt((F * vn_gain_nv)^2 + vn_path_nv^2)")
    factor = float(readout[1])

    # The total must be the sum of the printed terms, or a term is missing from the bars.
    read = factor * printed["vn_gain_nv"]
    total = math.hypot(read, printed["vn_path_nv"])
    if abs(total - printed["vn_nv"]) > 1e-3 * printed["vn_nv"]:
        raise run.RunError(f"noise terms add to {total:.5g} nV/rtHz, the bench printed vn_nv = {printed['vn_nv']:.5g}")

    names = ["gain stage\nat 50 kHz", f"gain stage\nread (x{factor:g})", "path\nresistors", "total"]
    heights = [printed["vn_gain_nv"], read, printed["vn_path_nv"], printed["vn_nv"]]
    colours = ["0.7", "tab:blue", "tab:blue", "tab:green"]

    figure, axes = plt.subplots(figsize=SIZE)
    bars = axes.bar(names, heights, color=colours, width=0.6)
    for bar, height in zip(bars, heights):
        axes.text(bar.get_x() + bar.get_width() / 2, height - 0.6, f"{height:.1f}", ha="center", va="top",
                  fontsize=8, color="white")
    limit_lines(axes, rows, "nV/rtHz")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.set_ylim(0, 45)
    axes.legend(fontsize=7, loc="upper left")
    axes.text(0.99, 0.97, "read and path terms added as power", transform=axes.transAxes,
              ha="right", va="top", fontsize=7, color="0.35")
    title = f"Noise estimate at {corner} from .noise ({view_title(view)})"
    axes.set_title(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "intac_noise_estimate.png", title, view, label)


# ------------------------------------------------------------------------------
# Model 1/f corner record
# ------------------------------------------------------------------------------

def read_model_noise(path):
    path = Path(path)
    if not path.is_file():
        raise run.RunError(f"model noise record {path} is missing (run the model first, "
                           f"or deselect this plot with --no-model-noise)")
    with path.open(newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines or [field.strip() for field in lines[0]] != MODEL_COLUMNS:
        raise run.RunError(f"{path} does not start with the header {','.join(MODEL_COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(MODEL_COLUMNS):
            raise run.RunError(f"{path} line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise run.RunError(f"{path} line {number} does not parse") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise run.RunError(f"{path} line {number} holds a value that is not finite and positive")
        rows.append(values)
    data = np.array(rows)
    if len(data) < 2:
        raise run.RunError(f"{path} holds fewer than two frequencies")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise run.RunError(f"{path}: frequencies do not rise")
    return data


def plot_model_noise(path, label, out):
    data = read_model_noise(path)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[:, 0], data[:, 2], color="0.5", label="unchopped")
    axes.loglog(data[:, 0], data[:, 1], color="tab:blue", label="chopped")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    title = "Noise density with and without chopping (model)"
    axes.set_title(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "intac_model_noise.png", title, "model", label, source=path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run")
    parser.add_argument("--run", required=True, help="spec folder of the sign-off run")
    parser.add_argument("--label", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--model-noise", default="build/model/noise_density.csv")
    parser.add_argument("--no-model-noise", action="store_true", help="leave the model's noise plot out")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        run.check_run(options.run)
        configs = run.load_configs(options.signoff)
        if not options.no_model_noise:
            read_model_noise(options.model_noise)
        plot_gain(configs, options.run, options.label, out)
        plot_mismatch(configs, options.run, options.label, out)
        plot_noise(configs, options.run, options.label, out)
        if options.no_model_noise:
            print("model noise plot left out (--no-model-noise)")
        else:
            plot_model_noise(options.model_noise, options.label, out)
    except (run.RunError, RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
