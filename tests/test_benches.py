"""Tests of the bench measurements: residue, code schedule, settling"""

import numpy as np
import pytest

from benches import calib, startup_post
from measure import tones

F = calib.F_IN


def write_waves(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return tones.read_wrdata(path)


def tone_waves(tmp_path, residue, second=0.2, source_phase=0.3):
    time = np.linspace(0, 40e-9, 40001)
    angle = 2 * np.pi * F * time
    fundamental = abs(residue) * second * np.cos(angle + source_phase + np.angle(residue))
    output = fundamental + second * np.cos(2 * angle + 1.0)
    columns = {"v(lop)": 0.5 + output / 2, "v(lon)": 0.5 - output / 2, "v(rf_src)": 0.1 * np.cos(angle + source_phase)}
    return write_waves(tmp_path / "waves.txt", time, columns)


def test_residue_is_fundamental_over_second_referred_to_the_source(tmp_path):
    print("residue 0.05 at 40 degrees")
    waves = tone_waves(tmp_path, 0.05 * np.exp(1j * np.radians(40)))
    value, carrier = calib.residue(waves, 20e-9)
    assert abs(value) == pytest.approx(0.05, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(40, abs=0.2)
    assert carrier == pytest.approx(0.2, rel=1e-3)
    assert calib.db(value) == pytest.approx(26.02, abs=0.02)


def test_residue_sign_follows_the_output(tmp_path):
    # a residue of the opposite sign reads 180 degrees away, twice the size reads 6 dB less rejection
    waves = tone_waves(tmp_path, -0.1)
    value, _ = calib.residue(waves, 20e-9)
    assert value.real == pytest.approx(-0.1, rel=1e-3) and abs(value.imag) < 1e-3


def test_residue_without_tone_fails(tmp_path):
    time = np.linspace(0, 40e-9, 4001)
    flat = {"v(lop)": np.full_like(time, 0.5), "v(lon)": np.full_like(time, 0.5), "v(rf_src)": np.zeros_like(time)}
    with pytest.raises(calib.BenchError, match="no tone"):
        calib.residue(write_waves(tmp_path / "flat.txt", time, flat), 20e-9)


def test_code_sources_set_every_bit_in_order():
    text = calib.code_sources([(0.0, 128, 64, 1), (100e-9, 129, 63, 0)], 1.2)
    lines = {line.split()[1]: line for line in text.splitlines()}
    assert lines["g7_in"].endswith(" 0 1.2") and lines["g1_in"].endswith(" 0 0")
    assert lines["g0_in"].endswith("pwl(0 0 1e-07 0 1.001e-07 1.2)")
    assert lines["p6_in"].endswith("pwl(0 1.2 1e-07 1.2 1.001e-07 0)")
    assert lines["p0_in"].endswith("pwl(0 0 1e-07 0 1.001e-07 1.2)")
    assert lines["det_en_in"].endswith("pwl(0 1.2 1e-07 1.2 1.001e-07 0)")
    assert len(lines) == 16


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 400e-9, 40001)
    values = 0.5 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9))
    # 1 % of the final value is reached after ln(100) time constants
    assert startup_post.settle_time(time, values, 20e-9) == pytest.approx(10e-9 * np.log(100), rel=0.01)
    slower = 0.5 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 20e-9))
    assert startup_post.settle_time(time, slower, 20e-9) == pytest.approx(20e-9 * np.log(100), rel=0.01)


def test_settle_time_refuses_a_signal_still_moving():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(ValueError, match="still moving"):
        startup_post.settle_time(time, time * 1e6, 20e-9)


def test_clock_average_removes_clock_ripple_but_keeps_a_step():
    time = np.linspace(0, 400e-9, 40001)
    level = np.where(time > 100e-9, 0.5, 0.3)
    ripple = 0.01 * np.sin(2 * np.pi * 40e6 * time)
    grid, average = startup_post.clock_average(time, level + ripple)
    assert np.max(np.abs(average[grid > 150e-9] - 0.5)) < 1e-3
    assert np.max(np.abs(average[grid < 80e-9] - 0.3)) < 1e-3
    assert startup_post.settle_time(grid, average, 20e-9) == pytest.approx(92.5e-9, abs=1e-9)
