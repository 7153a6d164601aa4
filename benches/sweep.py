"""Input-level sweep with the found code held: harmonics, conversion gain, supply current"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calib  # noqa: E402

# the search's own level first, so the hold settles at the level it was found at
LEVELS_DBM = (-15, -20, -10)


def main():
    setting = calib.Setting()

    # characterise, fit and search as the cal bench does, then hold the code with the detector off
    sample, _, _, found = calib.calibrate(setting, "sweep")
    sample.set_code(found["gain"], found["phase"], 0)
    sample.run(calib.HOLD_SETTLE - calib.MEASURE)

    # step the input level with the code held
    for level in calib.levels(sample, LEVELS_DBM):
        calib.report("h3_rejection_db", level["h3_db"])
        calib.report("h4_rejection_db", level["h4_db"])
        calib.report("fundamental_rejection_db", level["h1_db"])
        if level["dbm"] == -15:
            calib.report("gain_db", level["gain_db"])
            calib.report("idd_ma", level["idd_a"] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (calib.BenchError, calib.SearchError, ValueError, OSError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
