# ==============================================================================
# test_model.py   Closed forms and readers of the model
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.linalg import expm

from meas import bandwidth
from meas.records import RecordError
from model import bench, chain, noise, npath, records
from model.params import CHOP_PERIOD, Params

R = 1e6
C = 10e-12
TONES = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3])


def ideal(**changes):
    """Ideal gain stage and switches, paths connected for whole quarters."""
    values = dict(gain=1.0, settle_tau=1e-10, tail=0.0, droop_tau=1e6, zo=0.0, ron=0.0,
                  rhigh=R, path_caps_p=(C,) * 4, path_caps_n=(C,) * 4, inject_fc=0.0,
                  boost_fc=0.0, gap=0.0, offset=0.0)
    values.update(changes)
    return Params(**values)


def tones(frequencies, shift=0.0):
    return lambda moments: sum(1e-3 * np.sin(2 * np.pi * (shift + f) * moments) for f in frequencies)


def corner_of(params, source, reference, samples):
    """First-order corner of pair A over the tones, after 1 ms of settling."""
    times, outputs = chain.record(params, source, 100, samples)
    settled = times >= 1e-3
    responses = bandwidth.tone_response(times[settled], outputs[settled, 0],
                                        reference(times[settled]), TONES)
    return bandwidth.first_order_corner(TONES, responses)


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_closed_forms_by_hand():
    # 1 / (2 pi 4 x 1 Mohm x 10 pF) and pi x 4 x 1 Mohm x 10 pF x 50 kHz
    assert npath.baseband_corner(R, C) == pytest.approx(3978.87, rel=1e-5)
    assert npath.bandpass_q(R, C) == pytest.approx(6.28319, rel=1e-5)
    assert npath.baseband_corner(R, C, duty=3 / 16) == pytest.approx(2984.15, rel=1e-5)
    assert npath.charge(0.0, 1.0, R * C, R, C) == pytest.approx(1 - math.exp(-1), rel=1e-12)
    assert npath.charge(1.0, 0.0, 2 * R * C, R, C) == pytest.approx(math.exp(-2), rel=1e-12)


def test_baseband_corner_of_the_paths():
    corner, gain = corner_of(ideal(), tones(TONES), tones(TONES), 16)
    assert corner == pytest.approx(npath.baseband_corner(R, C), rel=0.01)
    assert gain == pytest.approx(1.0, rel=1e-3)


def test_baseband_corner_with_the_h0_gap():
    params = ideal(gap=CHOP_PERIOD / 16)
    corner, _ = corner_of(params, tones(TONES), tones(TONES), 16)
    assert corner == pytest.approx(npath.baseband_corner(R, C, duty=3 / 16), rel=0.02)


def test_bandpass_q_around_the_chopping_frequency():
    params = ideal(chopped=False)
    corner, gain = corner_of(params, tones(TONES, 50e3), tones(TONES), 160)
    assert 50e3 / (2 * corner) == pytest.approx(npath.bandpass_q(R, C), rel=0.01)
    # fundamental of a quarter-period average, read as a pair: 2 sqrt(2) / pi
    assert abs(gain) == pytest.approx(2 * math.sqrt(2) / math.pi, rel=2e-3)


# ------------------------------------------------------------------------------
# Offset and polarity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("caps", [(10e-12, 9e-12, 10e-12, 11e-12), (10e-12, 11e-12, 10e-12, 9e-12)])
def test_offset_cancelled_by_paired_capacitors(caps):
    params = ideal(gain=80.0, gap=CHOP_PERIOD / 16, path_caps_p=caps, path_caps_n=caps[::-1])
    zero = chain.steady(params, vin=0.0, offset=10e-3)
    assert np.max(np.abs(zero)) < 1e-9
    driven = chain.steady(params, vin=1e-3, offset=10e-3).mean(axis=0)
    assert driven == pytest.approx([80e-3, 80e-3], rel=1e-3)


def test_unpaired_charge_gives_offset_of_its_sign():
    params = ideal(gain=80.0, gap=CHOP_PERIOD / 16)
    for sign in (1, -1):
        inject = np.zeros((2, 4))
        inject[0, 1] = sign * 1e-15
        sample = records.Draw(np.zeros((2, 4)), np.zeros((2, 4)), inject, np.zeros((2, 4)), 0.0)
        zero = chain.steady(params, vin=0.0, draw=sample).mean(axis=0)
        assert np.sign(zero[0]) == sign
        assert abs(zero[1]) < 1e-12


def test_ota_input_sees_noise_gain_above_the_corner_and_unity_below():
    params = ideal(gain=80.0, droop_tau=1e-3, settle_tau=0.1e-6)
    op_row, on_row = chain.line_voltages(params)
    settled = chain.steady_state(params, offset=10e-3)
    assert op_row @ settled - on_row @ settled == pytest.approx(10e-3, rel=1e-6)
    # 10 us after a 1 mV step, the high-pass (1 ms) has barely acted
    state = chain.start_state()
    state[chain.OTA_INPUT] = 1e-3
    matrix = chain.system_matrix(params, chain.paths_of(params), None)
    after = expm(matrix * 10e-6) @ state
    assert op_row @ after - on_row @ after == pytest.approx(81e-3 * math.exp(-0.01), rel=2e-3)


def test_gain_stage_settles_to_its_gain():
    step = CHOP_PERIOD / 4000
    trace = chain.gainstage_square(step, 4000, 80.0, 0.1e-6, 1e-6, 0.0, 1e6)
    assert trace[999] == pytest.approx(80.0, rel=1e-6)
    assert trace[2999] == pytest.approx(-80.0, rel=1e-6)
    # one settling constant after the edge: 80 (1 - 2 / e)
    assert trace[20] == pytest.approx(80 * (1 - 2 * math.exp(-1)), rel=1e-3)


