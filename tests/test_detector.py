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


class WholeCircuit:
    """SP-SN with a 150 mV 2f and a fundamental residue_at(t, fall) of it, where fall is the time at which DET_EN
    was dropped, V1 a 220 mV tone and the servos at rest, in place of an ngspice session."""

    def __init__(self, residue_at):
        self.residue_at = residue_at
        self.now = 0.0
        self.fall = None

    def command(self, text):
        assert text == "alter vdet_en dc = 0"
        self.fall = self.now

    def run_to(self, time):
        assert time > self.now
        self.now = time

    def waves(self, names, since):
        from benches import detector as bench
        from measure import tones
        time = np.arange(since - 1e-9, self.now, 10e-12)
        omega = 2 * np.pi * bench.F_IN
        residue = np.array([self.residue_at(moment, self.fall) for moment in time])
        difference = 0.15 * np.cos(2 * omega * time) + 0.15 * np.real(residue * np.exp(1j * omega * time))
        columns = {"v(xdut.v1)": 0.6 + 0.22 * np.cos(omega * time), "v(xdut.sp)": 0.8 + difference / 2,
                   "v(xdut.sn)": 0.8 - difference / 2}
        values = [columns.get(name, np.full_like(time, 0.55)) for name in names]
        return tones.Waveforms(["time", *names], np.column_stack([time, *values]))


def held_after(before, after):
    return lambda moment, fall: before if fall is None or moment < fall else after


def test_shift_of_a_known_step():
    from benches import detector as bench
    for before, after in ((0.01, 0.03j), (0.03j, 0.01)):
        print(f"residue {before} in calibrate mode, {after} in hold")
        run = bench.ShiftRun(WholeCircuit(held_after(before, after)))
        calibrate = run.calibrate()
        hold = run.hold(calibrate)
        assert calibrate["residue"] == pytest.approx(before, abs=2e-4)
        assert hold["residue"] == pytest.approx(after, abs=2e-4)
        assert abs(hold["residue"] - calibrate["residue"]) == pytest.approx(abs(after - before), rel=1e-2)
        # linear interpolation of 10 ps steps takes 0.2 % off a 2.45 GHz tone
        assert calibrate["two_f"] == pytest.approx(0.15, rel=5e-3)
        assert calibrate["v1_dc"] == pytest.approx(0.6, abs=1e-4)
        assert calibrate["v1"] == pytest.approx(0.22, rel=5e-3)
        print("two reads a mode, one clock period apart, from the end of the auto-zero")
        assert calibrate["begin"] >= bench.calib.AZ_END
        assert calibrate["begin"] < bench.calib.AZ_END + 2 * bench.CLOCK_PERIOD
        assert hold["begin"] == pytest.approx(calibrate["begin"] + 2 * bench.CLOCK_PERIOD)


def test_shift_waits_for_a_slow_hold():
    from benches import detector as bench
    print("hold residue settling from 1 % to 3 % with a 40 ns time constant")

    def residue_at(moment, fall):
        return 0.01 if fall is None or moment < fall else 0.03 - 0.02 * np.exp(-(moment - fall) / 40e-9)

    run = bench.ShiftRun(WholeCircuit(residue_at))
    calibrate = run.calibrate()
    hold = run.hold(calibrate)
    fall = run.session.fall
    assert hold["begin"] > fall + 3 * bench.CLOCK_PERIOD
    assert hold["residue"] == pytest.approx(0.03, abs=2e-3)


def test_shift_fails_while_the_residue_moves():
    from benches import detector as bench
    print("residue swinging by 1 % of the 2f from one clock period to the next in hold mode")

    def swinging(moment, fall):
        return 0.01 if fall is None else 0.012 + 0.005 * np.sign(np.sin(2 * np.pi * (moment - fall) / 50e-9))

    run = bench.ShiftRun(WholeCircuit(swinging))
    calibrate = run.calibrate()
    with pytest.raises(bench.BenchError, match=f"in hold mode.*within {bench.SHIFT_READS} reads"):
        run.hold(calibrate)
    print("residue drifting in calibrate mode")
    run = bench.ShiftRun(WholeCircuit(lambda moment, fall: 0.4e6 * moment))
    with pytest.raises(bench.BenchError, match="in calibrate mode"):
        run.calibrate()
    print("V1 growing by 2 % a clock period in calibrate mode")
    circuit = WholeCircuit(held_after(0.01, 0.01))
    plain = circuit.waves
    circuit.waves = lambda names, since: grown(plain(names, since))
    with pytest.raises(bench.BenchError, match="V1 of the whole circuit moved"):
        bench.ShiftRun(circuit).calibrate()


def grown(wave):
    from measure import tones
    columns = wave.columns.copy()
    index = wave.names.index("v(xdut.v1)")
    columns[:, index] = 0.6 + (columns[:, index] - 0.6) * (1 + 0.8e6 * columns[:, 0])
    return tones.Waveforms(wave.names, columns)


def test_until_settled_takes_the_read_that_agrees():
    from benches import detector as bench
    for values, used in (([1.0, 1.5, 1.7, 1.75, 1.76], 5), ([2.0, 2.0], 2)):
        print(f"reads {values} must settle after {used}")
        reads = iter(values)
        found = bench.until_settled(lambda: next(reads), lambda first, second: None if abs(second - first) < 0.02
                                    else f"moved by {second - first:.2f}", 6, "a test value")
        assert found == values[used - 1]


