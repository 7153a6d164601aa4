"""Residue detector measurements"""

import math

import numpy as np


class DetectorError(ValueError):
    pass


def _checked(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise DetectorError(f"time and values must be equal 1-D arrays, not {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DetectorError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise DetectorError("time does not increase")
    return time, values


def _span(time, start, stop):
    if not stop > start:
        raise DetectorError(f"empty span {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise DetectorError(f"span {start:.4g} to {stop:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")


def mean(time, values, start, stop, points=8192):
    """Time average over a span, on a uniform grid."""
    time, values = _checked(time, values)
    _span(time, start, stop)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return float(np.mean(np.interp(grid, time, values)))


def crossings(time, values, threshold, start, stop, rising=True):
    """Interpolated times at which values cross threshold in one direction inside the span."""
    time, values = _checked(time, values)
    _span(time, start, stop)
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    found = time[index] + fraction * (time[index + 1] - time[index])
    return found[(found >= start) & (found < stop)]


def duty(time, values, threshold, start, stop):
    """Share of whole periods, from the first to the last rising crossing in the span, spent above threshold."""
    time, values = _checked(time, values)
    rises = crossings(time, values, threshold, start, stop, rising=True)
    falls = crossings(time, values, threshold, start, stop, rising=False)
    if len(rises) < 2:
        raise DetectorError(f"fewer than two rising crossings of {threshold:.4g} between {start:.4g} and {stop:.4g} s")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if len(falls) != len(rises) - 1:
        raise DetectorError(f"{len(rises)} rising and {len(falls)} falling crossings do not alternate")
    if np.any(falls < rises[:-1]) or np.any(falls > rises[1:]):
        raise DetectorError("rising and falling crossings do not alternate")
    return float(np.sum(falls - rises[:-1]) / (last - first))


def fit_axis(residues, outputs):
    """Fit output = Re(conj(gain) * residue) + offset; returns the complex gain, the offset and the largest residual.

    The gain's angle is the axis direction in the residue plane and its magnitude the output a unit residue
    gives along it.
    """
    residues = np.asarray(residues, dtype=complex)
    outputs = np.asarray(outputs, dtype=float)
    if residues.shape != outputs.shape or residues.ndim != 1:
        raise DetectorError("residues and outputs must be equal 1-D arrays")
    if not (np.all(np.isfinite(residues)) and np.all(np.isfinite(outputs))):
        raise DetectorError("non-finite residue or output")
    if len(residues) < 3:
        raise DetectorError(f"{len(residues)} points cannot fix a gain, an angle and an offset")
    matrix = np.column_stack([residues.real, residues.imag, np.ones(len(residues))])
    if np.linalg.matrix_rank(matrix, tol=1e-9 * max(1.0, np.max(np.abs(matrix)))) < 3:
        raise DetectorError("the residues do not span the plane")
    (real, imag, offset), *_ = np.linalg.lstsq(matrix, outputs, rcond=None)
    residual = float(np.max(np.abs(matrix @ np.array([real, imag, offset]) - outputs)))
    return complex(real, imag), float(offset), residual


def angle_between_deg(first, second):
    """Angle from one axis direction to another, in degrees from -180 to 180."""
    if first == 0 or second == 0:
        raise DetectorError("an axis with zero gain has no direction")
    return math.degrees(np.angle(second / first))


def settle_time(time, values, step_time, final, step, fraction, stop, smooth):
    """Time after step_time from which the values, averaged over smooth seconds, stay within fraction of the step
    from final up to stop."""
    time, values = _checked(time, values)
    _span(time, step_time, stop)
    if step == 0 or not fraction > 0:
        raise DetectorError("settling needs a step and a positive fraction")
    resolution = smooth / 16
    grid = np.arange(step_time + smooth, stop, resolution)
    if len(grid) < 2:
        raise DetectorError("span too short for the smoothing")
    fine = np.arange(step_time, stop + resolution / 2, resolution / 4)
    sampled = np.interp(fine, time, values)
    cumulative = np.concatenate([[0.0], np.cumsum(sampled)])
    width = int(round(smooth / (resolution / 4)))
    ends = np.searchsorted(fine, grid, side="right")
    averaged = (cumulative[ends] - cumulative[ends - width]) / width
    outside = np.nonzero(np.abs(averaged - final) > fraction * abs(step))[0]
    if not len(outside):
        return smooth
    if outside[-1] == len(grid) - 1:
        raise DetectorError(f"still {abs(averaged[-1] - final) / abs(step):.1%} of the step away at {stop:.4g} s")
    return float(grid[outside[-1] + 1] - step_time)


def ripple_before(time, values, edges, level, span):
    """Largest distance of the values from level over the span before each edge."""
    time, values = _checked(time, values)
    if len(edges) == 0:
        raise DetectorError("no decision edge")
    worst = 0.0
    for edge in edges:
        _span(time, edge - span, edge)
        inside = (time > edge - span) & (time < edge)
        points = np.concatenate([np.interp([edge - span, edge], time, values), values[inside]])
        worst = max(worst, float(np.max(np.abs(points - level))))
    return worst


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise DetectorError("nothing to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise DetectorError("non-finite value")
    return max(values, key=abs)


def periodic_error(time, values, start, stop, period, points=4096):
    """Distance of the values from their last whole period before stop, repeated back to start.

    Returns a uniform time grid from start to stop and the distance on it; a disturbance that repeats every
    period (clock kickback, for one) drops out, so that what is left is the settling.
    """
    time, values = _checked(time, values)
    _span(time, start, stop)
    if not period > 0 or stop - start < period:
        raise DetectorError(f"a period of {period:.4g} s does not fit between {start:.4g} and {stop:.4g} s")
    count = int(round((stop - start) / period * points))
    grid = start + (stop - start) * np.arange(count + 1) / count
    reference = stop - period + np.mod(grid - stop, period)
    reference[-1] = stop
    return grid, np.interp(grid, time, values) - np.interp(reference, time, values)
