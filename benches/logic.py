#!/usr/bin/env python3
"""Search logic bench"""

import cmath
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.doubler import GAIN_TOP, PHASE_TOP, Doubler  # noqa: E402
from model.search import BUILD_DIR, TOPLEVEL, SearchError, build, run_searches  # noqa: E402

MIN_REJECTION_DB = 30.0
CYCLE_LIMIT = 38
SEED = 1

# Residue per code near threshold: 0.35 % gain and 4 mrad phase, times 1.09
GAIN_SENSITIVITY = 0.0038
PHASE_SENSITIVITY = 0.0044
DETECTOR_GAIN = 10.0
SHIFT = 0.0045 * cmath.exp(1j * math.radians(45))

GAIN_OPTIMA = [-20, 0, 3, 16, 40, 64, 90, 115, 128, 141, 170, 200, 231, 252, 255, 280]
PHASE_OPTIMA = [-15, 0, 3, 12, 24, 40, 52, 64, 76, 90, 104, 115, 124, 127, 145]
ALPHAS_DEG = [0, 10, -10, 20, -20, 30, -30]
TILTS_DEG = [0, 30]
OFFSETS_PCT = [(0.0, 0.0), (1.0, -1.0), (-1.0, 1.0)]


def make_model(gain_optimum, phase_optimum, alpha_deg, tilt_deg, offset_pct):
    kg = GAIN_SENSITIVITY + 0j
    kp = 1j * PHASE_SENSITIVITY * cmath.exp(1j * math.radians(tilt_deg))
    r0 = -(kg * (gain_optimum - 128) + kp * (phase_optimum - 64)) - SHIFT
    alpha = math.radians(alpha_deg)

    # Rotate both detector axes by alpha and put each offset in residue units
    det_i = (DETECTOR_GAIN * math.cos(alpha), DETECTOR_GAIN * math.sin(alpha),
             -DETECTOR_GAIN * offset_pct[0] / 100)
    det_q = (-DETECTOR_GAIN * math.sin(alpha), DETECTOR_GAIN * math.cos(alpha),
             -DETECTOR_GAIN * offset_pct[1] / 100)
    return Doubler(r0, kg, kp, SHIFT, det_i, det_q)


def reset_test(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    image = workdir / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "bohx2_cal.sv"),
                               str(ROOT / "tests" / "logic" / "tb_reset.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (workdir / "tb_reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed ({run.returncode}):\n{run.stderr}")

    figures = dict(re.findall(r"^(reset_unknowns|reset_errors) = (\d+)$", run.stdout, re.MULTILINE))
    if set(figures) != {"reset_unknowns", "reset_errors"}:
        raise RuntimeError(f"reset test printed no result:\n{run.stdout}")
    for line in run.stdout.splitlines():
        if line.startswith(("unknown:", "error:")):
            print(f"  {line}")
    return int(figures["reset_unknowns"]), int(figures["reset_errors"])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        # Run the reset test in Icarus
        print("reset test in Icarus")
        reset_unknowns, reset_errors = reset_test(workdir)
        print(f"  {reset_unknowns} unknown output bits, {reset_errors} sequence errors")

        # Build the cases and run them in one Verilator simulation
        if not (BUILD_DIR / TOPLEVEL).is_file():
            build()
        cases = list(itertools.product(GAIN_OPTIMA, PHASE_OPTIMA, ALPHAS_DEG, TILTS_DEG, OFFSETS_PCT))
        models = [make_model(*case) for case in cases]
        print(f"search on {len(cases)} models in Verilator")
        results = run_searches(models, workdir / "search", SEED)
    except (RuntimeError, SearchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # Judge each run
    misses = []
    outside = 0
    worst = math.inf
    for case, model, result in zip(cases, models, results):
        gain_optimum, phase_optimum = model.optimum()
        inside = 0 <= gain_optimum <= GAIN_TOP and 0 <= phase_optimum <= PHASE_TOP
        rejection = float(model.rejection_db(result["gain"], result["phase"]))
        problems = []
        if not result["done"] or result["cycles"] > CYCLE_LIMIT:
            problems.append(f"done after {result['cycles']} cycles")
        if result["det_en"]:
            problems.append("detector left on")
        if inside:
            worst = min(worst, rejection)
            if rejection < MIN_REJECTION_DB:
                problems.append(f"{rejection:.1f} dB")
        else:
            outside += 1
        if problems:
            misses.append((case, result, problems))

    for case, result, problems in misses:
        gain_optimum, phase_optimum, alpha, tilt, offset = case
        print(f"  miss: optimum {gain_optimum}/{phase_optimum} alpha {alpha} tilt {tilt} "
              f"offset {offset[0]:+.1f}/{offset[1]:+.1f} % -> code {result['gain']}/{result['phase']}: "
              f"{', '.join(problems)}")

    cycles = max(result["cycles"] for result in results)
    print(f"cases = {len(cases)}")
    print(f"outside_range = {outside}")
    print(f"worst_rejection_db = {worst:.2f}")
    print(f"max_cycles = {cycles}")
    print(f"failures = {len(misses) + reset_errors}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
