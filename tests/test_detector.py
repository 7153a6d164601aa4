"""Tests of the residue detector measurements"""

import math

import numpy as np
import pytest

from measure import detector

PERIOD = 1e-9
TIME = np.linspace(0, 20e-9, 20001)


def square(duty, level=1.0):
    """A square wave of the given duty with 10 ps linear edges."""
    phase = (TIME / PERIOD) % 1.0
    edge = 0.01
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((duty - phase) / edge + 1, 0, 1)
    return level * np.minimum(rising, falling) - level / 2


def test_duty_of_known_squares():
    for duty in (0.5, 0.47, 0.53):
        print(f"square of duty {duty}")
        found = detector.duty(TIME, square(duty), 0.0, 2.3e-9, 17.6e-9)
        assert found == pytest.approx(duty, abs=2e-4)


def test_duty_of_an_offset_sine():
    print("sine of amplitude 1 over a threshold of 0.5: a third of the period above")
    wave = np.sin(2 * np.pi * TIME / PERIOD)
    assert detector.duty(TIME, wave, 0.5, 0.3e-9, 19.3e-9) == pytest.approx(1 / 3, abs=2e-4)


def test_duty_without_crossings_fails():
    print("a flat line has no duty")
    with pytest.raises(detector.DetectorError, match="fewer than two rising"):
        detector.duty(TIME, np.zeros_like(TIME), 0.0, 1e-9, 19e-9)


def test_garbled_waveform_fails():
    print("a NaN inside the waveform")
    wave = square(0.5)
    wave[500] = np.nan
    with pytest.raises(detector.DetectorError, match="non-finite"):
        detector.duty(TIME, wave, 0.0, 1e-9, 19e-9)
    print("time running backwards")
    with pytest.raises(detector.DetectorError, match="does not increase"):
        detector.mean(TIME[::-1], square(0.5), 1e-9, 2e-9)


def test_span_outside_the_data_fails():
    print("a span past the end of the run")
    with pytest.raises(detector.DetectorError, match="outside the data"):
        detector.mean(TIME, np.ones_like(TIME), 10e-9, 30e-9)


def test_mean_over_whole_periods():
    print("offset 0.2 plus a sine averages to 0.2 over whole periods")
    wave = 0.2 + np.sin(2 * np.pi * TIME / PERIOD)
    assert detector.mean(TIME, wave, 3e-9, 8e-9) == pytest.approx(0.2, abs=1e-4)


def test_rising_and_falling_crossings():
    print("sine crossings of zero")
    wave = np.sin(2 * np.pi * TIME / PERIOD)
    rises = detector.crossings(TIME, wave, 0.0, 0.5e-9, 3.5e-9)
    falls = detector.crossings(TIME, wave, 0.0, 0.2e-9, 3.2e-9, rising=False)
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-12)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-12)


RESIDUES = np.array([0, 0.015, 0.015j, -0.03, -0.03j])


def test_axis_fit_recovers_gain_angle_and_offset():
    gain = 3.0 * np.exp(1j * np.radians(30))
    residues = RESIDUES
    for sign in (1, -1):
        print(f"gain {sign * gain:.3f}, offset 0.01")
        outputs = (np.conj(sign * gain) * residues).real + 0.01
        found, offset, residual = detector.fit_axis(residues, outputs)
        assert found == pytest.approx(sign * gain, rel=1e-9)
        assert offset == pytest.approx(0.01, abs=1e-12)
        assert residual < 1e-12


def test_axis_fit_reports_a_miss():
    for index in range(len(RESIDUES)):
        print(f"output {index} off by 5 mV")
        outputs = (2.0 * RESIDUES).real
        outputs[index] += 5e-3
        _, _, residual = detector.fit_axis(RESIDUES, outputs)
        assert residual > 1e-3
    print("outputs compressed by a third at the largest residues")
    outputs = (2.0 * RESIDUES).real
    outputs[3:] *= 2 / 3
    _, _, residual = detector.fit_axis(RESIDUES, outputs)
    assert residual > 0.15 * 2.0 * 0.015


