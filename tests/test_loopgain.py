"""Tests of the loop-gain measurement"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loopgain

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, gain=100.0, first=1e5, second=1e7):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain=100.0, first=1e5, second=1e7):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(middle / first) + math.atan(middle / second)), middle


FREQUENCY = np.logspace(3, 9, 301)


def test_margin_of_known_two_pole_loop():
    print("two-pole loop, gain 100")
    margin, crossing = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    expected, expected_crossing = analytic_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_double_gain_moves_margin():
    # twice the gain pushes the crossover up and the margin down by several degrees
    margin, _ = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain=200))
    expected, _ = analytic_margin(gain=200)
    assert margin == pytest.approx(expected, abs=0.3)
    assert abs(margin - analytic_margin()[0]) > 5


def test_positive_feedback_is_refused_or_unbounded():
    # a swapped sign gives a loop that starts at -100, which never falls through 1 from the right side
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY, -two_pole(FREQUENCY))
    low = 0.5 * two_pole(FREQUENCY, gain=1.0)
    assert loopgain.phase_margin(FREQUENCY, low) == (180.0, None)


def test_loop_that_never_falls_below_one_fails():
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.phase_margin(FREQUENCY[:20], two_pole(FREQUENCY[:20]))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(loopgain.LoopError, match="cannot read"):
        loopgain.read_ac(tmp_path / "absent.txt", ["t"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency t t\n1e3 1.0 oops\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_ac(garbled, ["t"])
    headless = tmp_path / "headless.txt"
    headless.write_text("1e3 1.0 0.0\n2e3 1.0 0.0\n3e3 1.0 0.0\n")
    with pytest.raises(loopgain.LoopError, match="header"):
        loopgain.read_ac(headless, ["t"])


def test_break_is_inserted_at_the_named_terminal():
    text = ".subckt amp in out vss\nXRF out in vss rppd w=1u l=10u\nXM1 out in vss vss sg13_lv_nmos w=1u l=0.13u\n.ends amp\n"
    copy, driving = loopgain.insert_break(text, "amp", "XRF", 2, "loopm", device_drives=True)
    assert copy.startswith(".subckt amp_probe in out vss")
    assert "XRF out loopm_cut vss" in copy
    assert "Vloopm loopm_cut in dc 0" in copy and "Iloopm 0 loopm_cut" in copy
    assert driving == "loopm_cut"
    copy, driving = loopgain.insert_break(text, "amp", "XM1", 2, "loopg", device_drives=False)
    assert "Vloopg in loopg_cut" in copy and driving == "in"
    with pytest.raises(loopgain.LoopError):
        loopgain.insert_break(text, "amp", "XR9", 1, "loopx", device_drives=True)


def test_tian_on_ngspice_two_pole_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    deck = tmp_path / "tian_two_pole.sp"
    deck.write_text((CASES / "tian_two_pole.sp").read_text())
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    frequency, (v1, i1, v2, i2) = loopgain.read_ac(tmp_path / "tian_two_pole.txt",
                                                   ["v_voltage", "i_voltage", "v_current", "i_current"])
    margin, _ = loopgain.phase_margin(frequency, loopgain.tian((v1, i1), (v2, i2)))
    assert margin == pytest.approx(analytic_margin()[0], abs=0.5)
    # the injections swapped read a loop of the wrong sign, which the margin refuses
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, loopgain.tian((v2, i2), (v1, i1)))
