# ==============================================================================
# test_oxide.py   Oxide figure on tiny netlists and records
# ==============================================================================

import numpy as np
import pytest

from meas import oxide
import synthetic

DECK = """oxide test
.subckt inv A Y VDD VSS
xn  Y  A  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xp  Y  A  VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
.ends inv
vdd vdd 0 1.2
xsw s g d 0 sg13_lv_nmos w=0.5u l=0.13u  $ switch
xi  a y vdd 0 inv
.control
tran 1n 1u
.endc
.end
"""


def run(folder, monkeypatch, capsys, switch, deck=DECK, drop=None):
    """Write the deck and a record with the switch at (s, g, d) and an idle inverter."""
    (folder / "run.sp").write_text(deck)
    time = synthetic.grid(1e-6)
    flat = np.ones_like(time)
    columns = {"vdd": 1.2 * flat, "a": 0 * flat, "y": 1.2 * flat}
    columns.update({name: value * flat for name, value in zip(("s", "g", "d"), switch)})
    columns.pop(drop, None)
    synthetic.write(folder / "oxide.dat", time, columns)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    status = oxide.main([str(folder)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


def test_exactly_vdd_passes(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, (0.0, 1.2, 0.0))
    assert status == 0
    assert figures["vox_per_vdd"] == pytest.approx(1.0, abs=1e-9)
    assert figures["vox_per_vdd"] <= 1.0


def test_two_millivolts_over_fails(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, (0.0, 1.202, 0.0))
    assert status == 0
    assert figures["vox_per_vdd"] > 1.0


def test_gate_to_bulk_without_channel_is_caught(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, (1.4, 1.5, 1.4))
    assert figures["vox_per_vdd"] == pytest.approx(1.5 / 1.2, rel=1e-5)


def test_gate_to_bulk_with_channel_is_printed_apart(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, (0.8, 2.0, 0.8))
    assert figures["vox_per_vdd"] == pytest.approx(1.0)
    assert figures["vgb_on_per_vdd"] == pytest.approx(2.0 / 1.2, rel=1e-5)


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path, monkeypatch, capsys, (0.0, 1.0, 0.0), drop="g")
    assert status != 0
    assert not figures


def test_unparsed_line_fails(tmp_path, monkeypatch, capsys):
    deck = DECK.replace("vdd vdd 0 1.2", "vdd vdd 0 1.2\n.global vdd")
    status, figures = run(tmp_path, monkeypatch, capsys, (0.0, 1.0, 0.0), deck=deck)
    assert status != 0
    assert not figures


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, capsys, (0.0, 1.0, 0.0))
    (tmp_path / "oxide.dat").unlink()
    assert oxide.main([str(tmp_path)]) != 0
    assert "vox_per_vdd" not in capsys.readouterr().out
