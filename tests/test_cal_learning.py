"""Tests of the cal bench's learning figures, mixer gains and fit inside the preamps' linear range"""

import numpy as np
import pytest

from benches import calib
from measure import tones
from model.doubler import Doubler

F = calib.F_IN
# I reads the real residue, Q the imaginary one, 0.4 % of the 2f a code on each trim
KNOWN = Doubler(0.02 + 0.01j, 0.004, 0.004j, 0, (10.0, 0.0, 0.3), (0.0, 10.0, -0.3))


def mixer_waves(slope_i, slope_q):
    """Mixer outputs that ramp at the given slopes (V/s) under a 2f ripple of 20 mV, from 0 to 200 ns."""
    time = np.arange(0, 200e-9, 5e-12)
    ripple = 0.02 * np.cos(4 * np.pi * F * time + 0.4)
    columns = {"v(xdut.xdet.bip)": 0.3 + slope_i * time / 2 + ripple, "v(xdut.xdet.bin)": 0.3 - slope_i * time / 2,
               "v(xdut.xdet.bqp)": 0.3 + slope_q * time / 2, "v(xdut.xdet.bqn)": 0.3 - slope_q * time / 2 + ripple}
    return tones.Waveforms(["time", *columns], np.column_stack([time, *columns.values()]))


# ---- drift over a learning test's span ----

@pytest.mark.parametrize("slope_i, slope_q", [(2e4, -6e4), (-6e4, 2e4)])
def test_drift_of_known_ramps(slope_i, slope_q):
    drift = calib.learning_drift(mixer_waves(slope_i, slope_q))
    assert drift["mix_i"] == pytest.approx(slope_i * calib.LEARN_SPAN, rel=0.02)
    assert drift["mix_q"] == pytest.approx(slope_q * calib.LEARN_SPAN, rel=0.02)


def test_drift_of_steady_outputs_is_nil():
    drift = calib.learning_drift(mixer_waves(0.0, 0.0))
    assert abs(drift["mix_i"]) < 1e-6 and abs(drift["mix_q"]) < 1e-6


def test_drift_without_a_mixer_node_fails():
    waves = mixer_waves(1e4, 1e4)
    names = [name for name in waves.names if name != "v(xdut.xdet.bqn)"]
    columns = np.column_stack([waves.time] + [waves.signal(name) for name in names[1:]])
    with pytest.raises(tones.WaveformError, match="bqn"):
        calib.learning_drift(tones.Waveforms(names, columns))


def test_drift_before_the_windows_end_fails():
    time = np.arange(0, 120e-9, 5e-12)
    waves = tones.Waveforms(["time", "v(xdut.xdet.bip)"], np.column_stack([time, time]))
    with pytest.raises(tones.WaveformError):
        calib.learning_drift(waves)


# ---- mixer gains ----

def windows_with_mixers(gain_i, gain_q, residues):
    return [{"residue": residue, "mix_i": gain_i * residue.real + 0.01, "mix_q": gain_q * residue.imag - 0.02}
            for residue in residues]


RESIDUES = [0.01 + 0.01j, -0.02 + 0.005j, 0.015 - 0.02j, 0.0 + 0.0j, 0.03 + 0.02j]


def test_mixer_gains_of_known_axes():
    gains = calib.mixer_gains(windows_with_mixers(0.046, -0.023, RESIDUES))
    assert gains["mix_i"] == pytest.approx(0.046)
    assert gains["mix_q"] == pytest.approx(0.023)


def test_mixer_gains_with_too_few_windows_fail():
    with pytest.raises(calib.BenchError, match="do not span"):
        calib.mixer_gains(windows_with_mixers(0.046, 0.046, RESIDUES[:2]))


def test_mixer_output_that_does_not_follow_fails():
    with pytest.raises(calib.BenchError, match="does not follow"):
        calib.mixer_gains(windows_with_mixers(0.0, 0.046, RESIDUES))


# ---- learning figures ----

# changes on I and Q in % of the 2f: (6.0, 2.4), (-2.4, 6.0), (4.4, 4.4), (-4.4, -4.4)
TESTS = [[[128, 64], [143, 70]], [[128, 64], [122, 79]], [[128, 64], [139, 75]], [[128, 64], [117, 53]]]


@pytest.mark.parametrize("drift", [{"mix_i": 0.001, "mix_q": -0.003}, {"mix_i": -0.003, "mix_q": 0.001}])
def test_learning_figures_of_known_tests(drift):
    # gains of 0.1 V per unit residue: drifts of 1 and 3 % of the 2f; the 2.4 % readings are within 3 %
    figures = calib.learning_figures(KNOWN, TESTS, drift, {"mix_i": 0.1, "mix_q": 0.1})
    assert figures["learn_change_pct"] == pytest.approx(2.4)
    assert figures["learn_drift_pct"] == pytest.approx(3.0)
    assert figures["learn_flippable"] == 2


def test_learning_figures_follow_the_mixer_gain():
    # half the gain doubles the drift to 5 %, which takes in the 4.4 % readings too
    figures = calib.learning_figures(KNOWN, TESTS, {"mix_i": 0.0025, "mix_q": 0.0}, {"mix_i": 0.05, "mix_q": 0.1})
    assert figures["learn_drift_pct"] == pytest.approx(5.0)
    assert figures["learn_flippable"] == 6


def test_learning_figures_without_four_tests_fail():
    with pytest.raises(calib.BenchError, match="3 learning tests"):
        calib.learning_figures(KNOWN, TESTS[:3], {"mix_i": 0.0, "mix_q": 0.0}, {"mix_i": 0.1, "mix_q": 0.1})


