"""Tone phasors from ngspice wrdata files"""

import math

import numpy as np

POINTS_PER_PERIOD = 512


class WaveformError(ValueError):
    pass


class Waveforms:
    """Columns of one wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, columns, source="data"):
        self.source = source
        self.names = list(names)
        self.columns = np.asarray(columns, dtype=float)
        if self.columns.ndim != 2 or self.columns.shape[1] != len(self.names):
            raise WaveformError(f"{source}: {len(self.names)} names for data of shape {self.columns.shape}")
        if self.names[0] != "time":
            raise WaveformError(f"{source}: first column is {self.names[0]!r}, not time")
        if len(self.columns) < 2:
            raise WaveformError(f"{source}: fewer than two time points")
        if not np.all(np.isfinite(self.columns)):
            raise WaveformError(f"{source}: data contain non-finite values")
        if np.any(np.diff(self.columns[:, 0]) <= 0):
            raise WaveformError(f"{source}: time does not increase")

    @property
    def time(self):
        return self.columns[:, 0]

    def signal(self, name):
        """A named vector, or the difference of a pair of names."""
        if isinstance(name, (tuple, list)):
            if len(name) != 2:
                raise WaveformError("a difference needs exactly two names")
            return self.signal(name[0]) - self.signal(name[1])
        if name not in self.names[1:]:
            raise WaveformError(f"{self.source}: no vector {name!r} (have {', '.join(self.names[1:])})")
        return self.columns[:, self.names.index(name)]


def read_wrdata(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {' '.join(fields)!r}") from None
    if names[0] != "time":
        raise WaveformError(f"{path}: header does not start with time (write it with wr_vecnames "
                            f"and wr_singlescale)")
    return Waveforms(names, rows, source=str(path))


def phasors(waves, name, frequency, harmonics, start, periods, points_per_period=POINTS_PER_PERIOD):
    """Complex amplitude X of each harmonic n, with x(t) = Re(X exp(j 2 pi n f t)).

    The window is `periods` whole periods of `frequency` from `start`, and the
    phase is referred to time zero.
    """
    if isinstance(waves, str):
        waves = read_wrdata(waves)
    if not frequency > 0 or not math.isfinite(frequency):
        raise WaveformError(f"frequency must be positive, not {frequency!r}")
    if int(periods) != periods or periods < 1:
        raise WaveformError(f"periods must be a whole number of at least 1, not {periods!r}")
    periods = int(periods)
    harmonics = [int(n) for n in harmonics]
    if any(n < 0 for n in harmonics):
        raise WaveformError("harmonic numbers must not be negative")
    if max(harmonics) * 2 >= points_per_period:
        raise WaveformError("too few points a period for the highest harmonic")

    stop = start + periods / frequency
    time = waves.time
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WaveformError(f"{waves.source}: window {start:.4g} to {stop:.4g} s is outside the data "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")

    # Resample onto a uniform grid, since the simulator steps are uneven
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    values = np.interp(grid, time, waves.signal(name))

    result = {}
    for n in harmonics:
        kernel = np.exp(-2j * np.pi * n * frequency * grid)
        scale = 1.0 if n == 0 else 2.0
        result[n] = complex(scale * np.mean(values * kernel))
    return result


def amplitudes(waves, name, frequency, harmonics, start, periods, points_per_period=POINTS_PER_PERIOD):
    found = phasors(waves, name, frequency, harmonics, start, periods, points_per_period)
    return {n: abs(value) for n, value in found.items()}


def worst_rejection_db(found, wanted, unwanted):
    """Smallest rejection of the unwanted harmonics below the wanted one, and which one."""
    if not unwanted:
        raise WaveformError("no unwanted harmonic given")
    reference = abs(found[wanted])
    if reference == 0:
        raise WaveformError(f"harmonic {wanted} is zero")
    worst = None
    for n in unwanted:
        level = abs(found[n])
        rejection = math.inf if level == 0 else 20.0 * math.log10(reference / level)
        if worst is None or rejection < worst[0]:
            worst = (rejection, n)
    return worst
