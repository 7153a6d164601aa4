#!/usr/bin/env python3
"""Search logic bench"""

import cmath
import collections
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.doubler import GAIN_MID, GAIN_TOP, PHASE_MID, PHASE_TOP, Doubler  # noqa: E402
from model.search import BUILD_DIR, TOPLEVEL, run_searches  # noqa: E402

MIN_REJECTION_DB = 30.0
OUTSIDE_MARGIN_DB = 1.0
CYCLE_LIMIT = 35
RUN_CYCLES = 60
SEED = 1
LISTED_FAILURES = 20

# Residue per code near threshold: 0.35 % gain and 4 mrad phase (ratio 1.16), times 1.09
GAIN_SENSITIVITY = 0.0038
DETECTOR_GAIN = 10.0
SHIFT = 0.0045 * cmath.exp(1j * math.radians(45))

# Grid levels. The angles are signed as at the measured corners, where the Q axis and the phase
# vector lie on the negative side of I and of the gain vector. The comparators read only signs, so
# the detector gain is arbitrary.
I_ANGLES_DEG = tuple(range(0, 360, 15))
Q_ANGLES_DEG = (-65, -90, -102, -124, -146, -150)
TRIM_ANGLES_DEG = (-111, -131, -151)
STRENGTH_RATIOS = (0.6, 1.16, 1.6)
OFFSETS_PCT = ((0.0, 0.0), (1.5, 1.5), (-1.5, -1.5), (1.5, -1.5), (-1.5, 1.5),
               (1.5, -0.5), (-0.5, 1.5), (-1.5, 0.5), (0.5, -1.5))
GAIN_OPTIMA = (-30, 0, 4, 70.3, 128, 190.6, 251, 255, 300)
PHASE_OPTIMA = (-20, 0, 4, 35.4, 64, 92.7, 123, 127, 150)

Case = collections.namedtuple("Case", "i_deg q_deg trim_deg ratio offsets_pct optimum")

GAIN_CODES, PHASE_CODES = (grid.ravel() for grid in np.meshgrid(np.arange(GAIN_TOP + 1),
                                                                np.arange(PHASE_TOP + 1), indexing="ij"))


class BenchError(RuntimeError):
    pass


def make_model(i_deg, q_deg, trim_deg, ratio, offsets_pct, optimum):
    """I axis from the gain vector, Q axis from the I axis, phase vector from the gain vector (deg),
    |kp|/|kg|, comparator offsets of I and Q (% of the 2f), unclamped optimum (gain, phase)."""
    kg = complex(GAIN_SENSITIVITY)
    kp = ratio * GAIN_SENSITIVITY * cmath.exp(1j * math.radians(trim_deg))
    gain_optimum, phase_optimum = optimum
    r0 = -(kg * (gain_optimum - GAIN_MID) + kp * (phase_optimum - PHASE_MID)) - SHIFT

    # Place each axis and turn its offset into the comparator's constant term
    axes = []
    for angle_deg, offset_pct in zip((i_deg, i_deg + q_deg), offsets_pct):
        angle = math.radians(angle_deg)
        axes.append((DETECTOR_GAIN * math.cos(angle), DETECTOR_GAIN * math.sin(angle),
                     -DETECTOR_GAIN * offset_pct / 100))
    return Doubler(r0, kg, kp, SHIFT, *axes)


def grid():
    """The geometry (I, Q, trim angle, strength ratio) is full factorial, 1296 sets. Each set meets a
    third of the 81 optima (9 gain by 9 phase levels, from beyond one end to beyond the other), picked so
    that every optimum meets every level of each geometry dimension. The offset pair rotates with the
    optimum, the I and the Q index, so that every offset pair meets every level of every other dimension."""
    optima = list(itertools.product(GAIN_OPTIMA, PHASE_OPTIMA))
    cases = []
    levels = itertools.product(enumerate(I_ANGLES_DEG), enumerate(Q_ANGLES_DEG),
                               enumerate(TRIM_ANGLES_DEG), enumerate(STRENGTH_RATIOS))
    for (i, i_deg), (q, q_deg), (t, trim_deg), (r, ratio) in levels:
        for k, optimum in enumerate(optima):
            if (k + i + q + t + r) % 3:
                continue
            offsets = OFFSETS_PCT[(k + 2 * i + q) % len(OFFSETS_PCT)]
            cases.append(Case(i_deg, q_deg, trim_deg, ratio, offsets, optimum))
    return cases


def best_in_range_db(model):
    """Best held rejection over every code in range."""
    return float(np.max(model.rejection_db(GAIN_CODES, PHASE_CODES)))


