"""Tests of the bench measurements: residue, codes, code steps, settling"""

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


def test_code_levels_set_every_bit():
    levels = calib.code_levels(129, 63, 1, 1.2)
    assert levels["g0"] == 1.2 and levels["g7"] == 1.2 and levels["g1"] == 0
    assert [levels[f"p{bit}"] for bit in range(7)] == [1.2] * 6 + [0]
    assert levels["det_en"] == 1.2 and len(levels) == 16
    assert calib.code_levels(128, 64, 0, 1.2)["det_en"] == 0


@pytest.mark.parametrize("code", [(256, 64), (-1, 64), (128, 128), (128, -1)])
def test_code_outside_the_range_fails(code):
    with pytest.raises(calib.BenchError, match="outside the trim range"):
        calib.code_levels(*code, 1, 1.2)


def test_code_sources_drive_each_buffer_through_its_filter():
    lines = {line.split()[0]: line for line in calib.code_sources(1, 64, 0, 1.2).splitlines()}
    assert lines["Vg0"] == "Vg0 g0_src 0 dc 1.2" and lines["Vg1"] == "Vg1 g1_src 0 dc 0"
    assert lines["Vp6"] == "Vp6 p6_src 0 dc 1.2" and lines["Vdet_en"] == "Vdet_en det_en_src 0 dc 0"
    assert lines["Rg0"] == "Rg0 g0_src g0_in 10k" and lines["Cg0"] == "Cg0 g0_in 0 10f"
    assert len(lines) == 48


def window(gain, phase, residue):
    return {"gain": gain, "phase": phase, "residue": residue}


def test_code_step_toward_the_plane_passes():
    kg, kp = 0.004, 0.004j
    calib.check_step(window(128, 64, 0.1), window(152, 64, 0.1 + 24 * kg), kg, kp)
    calib.check_step(window(128, 64, 0.1), window(128, 52, 0.1 - 12 * kp), kg, kp)


def test_code_step_that_moves_nothing_fails():
    with pytest.raises(calib.BenchError, match="moved the residue by 0.100 %"):
        calib.check_step(window(128, 64, 0.1), window(152, 64, 0.101), 0.004, 0.004j)


def test_code_step_with_the_wrong_sign_fails():
    # the gain step moved the residue against the fitted slope
    with pytest.raises(calib.BenchError, match="180 deg away"):
        calib.check_step(window(128, 64, 0.1), window(152, 64, 0.1 - 24 * 0.004), 0.004, 0.004j)
    # a phase step that moved along the gain axis only
    with pytest.raises(calib.BenchError, match="90 deg away"):
        calib.check_step(window(128, 64, 0.1), window(128, 76, 0.1 + 0.05), 0.004, 0.004j)


def drifting_waves(tmp_path, drift):
    """A residue that grows by drift (share of the 2f) over the window."""
    time = np.linspace(0, 40e-9, 40001)
    angle = 2 * np.pi * F * time
    residue = 0.05 + drift * (time - 20e-9) / (calib.MEASURE)
    output = 0.2 * residue * np.cos(angle) + 0.2 * np.cos(2 * angle + 1.0)
    columns = {"v(lop)": 0.5 + output / 2, "v(lon)": 0.5 - output / 2, "v(rf_src)": 0.1 * np.cos(angle)}
    return write_waves(tmp_path / "drift.txt", time, columns)


def test_settled_residue_reads_a_steady_window(tmp_path):
    value, carrier = calib.settled_residue(drifting_waves(tmp_path, 0.0), 20e-9)
    assert value.real == pytest.approx(0.05, rel=1e-3) and carrier == pytest.approx(0.2, rel=1e-3)


def test_settled_residue_refuses_a_moving_window(tmp_path):
    # 1 % of the 2f over the window moves the halves apart by 0.5 %, twice the allowance
    with pytest.raises(calib.BenchError, match="has not settled"):
        calib.settled_residue(drifting_waves(tmp_path, 0.01), 20e-9)
    with pytest.raises(calib.BenchError, match="has not settled"):
        calib.settled_residue(drifting_waves(tmp_path, -0.01), 20e-9)


class Recorded:
    """Held windows with given rejections, in place of a session."""

    def __init__(self, rejections):
        self.rejections = list(rejections)
        self.calls = 0

    def window(self, gain, phase, det_en, settle, read_detector=True):
        self.calls += 1
        return {"residue": 10 ** (-self.rejections.pop(0) / 20)}


@pytest.mark.parametrize("rejections, used", [([30.0, 30.3], 2), ([26.0, 30.0, 30.4], 3), ([30.4, 26.0, 30.0, 29.6], 4)])
def test_held_rejection_needs_two_agreeing_windows(rejections, used):
    sample = Recorded(rejections)
    pair = calib.Sample.held(sample, 128, 64, 50e-9)
    assert sample.calls == used
    assert calib.db(pair[-1]["residue"]) == pytest.approx(rejections[used - 1])