# ---- fit inside the preamps' linear range ----

@pytest.mark.parametrize("outside", ["det_i", "det_q"])
def test_linear_enough_needs_three_windows_on_each_axis(outside):
    inside = {"det_i": 0.01, "det_q": -0.01}
    windows = [dict(inside) for _ in range(5)]
    for entry in windows[:3]:
        entry[outside] = 2 * calib.LINEAR_V
    assert calib.linear_enough(windows) is False
    windows[0][outside] = -calib.LINEAR_V / 2
    assert calib.linear_enough(windows) is True


class CurvedSample:
    offset_i = 0.0

    """Windows of a residue with a bow along the gain trim and its zero at (60, 30), far from mid code, so that the
    coarse plane's zero lands 22 codes off on each trim and the first fine set reads 165 to 395 mV; a detector of
    28 mV per % of the 2f on each axis; in place of a whole-circuit session."""

    def __init__(self):
        self.codes = []
        self.session = type("Session", (), {"now": 0.0})()

    def residue(self, gain, phase):
        dg, dp = gain - 60, phase - 30
        return 0.0038 * dg + 0.004j * dp + 3e-5 * (1 + 1j) * dg ** 2

    def entry(self, gain, phase):
        residue = self.residue(gain, phase)
        return {"gain": gain, "phase": phase, "hold": 0, "residue": residue,
                "det_i": 2.8 * residue.real + self.offset_i, "det_q": 2.8 * residue.imag}

    def settled(self, gain, phase, settle):
        self.codes.append((gain, phase))
        return self.entry(gain, phase)

    def calibrated(self, gain, phase, settle):
        self.codes.append((gain, phase))
        return self.entry(gain, phase)


def test_further_fine_set_when_the_first_is_compressed(capsys):
    sample = CurvedSample()
    coarse, fine = calib.characterise(sample)
    assert "a further set" in capsys.readouterr().out
    # the centre reads outside the range, so the first set stops after its steps up; the first further set leaves
    # only two readings of Q within 95 mV, so a second one follows, and each centre lies nearer the zero at (60, 30)
    # than the one before
    assert len(coarse) == 3 and len(fine) == 9
    distances = [abs(fine[index]["gain"] - 60) + abs(fine[index]["phase"] - 30) for index in (0, 3, 6)]
    assert distances[0] > distances[1] > distances[2]
    assert not calib.linear_enough(fine[:3]) and not calib.linear_enough(fine[:6])
    assert calib.linear_enough(fine)
    model = Doubler.fit(fine, plane_only=coarse, shift=False, linear_v=calib.LINEAR_V)
    assert model.fit_windows["i"] >= 3 and model.fit_windows["q"] >= 3


def test_one_fine_set_when_it_is_linear(capsys):
    sample = CurvedSample()
    sample.residue = lambda gain, phase: 0.0038 * (gain - 60) + 0.004j * (phase - 30)
    _, fine = calib.characterise(sample)
    assert len(fine) == 5
    assert "a further set" not in capsys.readouterr().out


def test_further_set_goes_to_the_detector_zero_of_an_offset_axis(capsys):
    # 150 mV of offset on I (5.4 % of the 2f) puts the detector's zero 14 gain codes above the residue's, and
    # every window of the first set outside the linear range on I
    sample = CurvedSample()
    sample.offset_i = 0.15
    sample.residue = lambda gain, phase: 0.0038 * (gain - 60) + 0.004j * (phase - 30)
    coarse, fine = calib.characterise(sample)
    assert not calib.linear_enough(fine[:3])
    assert len(fine) == 6 and calib.linear_enough(fine)
    assert abs(fine[3]["gain"] - (60 - 0.15 / 2.8 / 0.0038)) <= 1
    assert abs(fine[3]["phase"] - 30) <= 1
    # the further set's gain step goes down, where I reads -42 mV rather than +44
    assert fine[4]["gain"] == fine[3]["gain"] - 4
    model = Doubler.fit(fine, plane_only=coarse, shift=False, linear_v=calib.LINEAR_V)
    assert model.fit_windows["i"] == 3


def test_no_repeated_set_when_the_zero_is_beyond_the_range(capsys):
    # the detector's zero lies 140 gain codes below code 0, so no code reads I inside the linear range
    sample = CurvedSample()
    sample.offset_i = 2.8 * 0.0038 * 200
    sample.residue = lambda gain, phase: 0.0038 * (gain - 60) + 0.004j * (phase - 30)
    _, fine = calib.characterise(sample)
    # the second further set would clamp to the first one's code, so it is not read
    assert capsys.readouterr().out.count("a further set") == 1
    assert len(fine) == 6 and not calib.linear_enough(fine)


@pytest.mark.parametrize("offset, expected", [(0.05, (-4, 0)), (-0.05, (4, 0))])
def test_further_steps_go_toward_the_detector_zero(offset, expected):
    # I reads 10 Re(r) + offset; at its zero code a gain step of 4 codes moves it by 0.16 V either way, and the
    # step is taken on the side where the I reading shrinks from the centre's
    model = Doubler(0.0, 0.004, 0.004j, 0, (10.0, 0.0, offset), (0.0, 10.0, 0.0))
    centre = (128 - offset / 10 / 0.004 / 2, 64)
    assert calib.toward_zero(model, *centre, (4, 0)) == expected
    assert calib.toward_zero(model, *centre, (-4, 0)) == expected
