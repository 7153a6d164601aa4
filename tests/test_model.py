"""Tests of the doubler model fit"""

import cmath
import math

import numpy as np
import pytest

from model.doubler import Doubler

TRUE = {
    "r0": 0.05 - 0.03j,
    "kg": 0.0036 * cmath.exp(1j * math.radians(5)),
    "kp": 0.0044j * cmath.exp(1j * math.radians(30)),
    "s": 0.002 + 0.003j,
    "det_i": (9.0, 3.0, 0.012),
    "det_q": (-2.0, 8.0, -0.02),
}


def synthetic_windows(model, codes, held_codes, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    windows = []
    for gain, phase in codes:
        residue = complex(model.residue(gain, phase, 0)) + noise * complex(*rng.normal(size=2))
        d_i, d_q = model.detector(gain, phase)
        windows.append({"gain": gain, "phase": phase, "hold": 0, "residue": residue,
                        "det_i": float(d_i), "det_q": float(d_q)})
    for gain, phase in held_codes:
        windows.append({"gain": gain, "phase": phase, "hold": 1,
                        "residue": complex(model.residue(gain, phase, 1)), "det_i": None, "det_q": None})
    return windows


CODES = [(128, 64), (160, 64), (96, 64), (128, 80), (128, 48), (150, 70)]


def test_fit_recovers_parameters():
    model = Doubler(**TRUE)
    fitted = Doubler.fit(synthetic_windows(model, CODES, [(140, 60)]))
    for key in ("r0", "kg", "kp", "s"):
        assert getattr(fitted, key) == pytest.approx(TRUE[key], abs=1e-12)
    assert fitted.det_i == pytest.approx(TRUE["det_i"], abs=1e-9)
    assert fitted.det_q == pytest.approx(TRUE["det_q"], abs=1e-9)


def test_derived_figures():
    model = Doubler(**TRUE)
    assert model.alpha_deg == pytest.approx(math.degrees(math.atan2(3, 9)) - 5)
    assert model.tilt_deg == pytest.approx(25.0)
    assert model.shift_pct == pytest.approx(100 * abs(TRUE["s"]))
    gain, phase = model.optimum()
    assert abs(model.residue(gain, phase, 1)) < 1e-12
    assert abs(model.residue(gain, phase, 0)) == pytest.approx(abs(TRUE["s"]))
    assert model.rejection_db(gain + 10, phase) < model.rejection_db(gain + 1, phase)


def test_decisions_point_toward_optimum():
    model = Doubler(**TRUE)
    gain, phase = model.optimum()
    assert model.decisions(gain + 40, phase)[0] is True
    assert model.decisions(gain - 40, phase)[0] is False
    assert model.decisions(gain, phase + 30)[1] is True
    assert model.decisions(gain, phase - 30)[1] is False


# Axes along the real and imaginary residue, trims square, large offsets of opposite sign
KNOWN = {"r0": 0.02 + 0.01j, "kg": 0.004, "kp": 0.004j, "s": 0, "det_i": (10.0, 0.0, 0.3),
         "det_q": (0.0, 10.0, -0.3)}


@pytest.mark.parametrize("a, b, expected", [
    ((128, 64), (131, 62), (True, False)),
    ((131, 62), (128, 64), (False, True)),
    ((128, 64), (127, 66), (False, True)),
    ((127, 66), (128, 64), (True, False)),
])
def test_learning_test_sign(a, b, expected):
    model = Doubler(**KNOWN)
    assert model.learning_test(a, b) == expected


def test_learning_test_ignores_the_offset():
    model = Doubler(**KNOWN)
    # the offsets hold both decisions still over this move, while the change is read in full
    assert model.decisions(128, 64) == model.decisions(131, 62) == (True, False)
    assert model.learning_test((131, 62), (128, 64)) == (False, True)


def test_learning_test_follows_rotated_axes():
    rotated = dict(KNOWN, det_i=(0.0, 10.0, 0.0), det_q=(-10.0, 0.0, 0.0))
    model = Doubler(**rotated)
    assert model.learning_test((128, 64), (128, 66)) == (True, False)
    assert model.learning_test((128, 66), (128, 64)) == (False, False)
    assert model.learning_test((128, 64), (126, 64)) == (False, True)


def test_fit_with_noise_is_close():
    model = Doubler(**TRUE)
    fitted = Doubler.fit(synthetic_windows(model, CODES * 3, [(140, 60), (120, 70)], noise=1e-4))
    gain, phase = model.optimum()
    fitted_gain, fitted_phase = fitted.optimum()
    assert fitted_gain == pytest.approx(gain, abs=0.5)
    assert fitted_phase == pytest.approx(phase, abs=0.5)


def test_json_round_trip():
    model = Doubler(**TRUE)
    again = Doubler.from_json(model.to_json())
    assert again.optimum() == pytest.approx(model.optimum())
    assert again.det_q == model.det_q


@pytest.mark.parametrize("text", ["", "{", "[]", '{"r0": [0, 0]}',
                                  '{"r0": [0,0], "kg": [0,0], "kp": [0,1e-3], "s": [0,0], '
                                  '"det_i": [1,0,0], "det_q": [0,1,0]}',
                                  '{"r0": "x", "kg": [1,0], "kp": [0,1], "s": [0,0], '
                                  '"det_i": [1,0,0], "det_q": [0,1,0]}'])
def test_garbled_json(text):
    with pytest.raises(ValueError):
        Doubler.from_json(text)


def test_too_few_calibrate_windows():
    model = Doubler(**TRUE)
    with pytest.raises(ValueError, match="5 distinct codes"):
        Doubler.fit(synthetic_windows(model, CODES[:4], [(140, 60)]))


def test_repeated_code_does_not_count():
    model = Doubler(**TRUE)
    with pytest.raises(ValueError, match="5 distinct codes"):
        Doubler.fit(synthetic_windows(model, CODES[:4] + [CODES[0]], [(140, 60)]))


def test_no_hold_window():
    model = Doubler(**TRUE)
    with pytest.raises(ValueError, match="hold window"):
        Doubler.fit(synthetic_windows(model, CODES, []))


def test_codes_on_one_line():
    model = Doubler(**TRUE)
    line = [(100 + 10 * k, 64) for k in range(6)]
    with pytest.raises(ValueError, match="do not span"):
        Doubler.fit(synthetic_windows(model, line, [(140, 64)]))


@pytest.mark.parametrize("damage", [
    lambda windows: windows.append("window"),
    lambda windows: windows[0].pop("residue"),
    lambda windows: windows[1].update(det_i=None),
    lambda windows: windows[2].update(hold=2),
    lambda windows: windows[3].update(gain="high"),
    lambda windows: windows[4].update(residue=float("nan")),
])
def test_garbled_windows(damage):
    windows = synthetic_windows(Doubler(**TRUE), CODES, [(140, 60)])
    damage(windows)
    with pytest.raises(ValueError):
        Doubler.fit(windows)


def test_not_a_list():
    with pytest.raises(ValueError, match="list"):
        Doubler.fit("windows")


def test_plane_only_windows_fit_the_plane_not_the_detector():
    model = Doubler(**TRUE)
    detector = synthetic_windows(model, CODES, [(140, 60)])
    # wide steps whose detector readings are wrong (not settled): they must not move the detector fit
    wide = synthetic_windows(model, [(200, 64), (60, 100)], [])
    for window in wide:
        window["det_i"], window["det_q"] = -5.0, 7.0
    fitted = Doubler.fit(detector, plane_only=wide)
    assert fitted.kg == pytest.approx(TRUE["kg"], abs=1e-12)
    assert fitted.det_i == pytest.approx(TRUE["det_i"], abs=1e-9)
    assert fitted.det_q == pytest.approx(TRUE["det_q"], abs=1e-9)
    # the same windows given as detector windows spoil the fit
    spoiled = Doubler.fit(detector + wide)
    assert spoiled.det_i != pytest.approx(TRUE["det_i"], abs=1e-3)


def test_plane_only_windows_do_not_count_as_detector_codes():
    model = Doubler(**TRUE)
    with pytest.raises(ValueError, match="5 distinct codes"):
        Doubler.fit(synthetic_windows(model, CODES[:4], [(140, 60)]),
                    plane_only=synthetic_windows(model, CODES[4:], []))


def test_fit_without_shift_uses_calibrate_windows_alone():
    model = Doubler(**TRUE)
    fitted = Doubler.fit(synthetic_windows(model, CODES, []), shift=False)
    for key in ("r0", "kg", "kp"):
        assert getattr(fitted, key) == pytest.approx(TRUE[key], abs=1e-12)
    assert fitted.s == 0
    assert fitted.det_i == pytest.approx(TRUE["det_i"], abs=1e-9)


def test_fit_without_shift_refuses_hold_windows():
    model = Doubler(**TRUE)
    with pytest.raises(ValueError, match="without the shift"):
        Doubler.fit(synthetic_windows(model, CODES, [(140, 60)]), shift=False)


# Linear range of the preamps (readings beyond it are compressed and stay out of the fit)
def compressed(reading, limit=0.4):
    """A preamp output that compresses like tanh toward a limit, in V."""
    return limit * math.tanh(reading / limit)


def test_fit_inside_the_linear_range_ignores_a_compressed_reading():
    # Axes a tenth of TRUE's: readings within 70 mV at CODES, the two far windows compressed beyond 150 mV
    scaled = dict(TRUE, det_i=tuple(value / 10 for value in TRUE["det_i"]),
                  det_q=tuple(value / 10 for value in TRUE["det_q"]))
    model = Doubler(**scaled)
    codes = CODES + [(200, 64), (128, 120), (60, 10)]
    windows = synthetic_windows(model, codes, [(140, 60)])
    for window in windows:
        if window["hold"] == 0:
            for key in ("det_i", "det_q"):
                if abs(window[key]) > 0.15:
                    window[key] = compressed(window[key])
    inside = Doubler.fit(windows, linear_v=0.15)
    assert inside.det_i == pytest.approx(scaled["det_i"], abs=1e-9)
    assert inside.det_q == pytest.approx(scaled["det_q"], abs=1e-9)
    assert inside.fit_windows == {"i": len(CODES) + 2, "q": len(CODES) + 1}
    assert inside.linear_v == 0.15
    assert inside.residual_pct("i") == pytest.approx(0, abs=1e-9)
    # Fitted through the compressed readings, the axes turn and the misfit shows it
    everything = Doubler.fit(windows)
    assert abs(everything.axis("i")["angle_deg"] - inside.axis("i")["angle_deg"]) > 1
    assert everything.residual_pct("i") > 0.05


def test_fit_fails_with_too_few_windows_inside_the_linear_range():
    model = Doubler(**TRUE)
    windows = synthetic_windows(model, CODES, [(140, 60)])
    largest = max(abs(window["det_i"]) for window in windows if window["hold"] == 0)
    with pytest.raises(ValueError, match="inside the linear range"):
        Doubler.fit(windows, linear_v=largest / 100)


def test_fitted_misfit_of_a_known_error():
    # One window's I reading off by 6 mV among six: the RMS misfit is that of the least-squares fit
    model = Doubler(**TRUE)
    windows = synthetic_windows(model, CODES, [(140, 60)])
    windows[0]["det_i"] += 0.006
    fitted = Doubler.fit(windows)
    measured = np.array([window["residue"] for window in windows if window["hold"] == 0])
    basis = np.column_stack([measured.real, measured.imag, np.ones(len(measured))])
    error = np.zeros(len(measured))
    error[0] = 0.006
    rms = math.sqrt(np.mean((basis @ np.linalg.lstsq(basis, error, rcond=None)[0] - error) ** 2))
    assert fitted.residual["i"] == pytest.approx(rms, rel=1e-6)
    assert fitted.residual_pct("i") == pytest.approx(100 * rms / math.hypot(*fitted.det_i[:2]), rel=1e-6)
    assert fitted.residual["q"] == pytest.approx(0, abs=1e-12)


def test_clipped_detector_keeps_the_decisions():
    clipped = Doubler(**TRUE, linear_v=0.1)
    free = Doubler(**TRUE)
    for gain, phase in [(0, 0), (255, 127), (128, 64), (60, 100)]:
        assert clipped.decisions(gain, phase) == free.decisions(gain, phase)
        assert all(abs(value) <= 0.1 for value in clipped.detector(gain, phase))


def test_linear_range_survives_json():
    model = Doubler(**TRUE, linear_v=0.15)
    assert Doubler.from_json(model.to_json()).linear_v == 0.15
    assert Doubler.from_json(Doubler(**TRUE).to_json()).linear_v is None


@pytest.mark.parametrize("limit", [0.0, -0.1, "wide"])
def test_bad_linear_range_fails(limit):
    with pytest.raises(ValueError):
        Doubler(**TRUE, linear_v=limit)


def test_angles_of_known_axes():
    # gain vector at 10 deg, phase vector at 10 + 131 deg, I axis at 10 + 16 deg, Q axis 102 deg behind I
    gain = math.radians(10)
    model = Doubler(0.01, 0.004 * cmath.exp(1j * gain), 0.005 * cmath.exp(1j * (gain + math.radians(131))), 0,
                    (math.cos(gain + math.radians(16)), math.sin(gain + math.radians(16)), 0.0),
                    (math.cos(gain + math.radians(16 - 102)), math.sin(gain + math.radians(16 - 102)), 0.0))
    angles = model.angles_deg
    assert angles["axis_i"] == pytest.approx(16)
    assert angles["axis_q"] == pytest.approx(-86)
    assert angles["trim"] == pytest.approx(131)
    assert angles["iq"] == pytest.approx(-102)


@pytest.mark.parametrize("a, b, which, expected", [
    # KNOWN: I reads the real residue, Q the imaginary, 0.4 % of the 2f a code on each trim
    ((128, 64), (144, 64), "i", 6.4),
    ((144, 64), (128, 64), "i", -6.4),
    ((128, 64), (144, 64), "q", 0.0),
    ((128, 64), (128, 48), "q", -6.4),
])
def test_test_change_of_known_steps(a, b, which, expected):
    assert Doubler(**KNOWN).test_change_pct(which, a, b) == pytest.approx(expected, abs=1e-9)


def test_detector_zero_of_known_axes():
    # I reads 10 Re(r) + 0.3 and Q 10 Im(r) - 0.3: zero at r = -0.03 + 0.03j, 12.5 gain codes below mid and 5
    # phase codes above
    gain, phase = Doubler(**KNOWN).detector_zero()
    assert gain == pytest.approx(115.5)
    assert phase == pytest.approx(69.0)


def test_detector_zero_of_parallel_axes_fails():
    with pytest.raises(ValueError, match="no zero"):
        Doubler(**dict(KNOWN, det_q=(20.0, 0.0, -0.3))).detector_zero()
