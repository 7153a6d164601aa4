"""Tests of the tone measurement"""

import math

import numpy as np
import pytest

from measure.tones import WaveformError, amplitudes, phasors, read_wrdata, worst_rejection_db

F0 = 1.225e9


def write_wrdata(path, time, columns):
    # Write the layout that wr_singlescale and wr_vecnames give
    names = ["time"] + list(columns)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for index, instant in enumerate(time):
            values = [instant] + [columns[name][index] for name in columns]
            handle.write(" ".join(f"{value: .8e}" for value in values) + "\n")


def uneven_time(stop, steps, seed=1):
    rng = np.random.default_rng(seed)
    widths = rng.uniform(0.3, 1.7, steps)
    return np.concatenate([[0.0], np.cumsum(widths)]) * stop / widths.sum()


@pytest.fixture
def mixed(tmp_path):
    # Fundamental 0.3 V at +40 deg, 2f 1.0 V at -25 deg, 3f 0.05 V at 90 deg
    time = uneven_time(20 / F0, 6000)
    w = 2 * np.pi * F0
    lop = (0.6 + 0.15 * np.cos(w * time + math.radians(40))
           + 0.5 * np.cos(2 * w * time - math.radians(25))
           + 0.025 * np.cos(3 * w * time + math.radians(90)))
    lon = (0.6 - 0.15 * np.cos(w * time + math.radians(40))
           - 0.5 * np.cos(2 * w * time - math.radians(25))
           - 0.025 * np.cos(3 * w * time + math.radians(90)))
    path = tmp_path / "mixed.txt"
    write_wrdata(path, time, {"v(lop)": lop, "v(lon)": lon})
    return path


def test_reads_header_and_columns(mixed):
    waves = read_wrdata(mixed)
    assert waves.names == ["time", "v(lop)", "v(lon)"]
    assert len(waves.time) == 6001


def test_difference_phasors_and_phase(mixed):
    found = phasors(str(mixed), ("v(lop)", "v(lon)"), F0, [0, 1, 2, 3, 4], start=4 / F0, periods=12)
    assert abs(found[0]) < 1e-4
    assert abs(found[1]) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(found[1])) == pytest.approx(40, abs=0.3)
    assert abs(found[2]) == pytest.approx(1.0, rel=2e-3)
    assert math.degrees(np.angle(found[2])) == pytest.approx(-25, abs=0.3)
    assert abs(found[3]) == pytest.approx(0.05, rel=1e-2)
    assert math.degrees(np.angle(found[3])) == pytest.approx(90, abs=1.0)
    assert abs(found[4]) < 1e-3


def test_single_ended_and_swapped_pair(mixed):
    single = phasors(str(mixed), "v(lop)", F0, [0, 1], start=4 / F0, periods=12)
    assert single[0].real == pytest.approx(0.6, rel=1e-3)
    assert abs(single[1]) == pytest.approx(0.15, rel=2e-3)
    swapped = phasors(str(mixed), ("v(lon)", "v(lop)"), F0, [1], start=4 / F0, periods=12)
    assert math.degrees(np.angle(swapped[1])) == pytest.approx(40 - 180, abs=0.3)


def test_amplitudes(mixed):
    found = amplitudes(str(mixed), ("v(lop)", "v(lon)"), F0, [1, 2], start=2 / F0, periods=16)
    assert found[2] / found[1] == pytest.approx(1 / 0.3, rel=3e-3)


def test_worst_rejection_both_orders():
    first = {1: 0.01, 2: 1.0, 3: 0.1, 4: 0.02}
    assert worst_rejection_db(first, 2, [3, 4]) == pytest.approx((20.0, 3))
    assert worst_rejection_db(first, 2, [4, 3]) == pytest.approx((20.0, 3))
    second = {1: 0.01, 2: 1.0, 3: 0.02, 4: 0.1}
    assert worst_rejection_db(second, 2, [3, 4]) == pytest.approx((20.0, 4))
    assert worst_rejection_db(second, 2, [4, 3]) == pytest.approx((20.0, 4))


def test_window_outside_data(mixed):
    with pytest.raises(WaveformError, match="outside the data"):
        phasors(str(mixed), "v(lop)", F0, [1], start=10 / F0, periods=12)
    with pytest.raises(WaveformError, match="outside the data"):
        phasors(str(mixed), "v(lop)", F0, [1], start=-1 / F0, periods=2)


def test_unknown_vector(mixed):
    with pytest.raises(WaveformError, match="no vector"):
        phasors(str(mixed), "v(out)", F0, [1], start=0, periods=2)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path)


def test_garbled_row(mixed):
    lines = mixed.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    mixed.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="line 101: not a number"):
        read_wrdata(mixed)


def test_short_row(mixed):
    lines = mixed.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:2])
    mixed.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="2 fields for 3 names"):
        read_wrdata(mixed)


def test_header_without_names(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(path)