def test_axis_fit_needs_the_plane():
    print("residues on one line")
    with pytest.raises(detector.DetectorError, match="span"):
        detector.fit_axis([0, 0.01, -0.01], [0.0, 1.0, -1.0])
    print("two points")
    with pytest.raises(detector.DetectorError, match="cannot fix"):
        detector.fit_axis([0, 0.01], [0.0, 1.0])
    print("a NaN output")
    with pytest.raises(detector.DetectorError, match="non-finite"):
        detector.fit_axis([0, 0.01, 0.01j], [0.0, math.nan, 1.0])


def test_angle_between_axes():
    print("Q 90 deg after I, then the other way round")
    assert detector.angle_between_deg(1.0, 1j) == pytest.approx(90.0)
    assert detector.angle_between_deg(1j, 1.0) == pytest.approx(-90.0)
    assert detector.angle_between_deg(2.0, -2.0 + 2j) == pytest.approx(135.0)
    with pytest.raises(detector.DetectorError):
        detector.angle_between_deg(0.0, 1.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 400e-9, 40001)
    tau = 20e-9
    for step in (0.1, -0.1):
        print(f"step {step} V at 50 ns, tau 20 ns")
        wave = np.where(time < 50e-9, 0.0, step * (1 - np.exp(-(time - 50e-9) / tau)))
        found = detector.settle_time(time, wave, 50e-9, step, step, 0.02, 400e-9, 1e-9)
        # the smoothing over 1 ns lags the exponential by half a nanosecond
        assert found == pytest.approx(tau * math.log(50) + 0.5e-9, abs=0.3e-9)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 100e-9, 10001)
    print("tau 50 ns, read at 100 ns")
    wave = 1 - np.exp(-time / 50e-9)
    with pytest.raises(detector.DetectorError, match="still"):
        detector.settle_time(time, wave, 0.0, 1.0, 1.0, 0.02, 100e-9, 1e-9)


def test_ripple_before_edges():
    print("ripple of 3 mV around 0.5 V, edges at 5 and 12 ns")
    wave = 0.5 + 3e-3 * np.sin(2 * np.pi * TIME / PERIOD)
    found = detector.ripple_before(TIME, wave, [5e-9, 12e-9], 0.5, PERIOD)
    assert found == pytest.approx(3e-3, rel=1e-3)
    print("a kick of 10 mV just before the second edge only")
    wave = np.where((TIME > 11.8e-9) & (TIME < 11.9e-9), 0.51, 0.5)
    assert detector.ripple_before(TIME, wave, [5e-9, 12e-9], 0.5, PERIOD) == pytest.approx(0.01)
    with pytest.raises(detector.DetectorError, match="no decision edge"):
        detector.ripple_before(TIME, wave, [], 0.5, PERIOD)


def test_worst_in_both_orders():
    for values in ([0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]):
        print(f"worst of {values}")
        assert detector.worst(values) == -0.3
    with pytest.raises(detector.DetectorError):
        detector.worst([])
    with pytest.raises(detector.DetectorError):
        detector.worst([0.1, math.nan])


def window_entry(index, servo=(0.55, 0.55), duty=0.5, output=(0.0, 0.0)):
    """One window's readings as the detector bench keeps them, with the clock period before it at rest."""
    pins = [(axis, pin) for axis in "iq" for pin in ("gl", "glb")]
    return {"index": index, "residue": 0j, "two_f": 0.15,
            "servo": dict(zip("iq", servo)), "servo_before": {"i": 0.55, "q": 0.55},
            "duty": {pin: duty for pin in pins}, "duty_before": {pin: 0.5 for pin in pins},
            "output": dict(zip("iq", output)), "before": {"i": 0.0, "q": 0.0}}