# ------------------------------------------------------------------------------
# Readers of the model bench
# ------------------------------------------------------------------------------

def write_gainstage(path, gain, settle, tail_tau, tail, periods):
    step = 5e-9
    samples = int(round(CHOP_PERIOD / step))
    trace = 5e-3 * chain.gainstage_square(step, samples, gain, settle, tail_tau, tail, 1e6)
    count = periods * samples
    vod = np.zeros(count + 1)
    vod[:count] = np.tile(trace, periods)
    times = np.arange(count + 1) * step
    lines = ["time vod"] + [f"{t:.9e} {v:.9e}" for t, v in zip(times, vod)]
    path.write_text("\n".join(lines) + "\n")


def test_gainstage_fit_finds_known_values(tmp_path):
    path = tmp_path / "gainstage.dat"
    write_gainstage(path, 79.5, 0.15e-6, 3e-6, 0.005, bench.GAINSTAGE_PERIODS + bench.ZO_PERIODS)
    figures = bench.gainstage_figures(path)
    assert figures["gain"] == pytest.approx(79.5, rel=1e-4)
    assert figures["tail"] == pytest.approx(0.005, abs=1e-3)


def test_gainstage_fit_refuses_a_short_record(tmp_path):
    path = tmp_path / "gainstage.dat"
    write_gainstage(path, 79.5, 0.15e-6, 3e-6, 0.005, bench.GAINSTAGE_PERIODS)
    with pytest.raises(RecordError):
        bench.gainstage_figures(path)


def test_noise_fit_finds_known_corner(tmp_path):
    frequency = np.logspace(2, 6, 41)
    density = 10e-9 * np.sqrt(1 + 40e3 / frequency)
    path = tmp_path / "noise.dat"
    path.write_text("frequency inoise_spectrum\n"
                    + "\n".join(f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)) + "\n")
    figures = bench.noise_figures(path)
    assert figures["white_nv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["flicker_corner_hz"] == pytest.approx(40e3, rel=1e-3)


def test_noise_fit_refuses_garbled_input(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency inoise_spectrum\n1e3 nan-ish\n")
    with pytest.raises(bench.BenchError):
        bench.noise_figures(path)
    with pytest.raises(bench.BenchError):
        bench.noise_figures(tmp_path / "missing.dat")


NETLIST = """\
.subckt intac_demod INP INN PH1 PH2 PH3 PH4 OUTAP OUTAN OUTBP OUTBN VDDD VSS
{units}
X90 INP rp1 VSS rhigh l=78u w=0.5u
X91 rp1 busp VSS rhigh l=78u w=0.5u
X92 INN rn1 VSS rhigh l=78u w=0.5u
X93 rn1 busn VSS rhigh l=78u w=0.5u
X94 VSS VSS cap_cmim l=25.8u w=25.8u
Cw1 OUTAP VSS 20f
Cw2 OUTAN OUTBN 5e-14
.ends
"""


def netlist_with(counts):
    units = []
    for net, count in counts.items():
        units += [f"X{net}{k} {net} VSS cap_cmim l=25.8u w=25.8u" for k in range(count)]
    return NETLIST.format(units="\n".join(units))


def test_path_capacitors_counted_from_the_netlist(tmp_path):
    counts = {"cp1": 10, "OUTAP": 9, "cp3": 10, "OUTAN": 8, "cn1": 10, "OUTBN": 9, "cn3": 10, "OUTBP": 9}
    path = tmp_path / "cells.spice"
    path.write_text(netlist_with(counts).replace("20f", "2e-14"))
    caps, units, segments = bench.path_capacitors(path, 1e-12)
    assert segments == 2
    assert caps[0][1] == pytest.approx(10.02e-12)
    assert caps[0][3] == pytest.approx(9.05e-12)
    assert caps[1][1] == pytest.approx(10.05e-12)
    assert caps[1][0] == pytest.approx(10e-12)


def test_path_capacitors_refuse_a_missing_path(tmp_path):
    counts = {"cp1": 10, "OUTAP": 9, "cp3": 10, "OUTAN": 9, "cn1": 10, "OUTBN": 9, "cn3": 10}
    path = tmp_path / "cells.spice"
    path.write_text(netlist_with(counts))
    with pytest.raises(bench.BenchError):
        bench.path_capacitors(path, 1e-12)


def test_printed_figure_must_be_there_once():
    assert bench.printed("unit_pf = 1.002\n", "unit_pf", "drive") == pytest.approx(1.002)
    for text in ("", "unit_pf = 1\nunit_pf = 2\n", "unit_pf = nan\n", "unit_pf = x\n"):
        with pytest.raises(bench.BenchError):
            bench.printed(text, "unit_pf", "drive")


# ------------------------------------------------------------------------------
# Noise records
# ------------------------------------------------------------------------------

def test_flicker_noise_has_its_density():
    generator = np.random.default_rng(1)
    rate = 1000.0
    values = noise.flicker(2 ** 18, rate, 10.0, 100.0, generator)
    frequencies = np.logspace(0, 2, 21)
    found = noise.density(values, rate, 2 ** 14, frequencies)
    expected = 10e-9 * np.sqrt(100.0 / frequencies)
    assert found == pytest.approx(expected, rel=0.1)


def test_white_noise_has_its_density():
    generator = np.random.default_rng(2)
    hold = 1e-3
    values = noise.white(2 ** 18, hold, 10.0, generator)
    found = noise.density(values, 1 / hold, 2 ** 12, np.logspace(0, 2, 21))
    assert found == pytest.approx(10e-9, rel=0.1)
