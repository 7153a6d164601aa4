"""Tests of the power-up post: held windows after DONE"""

import numpy as np
import pytest

from benches import powerup_post
from measure import tones

F = powerup_post.F_IN
EN = 20e-9
DONE = 300e-9


def waves(tmp_path, residue, end=450e-9, done=DONE, det_high_after=None):
    """2f of 0.1 V with a fundamental of residue(time) times that, DONE stepping up at done."""
    time = np.arange(0, end, 2e-12)
    angle = 2 * np.pi * F * time
    output = 0.1 * residue(time) * np.cos(angle + 0.4) + 0.1 * np.cos(2 * angle + 1.0)
    columns = {
        "v(lop)": 0.6 + output / 2, "v(lon)": 0.6 - output / 2, "v(rf_src)": 0.1 * np.cos(angle),
        "v(done)": np.where(time > done, 1.2, 0.0), "v(en)": np.where(time > EN, 1.2, 0.0),
        "v(por_n)": np.where(time > EN + 2e-9, 1.2, 0.0),
        "v(det_en)": np.where((time > 40e-9) & (time < done), 1.2, 0.0),
    }
    if det_high_after is not None:
        columns["v(det_en)"] = np.where(time > det_high_after, 1.2, columns["v(det_en)"])
    path = tmp_path / "enable.txt"
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.10e")
    return tones.read_wrdata(path)


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD_DET", "1.2")
    powerup_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {key: float(value) for key, value in printed.items()}


def test_steady_hold_reads_its_rejection(tmp_path, monkeypatch, capsys):
    waves(tmp_path, lambda t: np.full_like(t, 0.03))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["rejection_db"] == pytest.approx(-20 * np.log10(0.03), abs=0.05)
    assert figures["enable_carrier_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["done_ns"] == pytest.approx((DONE - EN) * 1e9, abs=0.01)


def test_twice_the_residue_reads_6_db_less(tmp_path, monkeypatch, capsys):
    waves(tmp_path, lambda t: np.full_like(t, 0.06))
    assert run(tmp_path, monkeypatch, capsys)["rejection_db"] == pytest.approx(24.44, abs=0.05)


def test_hold_read_after_its_transition(tmp_path, monkeypatch, capsys):
    # the residue falls from 0.3 to 0.03 with a 5 ns time constant after DONE: the settled value is read
    waves(tmp_path, lambda t: 0.03 + 0.27 * np.exp(-np.clip(t - DONE, 0, None) / 5e-9))
    assert run(tmp_path, monkeypatch, capsys)["rejection_db"] == pytest.approx(30.46, abs=0.1)


def steady(t):
    return np.full_like(t, 0.03)


@pytest.mark.parametrize("residue, options, cause", [
    # 80 ns time constant: consecutive windows differ by about 1 dB
    (lambda t: 0.03 + 0.27 * np.exp(-np.clip(t - DONE, 0, None) / 80e-9), {}, "has not settled"),
    (steady, {"end": DONE + 55e-9}, "before the held window"),
    (steady, {"done": 1.0}, "v\\(done\\) never rose"),
    (steady, {"det_high_after": DONE + 80e-9}, "DET_EN is still high"),
])
def test_bad_power_up_fails(tmp_path, monkeypatch, capsys, residue, options, cause):
    waves(tmp_path, residue, **options)
    with pytest.raises(powerup_post.PostError, match=cause):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(tones.WaveformError, match="cannot read"):
        run(tmp_path, monkeypatch, capsys)
