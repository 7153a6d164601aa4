"""Tests of the release-edge measurement"""

import numpy as np
import pytest

from measure.edges import release_time

TIME = np.linspace(0, 100e-9, 1001)


def test_release_of_a_clean_edge():
    print("edge at 37 ns, origin 20 ns")
    level = np.where(TIME >= 37e-9, 1.2, 0.0)
    assert release_time(TIME, level, 0.6, 20e-9) == pytest.approx(17e-9, abs=0.2e-9)


def test_high_before_the_origin_is_not_a_release():
    print("high before the origin, low at it, edge at 60 ns")
    level = np.where((TIME < 15e-9) | (TIME >= 60e-9), 1.2, 0.0)
    assert release_time(TIME, level, 0.6, 20e-9) == pytest.approx(40e-9, abs=0.2e-9)


def test_a_toggling_release_fails():
    print("edge at 30 ns that falls at 34 ns")
    level = np.where(TIME >= 30e-9, 1.2, 0.0)
    level[(TIME >= 34e-9) & (TIME < 38e-9)] = 0.0
    with pytest.raises(ValueError, match="fell again at 34"):
        release_time(TIME, level, 0.6, 20e-9)


def test_no_release_fails():
    print("stays low")
    with pytest.raises(ValueError, match="never rose"):
        release_time(TIME, np.zeros_like(TIME), 0.6, 20e-9)
