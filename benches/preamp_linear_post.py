"""Linear range of a preamp's output after a parked auto-zero"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import tones  # noqa: E402

CLOCK_PERIOD = 25e-9
# falling clock edges of the calibration clock, and the read just before each
FIRST_FALL = 14.55e-9
READ_BEFORE = 0.5e-9
# the input ramps down from +10 to -10 mV from here to the end, and is read there
RAMP_START = 560e-9
RAMP_END = 1.11e-6
# linear: incremental gain within this share of its small-signal value, from zero out to the range's edge
GAIN_TOLERANCE = 0.03
SMALL_SIGNAL_MV = 40


class BenchError(RuntimeError):
    pass


def reads(time, level, output):
    """Input and output before each falling clock edge on the down ramp."""
    edges = FIRST_FALL + np.arange(np.ceil((RAMP_START - FIRST_FALL) / CLOCK_PERIOD),
                                   np.floor((RAMP_END - FIRST_FALL) / CLOCK_PERIOD) + 1) * CLOCK_PERIOD - READ_BEFORE
    edges = edges[edges <= time[-1]]
    if len(edges) < 10:
        raise BenchError(f"{len(edges)} reads on the ramp; the run ends at {time[-1] * 1e9:.1f} ns")
    return np.interp(edges, time, level), np.interp(edges, time, output)


def linear_range(level, output, tolerance=GAIN_TOLERANCE):
    """Largest |output| on each side up to which the incremental gain stays within tolerance of its
    small-signal value; returns (small-signal gain, positive edge, negative edge) in V/V and V."""
    order = np.argsort(level)
    level, output = level[order], output[order]
    if np.any(np.diff(level) <= 0):
        raise BenchError("the input does not ramp monotonically")
    slope = np.diff(output) / np.diff(level)
    middle = (output[1:] + output[:-1]) / 2
    small = np.abs(middle) <= SMALL_SIGNAL_MV * 1e-3
    if not np.any(small):
        raise BenchError(f"no read within {SMALL_SIGNAL_MV} mV of zero")
    gain = float(np.median(slope[small]))
    if not gain > 0:
        raise BenchError(f"the preamp's gain is {gain:.4g}: its output does not follow the input")
    inside = np.abs(slope / gain - 1) <= tolerance
    centre = int(np.argmin(np.abs(middle)))
    edges = []
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < len(slope) and inside[index + direction]:
            index += direction
        if (direction == 1 and index == len(slope) - 1) or (direction == -1 and index == 0):
            raise BenchError(f"the output stays linear to the end of the ramp at {1e3 * middle[index]:.0f} mV; "
                             f"the ramp is too short to find the range")
        edges.append(float(middle[index]))
    return gain, edges[0], edges[1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    waves = tones.read_wrdata(folder / "transfer.txt")
    level, output = reads(waves.time, waves.signal("v(level)"), waves.signal(("v(outp)", "v(outn)")))
    gain, positive, negative = linear_range(level, output)
    print(f"gain = {gain:.6g}")
    print(f"linear_pos_mv = {1e3 * positive:.6g}")
    print(f"linear_neg_mv = {1e3 * negative:.6g}")
    print(f"linear_mv = {1e3 * min(positive, -negative):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tones.WaveformError, OSError, ValueError, KeyError) as error:
        print(f"preamp_linear failed: {error}", file=sys.stderr)
        sys.exit(1)