def test_until_settled_fails_with_the_cause():
    from benches import detector as bench
    print("reads that keep moving")
    reads = iter(range(10))
    with pytest.raises(bench.BenchError, match="a test value has not settled within 6 reads: moved by 1"):
        bench.until_settled(lambda: next(reads), lambda first, second: f"moved by {second - first}", 6, "a test value")
    print("reads that raise while on their way count, and one good read without a comparison is taken")

    def moving():
        raise bench.BenchError("still moving")

    with pytest.raises(bench.BenchError, match="within 3 reads: still moving"):
        bench.until_settled(moving, None, 3, "a test value")
    outcomes = iter([None, None, 5.0])

    def later():
        value = next(outcomes)
        if value is None:
            raise bench.BenchError("still moving")
        return value

    assert bench.until_settled(later, None, 3, "a test value") == 5.0


def test_window_waits_for_outputs_and_the_lo():
    from benches import detector as bench
    tolerance = {"i": 1e-4, "q": 1e-4}
    assert bench.window_settled(dict(window_entry(3), begin=0.0, end=25e-9), tolerance) is None
    for entry, cause in ((window_entry(3, output=(2e-4, 0.0)), "I axis output moved by 0.2 mV"),
                         (window_entry(3, output=(0.0, -2e-4)), "Q axis output moved by -0.2 mV"),
                         (window_entry(3, servo=(0.55, 0.553)), "Q limiter's duty servo bias moved by 3 mV"),
                         (window_entry(3, duty=0.4993), "I LO duty at GL moved by -0.07 %")):
        print(f"a window whose {cause} must wait")
        found = bench.window_settled(dict(entry, begin=0.0, end=25e-9), tolerance)
        assert cause in found


def test_window_tolerance_from_rough_gains_until_the_windows_fix_them():
    from benches import detector as bench
    windows = bench.schedule()
    rough = {"i": 1.0, "q": 1.0j}
    gain = {"i": 3.0 - 1.0j, "q": -2.0j}

    def entry(index):
        residue = windows[index][1]
        return {"index": index, "residue": residue,
                "output": {axis: (np.conj(value) * residue).real + 0.01 for axis, value in gain.items()}}

    for count in (0, 1, 2):
        print(f"{count} windows read: the rough gains")
        assert bench.provisional_gains([entry(index) for index in range(count)], windows, rough) is rough
    print("three residue windows fix the gains")
    found = bench.provisional_gains([entry(index) for index in range(3)], windows, rough)
    assert found["i"] == pytest.approx(gain["i"]) and found["q"] == pytest.approx(gain["q"])
    print("offset windows at other 2f phases stay out of the fit")
    found = bench.provisional_gains([entry(index) for index in range(len(windows))], windows, rough)
    assert found["i"] == pytest.approx(gain["i"])


def kicked_step(time, tau, step_time, kick_times):
    """A step of 0.1 V with time constant tau, and a 20 mV kick 200 ps wide at every kick time."""
    wave = np.where(time < step_time, 0.0, 0.1 * (1 - np.exp(-(time - step_time) / tau)))
    for kick in kick_times:
        wave = wave + np.where((time > kick) & (time < kick + 0.2e-9), 0.02, 0.0)
    return wave


def test_settling_to_the_last_period_drops_a_periodic_kick():
    time = np.linspace(0, 200e-9, 200001)
    kicks = np.arange(2e-9, 200e-9, 25e-9)
    for tau in (3e-9, 6e-9):
        print(f"step at 50 ns, tau {tau * 1e9:.0f} ns, kicks every 25 ns, read to 150 ns")
        wave = kicked_step(time, tau, 50e-9, kicks)
        grid, error = detector.periodic_error(time, wave, 50e-9, 150e-9, 25e-9)
        found = detector.settle_time(grid, error, 50e-9, 0.0, 0.1, 0.02, 150e-9, 1e-9)
        assert found == pytest.approx(tau * math.log(50) + 0.5e-9, abs=0.3e-9)
        print("the last kick, at 127 ns, keeps the plain settling late")
        late = detector.settle_time(time, wave, 50e-9, 0.1, 0.1, 0.02, 150e-9, 1e-9)
        assert late > 127e-9 - 50e-9
    print("a step that has not settled by the last period shows against it")
    wave = kicked_step(time, 40e-9, 50e-9, kicks)
    grid, error = detector.periodic_error(time, wave, 50e-9, 150e-9, 25e-9)
    assert np.max(np.abs(error[grid > 125e-9 + 1e-12])) == pytest.approx(0.0, abs=1e-12)
    assert abs(np.interp(100e-9, grid, error)) > 0.02 * 0.1


def test_periodic_error_needs_a_whole_period():
    print("a span shorter than the period")
    with pytest.raises(detector.DetectorError, match="does not fit"):
        detector.periodic_error(TIME, np.zeros_like(TIME), 1e-9, 5e-9, 10e-9)
    print("a span outside the data")
    with pytest.raises(detector.DetectorError, match="outside the data"):
        detector.periodic_error(TIME, np.zeros_like(TIME), 1e-9, 50e-9, 10e-9)
