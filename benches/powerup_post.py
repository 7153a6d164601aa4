"""Rejection after the power-up calibration, read once the hold has settled, and the time to DONE"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import tones  # noqa: E402

F_IN = 1.225e9
PERIODS = 12
# hold transition after DET_EN falls, then windows until two in a row agree
HOLD_SETTLE = 50e-9
AGREE_DB = 0.5
HELD_WINDOWS = 4


class PostError(ValueError):
    pass


def crossing(waves, name, level, after=0.0):
    """First time the signal rises through level after the given time."""
    values = waves.signal(name)
    high = np.nonzero((values > level) & (waves.time >= after))[0]
    if not len(high):
        raise PostError(f"{name} never rose through {level:.3g} V")
    return waves.time[high[0]]


def rejection_db(waves, start):
    out = tones.phasors(waves, ("v(lop)", "v(lon)"), F_IN, (1, 2), start, PERIODS)
    if abs(out[1]) == 0 or abs(out[2]) == 0:
        raise PostError(f"no tone at LOP-LON at {start * 1e9:.1f} ns")
    return 20 * math.log10(abs(out[2]) / abs(out[1])), abs(out[2])


def held_rejection(waves, done_at):
    """Windows from the settled hold on, until two in a row agree within AGREE_DB."""
    start = done_at + HOLD_SETTLE
    readings = []
    while len(readings) < HELD_WINDOWS:
        if start + PERIODS / F_IN > waves.time[-1]:
            raise PostError(f"the run ends at {waves.time[-1] * 1e9:.1f} ns, before the held window at "
                            f"{start * 1e9:.1f} ns (DONE at {done_at * 1e9:.1f} ns)")
        readings.append(rejection_db(waves, start))
        print(f"held window at {start * 1e9:.1f} ns: {readings[-1][0]:.2f} dB", flush=True)
        if len(readings) > 1 and abs(readings[-1][0] - readings[-2][0]) <= AGREE_DB:
            return readings[-1]
        start += PERIODS / F_IN
    raise PostError("the held rejection has not settled: " + ", ".join(f"{value:.2f}" for value, _ in readings) + " dB")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd_det = float(os.environ["SIGNOFF_VDD_DET"])
    waves = tones.read_wrdata(folder / "enable.txt")

    # enable, then DONE, then the detector off for good
    enable_at = crossing(waves, "v(en)", vdd_det / 2)
    done_at = crossing(waves, "v(done)", vdd_det / 2, enable_at)
    if np.any(waves.signal("v(det_en)")[waves.time > done_at + HOLD_SETTLE] > vdd_det / 2):
        raise PostError("DET_EN is still high after DONE")

    rejection, carrier = held_rejection(waves, done_at)
    print(f"rejection_db = {rejection:.5g}")
    print(f"enable_carrier_mv = {carrier * 1e3:.5g}")
    print(f"done_ns = {(done_at - enable_at) * 1e9:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"powerup post failed: {error}", file=sys.stderr)
        sys.exit(1)
