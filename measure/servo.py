"""Duty servo figures"""

import numpy as np

from measure import detector


class ServoError(ValueError):
    pass


def window_duties(time, gate, start, stop, periods, period):
    """Duty of gate above zero in windows of whole periods from start to stop, as (window begin, duty) rows."""
    if periods < 2 or period <= 0:
        raise ServoError("a window needs at least two periods of a positive length")
    span = periods * period
    rows = []
    begin = start
    while begin + span <= stop * (1 + 1e-12):
        try:
            rows.append((begin, detector.duty(time, gate, 0.0, begin, begin + span)))
        except detector.DetectorError as error:
            raise ServoError(f"no duty in the window at {begin * 1e9:.1f} ns ({error})") from None
        begin += span
    if len(rows) < 3:
        raise ServoError(f"{len(rows)} windows between {start:.4g} and {stop:.4g} s, too few to judge settling")
    return rows


def settle_time(rows, tolerance):
    """Time from which every window stays within tolerance of the last one.

    The last two windows must agree within a fifth of the tolerance, or the duty has not settled within the run.
    """
    if len(rows) < 3:
        raise ServoError("settling needs at least three windows")
    times = np.array([row[0] for row in rows], dtype=float)
    values = np.array([row[1] for row in rows], dtype=float)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ServoError("a window holds a value that is not finite")
    if abs(values[-1] - values[-2]) > tolerance / 5:
        raise ServoError(f"the last two windows differ by {abs(values[-1] - values[-2]):.3g}, so the duty is still moving")
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    if not len(outside):
        return float(times[0])
    if outside[-1] + 1 >= len(times):
        raise ServoError("the duty leaves the band in the last window")
    return float(times[outside[-1] + 1])


def mean_over(time, values, start, stop):
    """Time average over a span, with a check that the span lies inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise ServoError("time and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ServoError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ServoError("time must rise")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ServoError(f"the span {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))


def static_gain(time, sense, low, high, step, tolerance):
    """Change of the averaged sense voltage per volt of servo output, from two forced levels.

    low and high are (start, stop) spans read with the servo output at its level minus and plus step. Each span's
    two halves must agree within tolerance (volts), or the bench cannot trust that the response had settled.
    """
    if step <= 0:
        raise ServoError("the forced step must be positive")
    levels = []
    for start, stop in (low, high):
        middle = (start + stop) / 2
        first, second = mean_over(time, sense, start, middle), mean_over(time, sense, middle, stop)
        if abs(first - second) > tolerance:
            raise ServoError(f"the sense average moved by {abs(first - second) * 1e3:.3g} mV within the span "
                             f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        levels.append(mean_over(time, sense, start, stop))
    return (levels[1] - levels[0]) / (2 * step)


def servo_loop(frequency, output, sense, gain, delay):
    """Loop gain of a duty servo from the describing-function split.

    output and sense are the AC responses of the servo output and of the differential sense node to a unit current
    drawn from the sense node; gain is the static change of the averaged sense voltage per volt of servo output; the
    switching path adds delay (seconds). The sense node's DC transimpedance turns gain into a transconductance.
    The sign of gain is not fixed: it must oppose that of the amplifier, output over sense, for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=complex)
    sense = np.asarray(sense, dtype=complex)
    if not (frequency.shape == output.shape == sense.shape) or frequency.ndim != 1 or len(frequency) < 3:
        raise ServoError("frequency, output and sense need one length of at least 3")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(sense)) and np.isfinite(gain)):
        raise ServoError("a response holds a value that is not finite")
    if abs(sense[0]) == 0:
        raise ServoError("the sense node has no DC transimpedance")
    loop = -gain * output / sense[0].real * np.exp(-2j * np.pi * frequency * delay)

    # refuse positive feedback here, since a loop gain below 1 would otherwise read as a margin of 180 degrees
    if not loop[0].real > 0:
        raise ServoError(f"the loop has positive feedback at {frequency[0]:.3g} Hz (static gain {gain:.3g} V/V)")
    return loop