@pytest.mark.parametrize("rejections", [[30.0 + step for step in range(calib.HELD_WINDOWS)],
                                        [40.0 - step for step in range(calib.HELD_WINDOWS)]])
def test_held_rejection_that_keeps_moving_fails(rejections):
    sample = Recorded(rejections)
    with pytest.raises(calib.BenchError, match="has not settled"):
        calib.Sample.held(sample, 128, 64, 50e-9)
    assert sample.calls == calib.HELD_WINDOWS


def test_held_levels_agree_in_gain_and_fundamental():
    first = {"gain_db": 2.0, "h1_db": 30.0}
    assert calib.agree(first, {"gain_db": 2.4, "h1_db": 29.6})
    assert not calib.agree(first, {"gain_db": 2.6, "h1_db": 30.0})
    assert not calib.agree({"gain_db": 2.0, "h1_db": 29.4}, first)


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


@pytest.mark.parametrize("earliest", [0.0, 150e-9, 154.55e-9 - 1e-12, 190e-9])
def test_aligned_window_ends_just_before_a_clock_edge(earliest):
    start = calib.aligned_start(earliest)
    end = start + calib.MEASURE + calib.EDGE_GUARD
    assert earliest <= start < earliest + calib.CLOCK_PERIOD
    cycles = (end - calib.CLOCK_EDGE) / calib.CLOCK_PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_aligned_window_at_150_ns_ends_before_the_fall_at_164_ns():
    assert calib.aligned_start(150e-9) == pytest.approx(164.55e-9 - calib.MEASURE - calib.EDGE_GUARD, abs=1e-15)


def clock_waves(tmp_path, delay):
    time = np.linspace(0, 100e-9, 100001)
    phase = (time - delay) % 25e-9
    clock = np.where((time >= delay) & (phase < 12.5e-9), 1.2, 0.0)
    return write_waves(tmp_path / "clock.txt", time, {"v(clk)": clock})


def test_clock_edge_where_the_schedule_expects_it(tmp_path):
    calib.check_edge(clock_waves(tmp_path, 2.05e-9), 64.55e-9, 1.2)


# a rising edge where the fall should be (delay 14.55 ns) must fail as well
@pytest.mark.parametrize("delay", [1.05e-9, 3.05e-9, 14.55e-9])
def test_clock_edge_elsewhere_fails(tmp_path, delay):
    with pytest.raises(calib.BenchError, match="does not fall"):
        calib.check_edge(clock_waves(tmp_path, delay), 64.55e-9, 1.2)


class Stepping:
    """Calibrate-mode windows whose detector readings are given, in place of a session."""

    def __init__(self, readings):
        self.readings = list(readings)
        self.settles = []

    def window(self, gain, phase, det_en, settle, read_detector=True):
        self.settles.append(settle)
        det_i, det_q = self.readings.pop(0)
        return {"residue": 0.01, "det_i": det_i, "det_q": det_q}


@pytest.mark.parametrize("readings, used", [
    ([(0.100, -0.200), (0.103, -0.197)], 2),
    ([(0.100, -0.200), (0.140, -0.197), (0.143, -0.195)], 3),
    ([(0.100, -0.200), (0.103, -0.240), (0.104, -0.243)], 3),
])
def test_detector_read_once_two_cycles_agree(readings, used):
    sample = Stepping(readings)
    entry = calib.Sample.calibrated(sample, 130, 60, 30e-9)
    assert sample.settles == [30e-9] + [0.0] * (used - 1)
    assert (entry["det_i"], entry["det_q"]) == readings[used - 1]


@pytest.mark.parametrize("readings", [
    [(0.10, -0.2), (0.13, -0.2), (0.16, -0.2), (0.19, -0.2)],
    [(0.10, -0.2), (0.10, -0.17), (0.10, -0.14), (0.10, -0.11)],
])
def test_detector_still_moving_fails(readings):
    with pytest.raises(calib.BenchError, match="has not settled within 4 clock cycles"):
        calib.Sample.calibrated(Stepping(readings), 130, 60, 30e-9)


class Starting:
    """First windows that fail as unsettled a given number of times, in place of a session."""

    def __init__(self, failures, cause="the residue at 150.0 ns has not settled"):
        self.failures = failures
        self.cause = cause
        self.settles = []

    def window(self, gain, phase, det_en, settle, read_detector=True):
        self.settles.append(settle)
        if len(self.settles) <= self.failures:
            raise calib.BenchError(self.cause)
        return {"gain": gain, "phase": phase, "residue": 0.1}


