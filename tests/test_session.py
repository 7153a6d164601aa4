"""Tests of the libngspice session: stop, alter, resume"""

import numpy as np
import pytest

from benches.session import Session, SessionError

RC_DECK = """rc step
Vin in 0 dc 0
R1 in out 1k
C1 out 0 1p
.save v(out) i(vin)
.end
"""


def rc_session(tmp_path, deck=RC_DECK):
    (tmp_path / "rc.sp").write_text(deck)
    session = Session(tmp_path / "rc.log")
    session.load(tmp_path / "rc.sp")
    return session


def test_alter_between_windows_steps_an_rc(tmp_path):
    print("1 ns time constant, stepped to 1 V at 5 ns and back to 0 at 15 ns")
    session = rc_session(tmp_path)
    session.run_to(5e-9)
    session.command("alter vin dc = 1")
    session.run_to(15e-9)
    session.command("alter vin dc = 0")
    session.run_to(20e-9)
    waves = session.waves(["v(out)"])
    time, out = waves.time, waves.signal("v(out)")
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(20e-9, abs=1e-11)
    assert out[np.searchsorted(time, 5e-9) - 1] == pytest.approx(0, abs=1e-6)
    # one time constant after the rising step, then after the falling one
    assert np.interp(6e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(14.9e-9, time, out) == pytest.approx(1, abs=1e-3)
    assert np.interp(16e-9, time, out) == pytest.approx(np.exp(-1), abs=0.01)


def test_running_back_in_time_fails(tmp_path):
    session = rc_session(tmp_path)
    session.run_to(5e-9)
    with pytest.raises(SessionError, match="cannot run back"):
        session.run_to(4e-9)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SessionError, match="ngspice failed"):
        rc_session(tmp_path, RC_DECK.replace("R1 in out 1k", "X1 in out nosuchcell"))


def test_unknown_vector_fails(tmp_path):
    session = rc_session(tmp_path)
    session.run_to(2e-9)
    with pytest.raises(SessionError, match="no real vector"):
        session.vector("v(nowhere)")


def test_waves_since_a_time_start_at_the_point_before_it(tmp_path):
    print("an RC run to 20 ns, read from 7.5 ns on")
    session = rc_session(tmp_path)
    session.run_to(10e-9)
    session.command("alter vin dc = 1")
    session.run_to(20e-9)
    whole = session.waves(["v(out)"])
    part = session.waves(["v(out)"], since=7.5e-9)
    assert part.time[0] <= 7.5e-9 < part.time[1]
    assert part.time[-1] == whole.time[-1]
    assert np.array_equal(part.signal("v(out)"), whole.signal("v(out)")[-len(part.time):])
    print("a time before the run gives all of it")
    assert len(session.waves(["v(out)"], since=-1.0).time) == len(whole.time)
