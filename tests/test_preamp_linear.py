"""Tests of the preamp's linear-range measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import preamp_linear_post as post

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def tanh_transfer(level, gain=50.0, limit=0.5, offset=0.0):
    return limit * np.tanh(gain * (level - offset) / limit)


# incremental gain within 3 % of gain while tanh^2 <= 0.03: |output| <= limit * sqrt(0.03); the small-signal
# gain is read over +/-40 mV, where it is 0.3 % lower, which moves the edge out by about 3 mV
EDGE = 0.5 * math.sqrt(0.03)
EDGE_ABS = 5e-3


def test_edge_of_a_tanh_transfer():
    level = np.linspace(-10e-3, 10e-3, 2001)
    gain, positive, negative = post.linear_range(level, tanh_transfer(level))
    assert gain == pytest.approx(50, rel=0.01)
    assert positive == pytest.approx(EDGE, abs=EDGE_ABS)
    assert negative == pytest.approx(-EDGE, abs=EDGE_ABS)


def test_gain_of_a_halved_transfer():
    level = np.linspace(-20e-3, 20e-3, 2001)
    gain, positive, _ = post.linear_range(level, tanh_transfer(level, gain=25))
    assert gain == pytest.approx(25, rel=0.01)
    assert positive == pytest.approx(EDGE, abs=EDGE_ABS)


@pytest.mark.parametrize("upper, lower", [(0.5, 0.3), (0.3, 0.5)])
def test_each_side_in_both_orders(upper, lower):
    level = np.linspace(-10e-3, 10e-3, 2001)
    output = np.where(level > 0, tanh_transfer(level, limit=upper), tanh_transfer(level, limit=lower))
    _, positive, negative = post.linear_range(level, output)
    assert positive == pytest.approx(upper * math.sqrt(0.03), abs=EDGE_ABS)
    assert negative == pytest.approx(-lower * math.sqrt(0.03), abs=EDGE_ABS)


def test_reads_in_any_order():
    level = np.linspace(-10e-3, 10e-3, 401)
    output = tanh_transfer(level)
    order = np.random.default_rng(3).permutation(len(level))
    assert post.linear_range(level[order], output[order]) == pytest.approx(post.linear_range(level, output))


def test_inverted_output_fails():
    level = np.linspace(-10e-3, 10e-3, 401)
    with pytest.raises(post.BenchError, match="does not follow"):
        post.linear_range(level, -tanh_transfer(level))


def test_ramp_too_short_fails():
    level = np.linspace(-1e-3, 1e-3, 401)
    with pytest.raises(post.BenchError, match="too short"):
        post.linear_range(level, tanh_transfer(level))


def test_reads_before_each_falling_edge():
    time = np.linspace(0, 1.11e-6, 111001)
    level = np.interp(time, [0, 210e-9, 510e-9, 1110e-9], [0, 10e-3, 10e-3, -10e-3])
    level_reads, _ = post.reads(time, level, level)
    edges = post.FIRST_FALL + np.arange(22, 44) * post.CLOCK_PERIOD - post.READ_BEFORE
    assert len(level_reads) == len(edges)
    assert level_reads == pytest.approx(np.interp(edges, time, level), abs=1e-6)


def test_short_run_fails():
    time = np.linspace(0, 600e-9, 1001)
    with pytest.raises(post.BenchError, match="reads on the ramp"):
        post.reads(time, time, time)


@pytest.mark.parametrize("name, message", [("missing.txt", "No such file"), ("liveaz_garbled.txt", "failed")])
def test_missing_or_garbled_waveform_fails(tmp_path, name, message):
    if (CASES / name).is_file():
        (tmp_path / "transfer.txt").write_bytes((CASES / name).read_bytes())
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "preamp_linear_post.py")],
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert run.returncode == 1
    assert message in run.stderr
    assert " = " not in run.stdout
