"""Live auto-zero and comparator latch measurements"""

import numpy as np

from measure import detector

# a comparator output within this share of the supply from a rail is a decision
RAIL_BAND = 0.1


class LiveError(ValueError):
    pass


def _checked(time, values):
    try:
        return detector._checked(time, values)
    except detector.DetectorError as error:
        raise LiveError(str(error)) from None


def level_before(time, values, instant, span):
    """Mean over the span that ends at instant."""
    try:
        return detector.mean(time, values, instant - span, instant)
    except detector.DetectorError as error:
        raise LiveError(str(error)) from None


def decision(time, values, instant, supply):
    """True for an output at the high rail at instant, False at the low rail; anything between fails."""
    time, values = _checked(time, values)
    if not time[0] <= instant <= time[-1]:
        raise LiveError(f"{instant:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    level = float(np.interp(instant, time, values))
    if level >= (1 - RAIL_BAND) * supply:
        return True
    if level <= RAIL_BAND * supply:
        return False
    raise LiveError(f"comparator output at {level:.3f} V at {instant * 1e9:.2f} ns, between the rails")


def clock_edges(time, clock, supply, start, stop):
    """(firing, read, next firing) times: each falling crossing of half the supply, the rising one after it and
    the falling one after that, all inside the span."""
    try:
        falls = detector.crossings(time, clock, supply / 2, start, stop, rising=False)
        rises = detector.crossings(time, clock, supply / 2, start, stop, rising=True)
    except detector.DetectorError as error:
        raise LiveError(str(error)) from None
    found = []
    for fire, next_fire in zip(falls[:-1], falls[1:]):
        read = rises[(rises > fire) & (rises < next_fire)][0]
        found.append((float(fire), float(read), float(next_fire)))
    if not found:
        raise LiveError(f"no whole clock period between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return found


def latch(time, values, fire, read, next_fire, supply):
    """One decision: its level at the read edge, the time from the output settling at its rail to that edge, and
    the largest distance of the output from that rail from the read edge to the next firing edge."""
    time, values = _checked(time, values)
    if not time[0] <= fire < read < next_fire <= time[-1]:
        raise LiveError(f"edges at {fire:.4g}, {read:.4g} and {next_fire:.4g} s are out of order or outside the data")
    high = decision(time, values, read, supply)
    rail = supply if high else 0.0
    band = RAIL_BAND * supply

    # find the last point outside the band before the read edge
    inside = (time > fire) & (time < read)
    span_time = np.concatenate([[fire], time[inside], [read]])
    span_values = np.interp(span_time, time, values)
    outside = np.nonzero(np.abs(span_values - rail) > band)[0]
    if len(outside):
        last = outside[-1]
        before, after = span_values[last] - rail, span_values[last + 1] - rail
        edge = band if before > 0 else -band
        valid = span_time[last] + (edge - before) / (after - before) * (span_time[last + 1] - span_time[last])
    else:
        valid = fire

    # measure how far the output strays from its rail through the precharge, until the next firing edge
    held = (time > read) & (time < next_fire)
    points = np.concatenate([np.interp([read, next_fire], time, values), values[held]])
    return high, float(read - valid), float(np.max(np.abs(points - rail)))


def worst_latch(entries):
    """The smallest settling margin and the largest distance from the rail over (high, margin, distance) entries."""
    entries = list(entries)
    if not entries:
        raise LiveError("no decision to judge")
    return min(entry[1] for entry in entries), max(entry[2] for entry in entries)


def step_gain(up, down, step):
    """Gain from the outputs after equal steps up and down of the input."""
    if not step > 0:
        raise LiveError(f"a step must be positive, not {step!r}")
    return (up - down) / (2 * step)


def least_overdrive(up, down):
    """The smaller output, sign-corrected, after a step up (which should read positive) and a step down."""
    return min(up, -down)