@pytest.mark.parametrize("failures", [0, 1, 3])
def test_residue_window_waits_until_settled(failures):
    sample = Starting(failures)
    entry = calib.Sample.settled(sample, 152, 64, 25e-9)
    assert (entry["gain"], entry["phase"]) == (152, 64)
    assert sample.settles == [25e-9] + [0.0] * failures


def test_residue_that_never_settles_fails():
    with pytest.raises(calib.BenchError, match="has not settled"):
        calib.Sample.settled(Starting(4), 128, 64, 150e-9)


def test_residue_window_passes_other_failures_on():
    sample = Starting(1, cause="ngspice failed on 'tran'")
    with pytest.raises(calib.BenchError, match="ngspice failed"):
        calib.Sample.settled(sample, 128, 64, 150e-9)
    assert len(sample.settles) == 1


class HeldSession:
    """Output and source tones whose residue follows residue_at(t), in place of an ngspice session."""

    def __init__(self, residue_at):
        self.residue_at = residue_at
        self.now = 0.0
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def run_to(self, time):
        assert time > self.now
        self.now = time

    def waves(self, names):
        time = np.arange(max(0.0, self.now - 40e-9), self.now, 5e-12)
        angle = 2 * np.pi * F * time
        residue = np.array([self.residue_at(moment) for moment in time])
        output = 0.2 * np.cos(2 * angle) + np.real(-1j * residue * 0.2 * np.exp(1j * angle))
        columns = {"v(lop)": 0.6 + output / 2, "v(lon)": 0.6 - output / 2, "v(rf_src)": 0.1 * np.sin(angle)}
        values = [columns.get(name, np.zeros_like(time)) for name in names]
        return tones.Waveforms(["time", *names], np.column_stack([time, *values]))


def held_sample(residue_at):
    sample = calib.Sample.__new__(calib.Sample)
    sample.session = HeldSession(residue_at)
    sample.session.now = 200e-9
    sample.code = (calib.GAIN_MID, calib.PHASE_MID, 1)
    sample.setting = type("Setting", (), {"vdd_det": 1.2})()
    return sample


def test_held_window_waits_for_a_slow_residue():
    step = 200e-9
    print("held residue 3 % settling from 13 % with a 30 ns time constant after the code step")
    sample = held_sample(lambda moment: 0.03 + 0.1 * np.exp(-(moment - step) / 30e-9))
    first, second = sample.held(calib.GAIN_MID, calib.PHASE_MID, calib.HOLD_SETTLE)
    assert sample.session.commands == ["alter vdet_en dc = 0"]
    # the first window still moves within itself, and later ones fall by more than AGREE_DB
    assert first["start"] > step + calib.HOLD_SETTLE + calib.MEASURE
    assert abs(calib.db(second["residue"]) - calib.db(first["residue"])) <= calib.AGREE_DB
    assert abs(second["residue"] - 0.03) < 0.005
    assert second["start"] < step + calib.HOLD_SETTLE + calib.HELD_WINDOWS * calib.MEASURE


def test_held_window_that_never_settles_fails():
    print("held residue that grows by 1 % of the 2f every 10 ns")
    sample = held_sample(lambda moment: 0.03 + 1e6 * (moment - 200e-9))
    with pytest.raises(calib.BenchError, match=f"has not settled within {calib.HELD_WINDOWS} windows: moving"):
        sample.held(calib.GAIN_MID, calib.PHASE_MID, calib.HOLD_SETTLE)
    print("held residue that swings by 1.6 dB from one window to the next")
    sample = held_sample(lambda moment: 0.03 * (1 + 0.12 * np.sign(np.sin(2 * np.pi * (moment - 200e-9) / 19.6e-9))))
    with pytest.raises(calib.BenchError, match="has not settled within"):
        sample.held(calib.GAIN_MID, calib.PHASE_MID, calib.HOLD_SETTLE)


def test_gain_is_the_power_into_the_load_over_the_available_power():
    assert calib.conversion_gain_db(0.020, -15) == pytest.approx(-12.0, abs=0.02)
    assert calib.conversion_gain_db(0.040, -15) == pytest.approx(-5.97, abs=0.02)
    assert calib.conversion_gain_db(0.020, -10) == pytest.approx(-17.0, abs=0.02)


def test_gain_is_not_the_voltage_ratio_to_the_matched_source():
    matched_source_peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (-15 / 10))
    voltage_ratio_db = 20 * np.log10(0.020 / matched_source_peak)
    assert calib.conversion_gain_db(0.020, -15) == pytest.approx(voltage_ratio_db - 3.01, abs=0.02)


@pytest.mark.parametrize("second_peak", [0.0, -0.01, float("nan")])
def test_gain_without_a_2f_fails(second_peak):
    with pytest.raises(calib.BenchError):
        calib.conversion_gain_db(second_peak, -15)
