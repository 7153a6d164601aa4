"""Release edges of reset-like signals"""

import numpy as np


def release_time(time, level, threshold, origin):
    """Time after origin at which level rises through threshold; a release that falls back is no release."""
    time, level = np.asarray(time), np.asarray(level)
    high = np.nonzero((level > threshold) & (time >= origin))[0]
    if not len(high):
        raise ValueError("never rose")
    low_again = high[0] + np.nonzero(level[high[0]:] < threshold)[0]
    if len(low_again):
        raise ValueError(f"rose at {time[high[0]] * 1e9:.4g} ns and fell again at {time[low_again[0]] * 1e9:.4g} ns")
    return time[high[0]] - origin
