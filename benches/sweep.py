"""Input-level sweep with the found code held: harmonics, conversion gain, supply current"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calib  # noqa: E402

LEVELS_DBM = (-20, -15, -10)


def main():
    setting = calib.Setting()

    # characterise, fit and search as the cal bench does
    _, _, _, found = calib.calibrate(setting)

    # step the input level with the code held
    for level in calib.held_levels(setting, found["gain"], found["phase"], LEVELS_DBM):
        calib.report("h3_rejection_db", 20 * np.log10(level["h2"] / level["h3"]))
        calib.report("h4_rejection_db", 20 * np.log10(level["h2"] / level["h4"]))
        calib.report("fundamental_rejection_db", 20 * np.log10(level["h2"] / level["h1"]))
        if level["dbm"] == -15:
            calib.report("gain_db", level["gain_db"])
            calib.report("idd_ma", level["idd_a"] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (calib.BenchError, calib.SearchError, ValueError, OSError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