def detector_zero_db(model):
    """Held rejection where both axes read zero, unquantised: what an ideal search would reach."""
    a_i, b_i, o_i = model.det_i
    a_q, b_q, o_q = model.det_q
    try:
        real, imag = np.linalg.solve([[a_i, b_i], [a_q, b_q]], [-o_i, -o_q])
    except np.linalg.LinAlgError:
        return -math.inf
    return float(-20 * math.log10(max(abs(complex(real, imag) + model.s), 1e-12)))


def inside_range(gain, phase, tolerance=1e-6):
    return -tolerance <= gain <= GAIN_TOP + tolerance and -tolerance <= phase <= PHASE_TOP + tolerance


def check_result(number, result):
    if not isinstance(result, dict):
        raise BenchError(f"result {number} is not a dict: {result!r}")
    missing = [key for key in ("gain", "phase", "cycles", "done", "det_en") if key not in result]
    if missing:
        raise BenchError(f"result {number} lacks {', '.join(missing)}")
    for key in ("gain", "phase", "cycles"):
        if isinstance(result[key], bool) or not isinstance(result[key], int):
            raise BenchError(f"result {number}: {key} is not an integer: {result[key]!r}")
    for key in ("done", "det_en"):
        if result[key] not in (0, 1):
            raise BenchError(f"result {number}: {key} is not 0 or 1: {result[key]!r}")
    return result["gain"], result["phase"], result["cycles"], bool(result["done"]), bool(result["det_en"])


def describe(case, result):
    return (f"I {case.i_deg:+d} Q {case.q_deg:+d} trim {case.trim_deg:+d} ratio {case.ratio:.2f} "
            f"offsets {case.offsets_pct[0]:+.1f}/{case.offsets_pct[1]:+.1f} % "
            f"optimum {case.optimum[0]:g}/{case.optimum[1]:g} -> code {result['gain']}/{result['phase']}")


def describe_miss(miss):
    case, result, rejection, reference, reference_db = miss
    return f"{describe(case, result)}: {rejection:.1f} dB, {reference} {reference_db:.1f} dB"


def judge(cases, models, results):
    if not (len(cases) == len(models) == len(results)):
        raise BenchError(f"{len(results)} results for {len(cases)} cases and {len(models)} models")

    failures = []
    misses = []
    worst = math.inf
    max_cycles = 0
    outside = 0
    floor = 0
    worst_clear = math.inf
    beyond = 0
    for number, (case, model, result) in enumerate(zip(cases, models, results)):
        gain, phase, cycles, done, det_en = check_result(number, result)
        max_cycles = max(max_cycles, cycles)

        # Count the failures of the logic
        problems = []
        if not done:
            problems.append(f"DONE never rose in {cycles} cycles")
        elif cycles > CYCLE_LIMIT:
            problems.append(f"DONE after {cycles} cycles")
        if done and det_en:
            problems.append("detector left on at DONE")
        if not (0 <= gain <= GAIN_TOP and 0 <= phase <= PHASE_TOP):
            problems.append(f"code {gain}/{phase} outside the range")
        if problems:
            failures.append((case, result, problems))

        # Judge the held rejection
        rejection = float(model.rejection_db(gain, phase))
        if inside_range(*model.optimum()):
            worst = min(worst, rejection)
            zero = detector_zero_db(model)
            zero_inside = inside_range(*model.detector_zero())
            floor += zero < MIN_REJECTION_DB
            beyond += zero >= MIN_REJECTION_DB and not zero_inside
            if zero >= MIN_REJECTION_DB and zero_inside:
                worst_clear = min(worst_clear, rejection)
            if rejection < MIN_REJECTION_DB:
                misses.append((case, result, rejection,
                               "detector zero" if zero_inside else "detector zero beyond the range", zero))
        else:
            outside += 1
            best = best_in_range_db(model)
            if rejection < best - OUTSIDE_MARGIN_DB:
                misses.append((case, result, rejection, "best in range", best))

    # A miss inside the range whose detector zero is itself below the bar, or beyond the code range, is the
    # offsets', not the search's: a search that nulls the detector cannot pass there
    kinds = collections.Counter(miss_kind(miss) for miss in misses)
    return {"failures": failures, "misses": misses, "worst_rejection_db": worst,
            "worst_clear_zero_db": worst_clear, "max_cycles": max_cycles, "outside_range": outside,
            "floor_cases": floor, "beyond_cases": beyond, "misses_search": kinds["search"],
            "misses_offset": kinds["offset"], "misses_zero_beyond": kinds["zero_beyond"],
            "misses_outside": kinds["outside"]}


def miss_kind(miss):
    """outside: optimum outside the range; offset: the detector's own zero is below the bar; zero_beyond: the
    detector's zero passes the bar but lies beyond the code range; search: the rest."""
    _, _, _, reference, reference_db = miss
    if reference == "best in range":
        return "outside"
    if reference_db < MIN_REJECTION_DB:
        return "offset"
    return "zero_beyond" if reference == "detector zero beyond the range" else "search"


