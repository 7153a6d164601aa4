"""Settling of every bias after enable and after a supply ramp"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, tones  # noqa: E402

BIASES = ["v(xdut.nbias)", "v(xdut.pbias)", "v(xdut.xdet.pb)", "v(xdut.v1)", "v(xdut.sp)", "v(xdut.sn)", "v(lop)", "v(lon)"]
EN_TIME = 20e-9
RAMP_END = 1e-6
FINAL = 20e-9
TOLERANCE = 0.01
CLOCK_PERIOD = 25e-9
STEP = 0.1e-9


def settle_time(time, values, origin):
    """Time from origin after which the value stays within 1 % of its final level."""
    final = np.mean(values[time >= time[-1] - FINAL])
    outside = np.nonzero((np.abs(values - final) > TOLERANCE * abs(final)) & (time >= origin))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1 or time[outside[-1]] > time[-1] - FINAL:
        raise ValueError(f"still moving at the end of the run (final {final:.4g})")
    return time[outside[-1] + 1] - origin


def clock_average(time, values):
    """The level averaged over one clock period on a uniform grid, so clock feedthrough is not taken for motion."""
    grid = np.arange(time[0], time[-1], STEP)
    uniform = np.interp(grid, time, values)
    count = int(round(CLOCK_PERIOD / STEP))
    average = np.convolve(uniform, np.ones(count) / count, mode="valid")
    return grid[count // 2: count // 2 + len(average)], average


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd_det = float(os.environ["SIGNOFF_VDD_DET"])
    for label, origin in (("enable", EN_TIME), ("ramp", RAMP_END)):
        waves = tones.read_wrdata(folder / f"{label}.txt")
        worst, which = 0.0, ""
        for name in BIASES:
            try:
                settled = settle_time(*clock_average(waves.time, waves.signal(name)), origin)
            except ValueError as error:
                raise ValueError(f"{label}: {name} {error}") from None
            print(f"{label}_{name[2:-1].split('.')[-1]}_ns = {settled * 1e9:.4g}")
            if settled >= worst:
                worst, which = settled, name
        # POR_N from the enable edge, or from the start of the supply ramp
        try:
            released = edges.release_time(waves.time, waves.signal("v(por_n)"), vdd_det / 2,
                                          EN_TIME if label == "enable" else 0.0)
        except ValueError as error:
            raise ValueError(f"{label}: POR_N {error}") from None
        print(f"{label}_por_ns = {released * 1e9:.4g}")
        print(f"settle_ns = {worst * 1e9:.4g}")
        print(f"{label}: slowest is {which}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"startup post failed: {error}", file=sys.stderr)
        sys.exit(1)
