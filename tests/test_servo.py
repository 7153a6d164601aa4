"""Tests of the duty servo measurement"""

import math

import numpy as np
import pytest

from benches import loopgain
from measure import servo

PERIOD = 1 / 1.225e9


def square(duty, stop=40e-9, step=1e-12, edge=20e-12):
    """A trapezoid at the LO rate around zero, high for duty of each period at mid level."""
    time = np.arange(0, stop, step)
    phase = (time / PERIOD) % 1
    high = duty * PERIOD
    rise = np.clip((time % PERIOD) / edge + 0.5, 0, 1)
    fall = np.clip((high - (time % PERIOD)) / edge + 0.5, 0, 1)
    shape = np.where(phase < 0.5 + duty / 2, np.minimum(rise, fall), np.clip(((time % PERIOD) - PERIOD) / edge + 0.5, 0, 1))
    return time, shape - 0.5


def test_window_duty_of_known_square():
    print("windowed duty of a 47 % square")
    time, gate = square(0.47)
    rows = servo.window_duties(time, gate, 2e-9, 38e-9, 10, PERIOD)
    assert len(rows) == 4
    for _, duty in rows:
        assert duty == pytest.approx(0.47, abs=2e-4)


def test_window_duty_fails_without_edges():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(servo.ServoError, match="no duty"):
        servo.window_duties(time, np.full_like(time, 0.3), 2e-9, 38e-9, 10, PERIOD)


def test_settle_time_of_decaying_error():
    print("duty error decaying with 10 ns from 5 %")
    times = np.arange(0, 200e-9, 8e-9)
    rows = [(t, 0.5 + 0.05 * math.exp(-t / 10e-9)) for t in times]
    found = servo.settle_time(rows, 0.0015)
    # exp(-t/10 ns) falls below 0.03 after 35 ns; the next window start after that
    assert found == pytest.approx(40e-9, abs=1e-12)


def test_settle_time_picks_the_last_excursion():
    rows = [(0.0, 0.50), (10e-9, 0.48), (20e-9, 0.50), (30e-9, 0.52), (40e-9, 0.50), (50e-9, 0.50), (60e-9, 0.50)]
    assert servo.settle_time(rows, 0.0015) == pytest.approx(40e-9)
    reversed_rows = [(0.0, 0.50), (10e-9, 0.52), (20e-9, 0.50), (30e-9, 0.48), (40e-9, 0.50), (50e-9, 0.50), (60e-9, 0.50)]
    assert servo.settle_time(reversed_rows, 0.0015) == pytest.approx(40e-9)


def test_settle_time_fails_when_still_moving():
    rows = [(t * 1e-9, 0.5 + 0.004 * math.cos(t / 3)) for t in range(0, 100, 10)]
    with pytest.raises(servo.ServoError):
        servo.settle_time(rows, 0.0015)


def test_static_gain_of_known_step():
    print("sense average stepping by 6 mV for a 20 mV step")
    time = np.linspace(0, 100e-9, 10001)
    ripple = 0.02 * np.sign(np.sin(2 * np.pi * time / PERIOD))
    sense = np.where(time < 50e-9, 0.100, 0.106) + ripple
    gain = servo.static_gain(time, sense, (20e-9, 20e-9 + 24 * PERIOD), (70e-9, 70e-9 + 24 * PERIOD), 0.010, 1e-3)
    assert gain == pytest.approx(0.3, rel=0.02)
    falling = np.where(time < 50e-9, 0.106, 0.100) + ripple
    gain = servo.static_gain(time, falling, (20e-9, 20e-9 + 24 * PERIOD), (70e-9, 70e-9 + 24 * PERIOD), 0.010, 1e-3)
    assert gain == pytest.approx(-0.3, rel=0.02)


def test_static_gain_fails_on_a_moving_span():
    time = np.linspace(0, 100e-9, 10001)
    sense = 0.1 + 0.2 * time / 100e-9
    with pytest.raises(servo.ServoError, match="moved"):
        servo.static_gain(time, sense, (20e-9, 40e-9), (70e-9, 90e-9), 0.010, 1e-3)


def test_static_gain_fails_outside_the_record():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(servo.ServoError, match="not inside"):
        servo.static_gain(time, np.zeros_like(time), (20e-9, 40e-9), (90e-9, 110e-9), 0.010, 1e-3)