def test_bench_names_every_unsettled_servo():
    from benches import detector as bench
    print("servos at rest pass")
    bench.check_servos([window_entry(0), window_entry(1)])
    for servos in (((0.55, 0.61), "Q limiter"), ((0.56, 0.55), "I limiter")):
        print(f"servo biases {servos[0]} after 0.55 must fail naming the {servos[1]}")
        with pytest.raises(bench.BenchError, match=servos[1]):
            bench.check_servos([window_entry(0), window_entry(1, servo=servos[0])])
    print("a duty that moves by 0.2 %")
    with pytest.raises(bench.BenchError, match="duty at GL moved by 0.2"):
        bench.check_servos([window_entry(0, duty=0.502), window_entry(1)])


def test_bench_refers_the_output_check_through_the_gain():
    from benches import detector as bench
    gains = {"i": 40.0, "q": -40j}
    print("0.01 mV of drift on a 40 V gain is 0.00003 % of the 2f and passes")
    bench.check_outputs([window_entry(0, output=(1e-5, 1e-5))], gains)
    print("1 mV on Q is 0.0025 % and passes, 1 mV on a 1 V gain is 0.1 % and fails")
    bench.check_outputs([window_entry(0, output=(0.0, 1e-3))], gains)
    with pytest.raises(bench.BenchError, match="Q axis output moved by 0.1 %"):
        bench.check_outputs([window_entry(0, output=(0.0, 1e-3))], {"i": 40.0, "q": 1.0})


def whole_circuit(residue_at):
    """SP-SN with a 150 mV 2f and a fundamental residue_at(t) of it, V1 a 220 mV tone, servos at rest."""
    from benches import detector as bench
    from measure import tones
    time = np.arange(0, 430e-9, 10e-12)
    omega = 2 * np.pi * bench.F_IN
    residue = np.array([residue_at(moment) for moment in time])
    difference = 0.15 * np.cos(2 * omega * time) + 0.15 * np.real(residue * np.exp(1j * omega * time))
    columns = [time, 0.6 + 0.22 * np.cos(omega * time), 0.8 + difference / 2, 0.8 - difference / 2,
               np.full_like(time, 0.55), np.full_like(time, 0.55)]
    names = ["time", "v(xdut.v1)", "v(xdut.sp)", "v(xdut.sn)", "v(xdut.xdet.xlimi.vb)", "v(xdut.xdet.xlimq.vb)"]
    return tones.Waveforms(names, np.column_stack(columns))


def test_shift_of_a_known_step():
    from benches import detector as bench
    for before, after in ((0.01, 0.03j), (0.03j, 0.01)):
        print(f"residue {before} in calibrate mode, {after} in hold")
        wave = whole_circuit(lambda moment: before if moment < bench.DET_EN_FALL else after)
        calibrate, hold = bench.shift(wave)
        assert calibrate[0] == pytest.approx(before, abs=2e-4)
        assert hold[0] == pytest.approx(after, abs=2e-4)
        assert abs(hold[0] - calibrate[0]) == pytest.approx(abs(after - before), rel=1e-2)
        # linear interpolation of 10 ps steps takes 0.2 % off a 2.45 GHz tone
        assert calibrate[1] == pytest.approx(0.15, rel=5e-3)
        dc, amplitude = bench.match_tone(wave)
        assert (dc, amplitude) == (pytest.approx(0.6, abs=1e-4), pytest.approx(0.22, rel=5e-3))


def test_shift_fails_while_the_residue_moves():
    from benches import detector as bench
    print("residue drifting by 1 % of the 2f every 25 ns in hold mode")
    wave = whole_circuit(lambda moment: 0.01 if moment < bench.DET_EN_FALL
                         else 0.012 + 0.4e6 * (moment - bench.DET_EN_FALL))
    with pytest.raises(bench.BenchError, match="in hold mode"):
        bench.shift(wave)
    print("residue drifting in calibrate mode")
    wave = whole_circuit(lambda moment: 0.4e6 * (moment - 270e-9) if moment < bench.DET_EN_FALL else 0.0)
    with pytest.raises(bench.BenchError, match="in calibrate mode"):
        bench.shift(wave)