def reset_test(workdir):
    image = workdir / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "bohx2_cal.sv"),
                               str(ROOT / "tests" / "logic" / "tb_reset.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (workdir / "tb_reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed ({run.returncode}):\n{run.stderr}")

    figures = dict(re.findall(r"^(reset_unknowns|reset_errors) = (\d+)$", run.stdout, re.MULTILINE))
    if set(figures) != {"reset_unknowns", "reset_errors"}:
        raise BenchError(f"reset test printed no result:\n{run.stdout}")
    for line in run.stdout.splitlines():
        if line.startswith(("unknown:", "error:")):
            print(f"  {line}")
    return int(figures["reset_unknowns"]), int(figures["reset_errors"])


def check_tools():
    problems = [f"{tool} is not on PATH" for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if not (BUILD_DIR / TOPLEVEL).is_file():
        problems.append(f"the Verilator build {BUILD_DIR / TOPLEVEL} is missing, run `make logic` first")
    if problems:
        raise BenchError("; ".join(problems))


def count_by(items, key):
    counts = collections.Counter(key(item) for item in items)
    return " ".join(f"{level:g}:{counts[level]}" for level in sorted(counts))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        check_tools()

        # Run the reset test in Icarus
        print("reset test in Icarus")
        reset_unknowns, reset_errors = reset_test(workdir)
        print(f"  {reset_unknowns} unknown output bits, {reset_errors} sequence errors")

        # Run every case in one Verilator simulation
        cases = grid()
        models = [make_model(*case) for case in cases]
        print(f"search on {len(cases)} models in Verilator, at most {RUN_CYCLES} cycles each")
        results = run_searches(models, workdir / "search", SEED, RUN_CYCLES)

        # Judge each run against the model
        print(f"judging {len(results)} results")
        verdict = judge(cases, models, results)
        if not math.isfinite(verdict["worst_rejection_db"]):
            raise BenchError("no case has its optimum inside the range")
    except (RuntimeError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # Keep every failure and miss in the run folder
    failures, misses = verdict["failures"], verdict["misses"]
    with open(workdir / "failures.txt", "w", encoding="utf-8") as handle:
        for case, result, problems in failures:
            handle.write(f"{describe(case, result)}: {', '.join(problems)}\n")
    with open(workdir / "misses.txt", "w", encoding="utf-8") as handle:
        for miss in misses:
            handle.write(describe_miss(miss) + "\n")

    # List the failures by kind, and the first few
    kinds = collections.Counter(re.sub(r"\d+", "N", problem) for _, _, problems in failures for problem in problems)
    for kind, count in sorted(kinds.items()):
        print(f"  {count} cases: {kind}")
    for case, result, problems in failures[:LISTED_FAILURES]:
        print(f"  failure: {describe(case, result)}: {', '.join(problems)}")
    if len(failures) > LISTED_FAILURES:
        print(f"  ... {len(failures) - LISTED_FAILURES} more in {workdir / 'failures.txt'}")

    # List every miss, then count them by geometry
    for miss in misses:
        print(f"  miss: {describe_miss(miss)}")
    if misses:
        missed = [miss[0] for miss in misses]
        print(f"  {verdict['misses_offset']} of the misses inside the range, and {verdict['floor_cases']} of the "
              f"{len(cases) - verdict['outside_range']} cases there, have the detector's own zero "
              f"below {MIN_REJECTION_DB:g} dB, which no search that nulls the detector can pass")
        print(f"  {verdict['misses_zero_beyond']} more of the misses inside the range, and {verdict['beyond_cases']} "
              f"more of the cases there, have the detector's zero beyond the code range")
        print(f"  misses by I angle: {count_by(missed, lambda case: case.i_deg)}")
        print(f"  misses by Q angle: {count_by(missed, lambda case: case.q_deg)}")
        print(f"  misses by trim angle: {count_by(missed, lambda case: case.trim_deg)}")
        print(f"  misses by strength ratio: {count_by(missed, lambda case: case.ratio)}")

    print(f"cases = {len(cases)}")
    print(f"outside_range = {verdict['outside_range']}")
    print(f"worst_rejection_db = {verdict['worst_rejection_db']:.2f}")
    print(f"max_cycles = {verdict['max_cycles']}")
    print(f"worst_rejection_clear_zero_db = {verdict['worst_clear_zero_db']:.2f}")
    print(f"misses = {len(misses)}")
    print(f"misses_search = {verdict['misses_search']}")
    print(f"misses_offset = {verdict['misses_offset']}")
    print(f"misses_zero_beyond = {verdict['misses_zero_beyond']}")
    print(f"misses_outside = {verdict['misses_outside']}")
    print(f"failures = {len(failures) + reset_errors}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