def test_loop_of_integrator_and_sense_pole():
    print("integrator with a sense pole and one LO period of delay")
    frequency = np.logspace(3, 9, 601)
    s = 2j * np.pi * frequency
    resistance, pole, transconductance, capacitance = 20e3, 2 * np.pi * 60e6, 0.3e-3, 0.5e-12
    sense = -resistance / (1 + s / pole)
    # finite DC gain of 1000, as a real amplifier has
    output = resistance / (1 + s / pole) * transconductance / (s * capacitance + transconductance / 1000)
    loop = servo.servo_loop(frequency, output, sense, 0.2, PERIOD)

    # the loop is 0.2 gm / (s C) behind the pole and the delay
    crossing = 0.2 * transconductance / capacitance
    for _ in range(50):
        crossing = 0.2 * transconductance / capacitance / abs(1 + 1j * crossing / pole)
    expected = 90 - math.degrees(math.atan(crossing / pole)) - math.degrees(crossing * PERIOD)
    margin, found = loopgain.phase_margin(frequency, loop)
    assert found == pytest.approx(crossing / (2 * np.pi), rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_sign_follows_the_static_gain():
    print("both signs of amplifier and static gain")
    frequency = np.logspace(3, 9, 601)
    s = 2j * np.pi * frequency
    sense = np.full_like(s, -20e3)
    output = 20e3 * 0.3e-3 / (s * 0.5e-12 + 0.3e-6)
    with pytest.raises(servo.ServoError, match="positive feedback"):
        servo.servo_loop(frequency, output, sense, -0.2, PERIOD)
    with pytest.raises(servo.ServoError, match="positive feedback"):
        servo.servo_loop(frequency, -output, sense, 0.2, PERIOD)

    # an amplifier that raises its output with the sense needs a sense that falls with the output
    rising = servo.servo_loop(frequency, -output, sense, -0.2, PERIOD)
    falling = servo.servo_loop(frequency, output, sense, 0.2, PERIOD)
    assert np.allclose(rising, falling)
    assert loopgain.phase_margin(frequency, rising)[0] > 60


def test_loop_below_one_with_positive_feedback_fails():
    frequency = np.logspace(3, 9, 601)
    sense = np.full(frequency.shape, -20e3, dtype=complex)
    output = np.full(frequency.shape, 1e3, dtype=complex)
    with pytest.raises(servo.ServoError, match="positive feedback"):
        servo.servo_loop(frequency, output, sense, -0.2, PERIOD)


def test_loop_refuses_garbled_input():
    frequency = np.logspace(3, 9, 11)
    with pytest.raises(servo.ServoError):
        servo.servo_loop(frequency, np.ones(10), np.ones(11), 0.2, PERIOD)
    with pytest.raises(servo.ServoError):
        servo.servo_loop(frequency, np.full(11, np.nan), np.ones(11), 0.2, PERIOD)
    with pytest.raises(servo.ServoError, match="transimpedance"):
        servo.servo_loop(frequency, np.ones(11), np.zeros(11), 0.2, PERIOD)


SMALL_LIMITER = """.subckt bohx2_lim VDDD VSSD PB DET_ENB IN DS DSB LO LOB
XRB VB G VSSD rhigh w=0.5u l=100u m=1 b=0
XMCS VB O1 VDDD VDDD sg13_lv_pmos w=16u l=1u
.ends
"""


def test_limiter_copy_rewires_the_servo_resistor():
    from benches import stability
    print("forced copy of a small limiter")
    copy = stability.limiter_copy(SMALL_LIMITER, "forced", "VBF", lambda words: [words[0], "VBF"] + words[2:], ["* added"])
    lines = copy.splitlines()
    assert lines[0].split()[1] == "bohx2_lim_forced" and lines[0].split()[-1] == "VBF"
    assert lines[1] == "* added"
    assert "XRB VBF G VSSD" in copy and "XMCS VB O1" in copy


def test_injection_node_is_the_far_end_of_rb():
    from benches import stability
    print("injection node of a small limiter")
    assert stability.injection_node(SMALL_LIMITER) == "G"
    assert stability.injection_node(SMALL_LIMITER.replace("XRB VB G", "XRB VB G4")) == "G4"
    with pytest.raises(stability.BenchError, match="resistors XRB"):
        stability.injection_node(SMALL_LIMITER.replace("XRB VB G", "XRA VB G"))


def test_limiter_copy_refuses_a_changed_resistor():
    from benches import stability
    turned = SMALL_LIMITER.replace("XRB VB G", "XRB G VB")
    with pytest.raises(stability.BenchError, match="not from VB into the chain"):
        stability.limiter_copy(turned, "forced", "VBF", lambda words: words, [])
    shorted = SMALL_LIMITER.replace("XRB VB G", "XRB VB VSSD")
    with pytest.raises(stability.BenchError, match="not from VB into the chain"):
        stability.limiter_copy(shorted, "forced", "VBF", lambda words: words, [])
    with pytest.raises(stability.BenchError, match="no .subckt"):
        stability.limiter_copy("* empty\n", "forced", "VBF", lambda words: words, [])


def test_servo_levels_swap_both_limiters():
    from benches import stability
    levels = stability.servo_levels("", {"xlimi": ("bohx2_lim_ac", "hold_i"), "xlimq": ("bohx2_lim_acdrive", "hold_q")})
    assert "LOIB hold_i bohx2_lim_ac" in levels and "LOQB hold_q bohx2_lim_acdrive" in levels
    with pytest.raises(stability.BenchError, match="0 limiters"):
        stability.servo_levels("", {"xlimx": ("bohx2_lim_ac", "hold_x")})
