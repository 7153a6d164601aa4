"""Calibration bench: characterise, search on the model, hold the code on the transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import calib  # noqa: E402


def main():
    setting = calib.Setting()

    # characterise the whole circuit, fit the model and search on it through the RTL
    sample, coarse, fine, found = calib.calibrate(setting, "cal")
    drift = calib.learning_drift(sample.waves())

    # hold the found code on the transistors, then mid code for the untrimmed figure
    calibrate, held = calib.hold_found(sample, found)
    mid = sample.held(calib.GAIN_MID, calib.PHASE_MID, calib.TRIM_SETTLE)
    por = sample.por()

    # refit with the hold windows for the shift and the unclamped optimum
    model = calib.fit_with_hold(setting, fine + [calibrate], coarse + held + mid)
    optimum_gain, optimum_phase = model.optimum()

    calib.report("rejection_db", calib.db(held[-1]["residue"]))
    calib.report("rejection_mid_db", calib.db(mid[-1]["residue"]))
    calib.report("cal_time_ns", (por + found["cycles"] * calib.CLOCK_PERIOD) * 1e9)
    calib.report("model_rejection_db", model.rejection_db(found["gain"], found["phase"], hold=True))
    calib.report("alpha_deg", model.alpha_deg)
    # the detector's geometry, each angle from the gain trim's residue vector, and each axis fit's misfit
    for name, angle in model.angles_deg.items():
        calib.report(f"{name}_deg", angle)
    for axis in ("i", "q"):
        calib.report(f"fit_residual_{axis}_pct", model.residual_pct(axis))
        calib.report(f"fit_windows_{axis}", model.fit_windows[axis])
    # the smallest learning test's change against the drift over the same span
    learning = calib.learning_figures(model, found["tests"], drift, calib.mixer_gains(fine + [calibrate]))
    for name, value in learning.items():
        calib.report(name, value)
    calib.report("gain_opt_code", optimum_gain)
    calib.report("phase_opt_code", optimum_phase)
    calib.report("gain_code", found["gain"])
    calib.report("phase_code", found["phase"])
    calib.report("shift_pct", 100 * abs(held[-1]["residue"] - calibrate["residue"]))
    calib.report("por_ns", por * 1e9)
    calib.report("carrier_mv", held[-1]["carrier_v"] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (calib.BenchError, calib.SearchError, ValueError, OSError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        sys.exit(1)
