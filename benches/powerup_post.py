"""Rejection after the power-up calibration, and the time to DONE"""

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
EN_TIME = 20e-9
SETTLE = 10e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd_det = float(os.environ["SIGNOFF_VDD_DET"])
    waves = tones.read_wrdata(folder / "enable.txt")

    # DONE must rise, and the detector must be off after it
    done = waves.signal("v(done)")
    high = np.nonzero(done > vdd_det / 2)[0]
    if not len(high):
        raise ValueError("DONE never rose")
    done_at = waves.time[high[0]]
    start = done_at + SETTLE
    if start + PERIODS / F_IN > waves.time[-1]:
        raise ValueError(f"DONE rose at {done_at * 1e9:.1f} ns, too late to measure")
    if np.any(waves.signal("v(det_en)")[waves.time > start] > vdd_det / 2):
        raise ValueError("DET_EN is still high after DONE")

    # fundamental and 2f at LOP-LON over whole periods
    out = tones.phasors(waves, ("v(lop)", "v(lon)"), F_IN, (1, 2), start, PERIODS)
    print(f"rejection_db = {20 * math.log10(abs(out[2]) / abs(out[1])):.5g}")
    print(f"enable_carrier_mv = {abs(out[2]) * 1e3:.5g}")
    print(f"done_ns = {(done_at - EN_TIME) * 1e9:.5g}")

if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"powerup post failed: {error}", file=sys.stderr)
        sys.exit(1)
