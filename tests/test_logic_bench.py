"""Tests of the search logic bench"""

import cmath
import itertools
import json
import math
import os
import subprocess
import sys

import pytest

from benches import logic
from model.search import BUILD_DIR, TOPLEVEL, build

CASES = logic.ROOT / "tests" / "cases"
RESULTS = json.loads((CASES / "logic_results.json").read_text())
GARBLED = json.loads((CASES / "logic_results_garbled.json").read_text())


def square_model(optimum):
    return logic.make_model(0, -90, -90, 1.0, (0.0, 0.0), optimum)


def optimum_for(rejection_db):
    """Gain optimum below mid code that puts code 128/64 at the given held rejection."""
    return (128 - 10 ** (-rejection_db / 20) / logic.GAIN_SENSITIVITY, 64)


def judge_one(name, optimum=(128.4, 64.3)):
    case = logic.Case(0, -90, -90, 1.0, (0.0, 0.0), optimum)
    return logic.judge([case], [logic.make_model(*case)], [RESULTS[name]])


def wrap(angle):
    return (angle + 180) % 360 - 180


# Geometry helper
@pytest.mark.parametrize("i_deg, q_deg, trim_deg, ratio", [
    (15, -102, -131, 1.16),
    (268, -124, -135, 0.6),
    (78, -146, -151, 1.6),
])
def test_geometry_gives_its_angles_back(i_deg, q_deg, trim_deg, ratio):
    print(f"I {i_deg}, Q {q_deg}, trim {trim_deg}, ratio {ratio}")
    model = logic.make_model(i_deg, q_deg, trim_deg, ratio, (1.5, -0.5), (70.3, 92.7))
    assert model.alpha_deg == pytest.approx(wrap(i_deg))
    assert wrap(model.axis("q")["angle_deg"] - model.axis("i")["angle_deg"]) == pytest.approx(q_deg)
    assert model.tilt_deg == pytest.approx(wrap(trim_deg - 90))
    assert math.degrees(cmath.phase(model.kp / model.kg)) == pytest.approx(trim_deg)
    assert abs(model.kp) / abs(model.kg) == pytest.approx(ratio)
    assert abs(model.kg) == pytest.approx(0.0038)
    assert model.axis("i")["offset_pct"] == pytest.approx(1.5)
    assert model.axis("q")["offset_pct"] == pytest.approx(-0.5)
    assert model.optimum() == pytest.approx((70.3, 92.7))
    assert model.shift_pct == pytest.approx(0.45)


def test_today_sensitivities_at_ratio_1_16():
    model = logic.make_model(0, -90, -131, 1.16, (0.0, 0.0), (128, 64))
    assert abs(model.kp) == pytest.approx(0.0044, rel=0.01)


@pytest.mark.parametrize("i_deg, above", [(0, True), (180, False)])
def test_i_axis_reads_the_gain_error(i_deg, above):
    model = logic.make_model(i_deg, -90, -131, 1.0, (0.0, 0.0), (128, 64))
    assert model.decisions(168, 64)[0] is above
    assert model.decisions(88, 64)[0] is not above


def test_q_axis_along_the_phase_vector_reads_the_phase_error():
    model = logic.make_model(-131 + 90, -90, -131, 1.0, (0.0, 0.0), (128, 64))
    assert model.decisions(128, 94)[1] is True
    assert model.decisions(128, 34)[1] is False


# Grid
def test_grid_meets_every_level_of_every_pair_of_dimensions():
    cases = logic.grid()
    print(f"{len(cases)} cases")
    assert len(cases) == 34992
    dimensions = {
        "i": (lambda case: case.i_deg, logic.I_ANGLES_DEG),
        "q": (lambda case: case.q_deg, logic.Q_ANGLES_DEG),
        "trim": (lambda case: case.trim_deg, logic.TRIM_ANGLES_DEG),
        "ratio": (lambda case: case.ratio, logic.STRENGTH_RATIOS),
        "offsets": (lambda case: case.offsets_pct, logic.OFFSETS_PCT),
        "gain": (lambda case: case.optimum[0], logic.GAIN_OPTIMA),
        "phase": (lambda case: case.optimum[1], logic.PHASE_OPTIMA),
        "optimum": (lambda case: case.optimum, list(itertools.product(logic.GAIN_OPTIMA, logic.PHASE_OPTIMA))),
    }
    for (name_a, (key_a, levels_a)), (name_b, (key_b, levels_b)) in itertools.combinations(dimensions.items(), 2):
        if name_b == "optimum" and name_a in ("gain", "phase"):
            continue
        met = {(key_a(case), key_b(case)) for case in cases}
        assert met == set(itertools.product(levels_a, levels_b)), f"{name_a} by {name_b}"


def test_grid_geometry_is_full_factorial():
    geometries = {(case.i_deg, case.q_deg, case.trim_deg, case.ratio) for case in logic.grid()}
    assert len(geometries) == 24 * 6 * 3 * 3


def test_grid_spans_the_code_range_and_beyond():
    gains = {case.optimum[0] for case in logic.grid()}
    phases = {case.optimum[1] for case in logic.grid()}
    assert {0, 255} <= gains and {0, 127} <= phases
    assert min(gains) < 0 and max(gains) > 255 and min(phases) < 0 and max(phases) > 127
    assert max(abs(offset) for case in logic.grid() for offset in case.offsets_pct) == 1.5


# Best code in range and the detector's zero
@pytest.mark.parametrize("optimum, codes", [((280, 64), 25), ((-20, 64), 20), ((128, 147), 20)])
def test_best_in_range_of_an_optimum_beyond_an_end(optimum, codes):
    model = square_model(optimum)
    expected = -20 * math.log10(codes * logic.GAIN_SENSITIVITY)
    print(f"optimum {optimum}: {expected:.2f} dB")
    assert logic.best_in_range_db(model) == pytest.approx(expected, abs=1e-9)


def test_best_in_range_uses_the_phase_trim_when_it_helps():
    # The trims 131 deg apart let the phase code take back part of a gain error beyond the end.
    square = logic.best_in_range_db(square_model((280, 64)))
    oblique = logic.best_in_range_db(logic.make_model(0, -90, -131, 1.0, (0.0, 0.0), (280, 64)))
    assert oblique > square + 1


@pytest.mark.parametrize("offsets, residue", [
    ((1.5, 0.0), 0.015),
    ((-1.5, 0.0), -0.015),
    ((0.0, 1.5), -0.015j),
])
def test_detector_zero_of_square_axes(offsets, residue):
    model = logic.make_model(0, -90, -90, 1.0, offsets, (128, 64))
    expected = -20 * math.log10(abs(residue + logic.SHIFT))
    assert logic.detector_zero_db(model) == pytest.approx(expected)


def test_detector_zero_of_axes_150_deg_apart():
    model = logic.make_model(0, -150, -131, 1.0, (1.5, 1.5), (128, 64))
    residue = 0.015 / math.cos(math.radians(75)) * cmath.exp(-1j * math.radians(75))
    assert logic.detector_zero_db(model) == pytest.approx(-20 * math.log10(abs(residue + logic.SHIFT)))


# Judge: failures
def test_clean_case_passes():
    verdict = judge_one("clean")
    assert verdict["failures"] == [] and verdict["misses"] == []
    assert verdict["max_cycles"] == 35
    assert verdict["outside_range"] == 0


def test_extra_result_keys_are_accepted():
    assert judge_one("extra_keys")["failures"] == []


@pytest.mark.parametrize("name, problem", [
    ("never_done", "DONE never rose"),
    ("late", "DONE after 36 cycles"),
    ("detector_on", "detector left on"),
    ("gain_above", "outside the range"),
    ("phase_below", "outside the range"),
])
def test_failures(name, problem):
    failures = judge_one(name)["failures"]
    assert len(failures) == 1
    assert any(problem in text for text in failures[0][2])


def test_worst_cycles_in_both_orders():
    case = logic.Case(0, -90, -90, 1.0, (0.0, 0.0), (128.4, 64.3))
    model = logic.make_model(*case)
    for names in (("fewer_cycles", "more_cycles"), ("more_cycles", "fewer_cycles")):
        verdict = logic.judge([case, case], [model, model], [RESULTS[name] for name in names])
        assert verdict["max_cycles"] == 33


# Judge: misses
def test_29_db_inside_is_a_miss_and_not_a_failure():
    verdict = judge_one("clean", optimum_for(29.0))
    assert verdict["failures"] == []
    assert len(verdict["misses"]) == 1
    assert verdict["misses"][0][2] == pytest.approx(29.0)
    assert verdict["worst_rejection_db"] == pytest.approx(29.0)


def test_miss_with_a_clear_detector_zero_is_the_search_s():
    verdict = judge_one("clean", optimum_for(29.0))
    assert (verdict["misses_search"], verdict["misses_offset"], verdict["misses_outside"]) == (1, 0, 0)
    assert verdict["worst_clear_zero_db"] == pytest.approx(29.0)


def test_miss_whose_detector_zero_is_below_the_bar_is_the_offsets():
    # Offsets of 1.5 % on axes 150 deg apart put the detector's own zero near 27 dB
    case = logic.Case(0, -150, -131, 1.0, (1.5, 1.5), optimum_for(29.0))
    model = logic.make_model(*case)
    assert logic.detector_zero_db(model) < logic.MIN_REJECTION_DB
    verdict = logic.judge([case], [model], [RESULTS["clean"]])
    assert (verdict["misses_search"], verdict["misses_offset"], verdict["misses_outside"]) == (0, 1, 0)
    assert verdict["worst_clear_zero_db"] == math.inf


def test_miss_kinds_count_in_both_orders():
    clean = logic.Case(0, -90, -90, 1.0, (0.0, 0.0), optimum_for(29.0))
    floor = logic.Case(0, -150, -131, 1.0, (1.5, 1.5), optimum_for(28.0))
    for order in ((clean, floor), (floor, clean)):
        verdict = logic.judge(list(order), [logic.make_model(*case) for case in order], [RESULTS["clean"]] * 2)
        assert (verdict["misses_search"], verdict["misses_offset"]) == (1, 1)
        assert verdict["worst_clear_zero_db"] == pytest.approx(29.0)


def test_miss_whose_detector_zero_lies_beyond_the_range_is_the_offsets():
    # optimum at gain code 253, and 1.5 % of offset on I (4 gain codes) puts the detector's zero beyond 255; the
    # search's code, mid scale, is far below 30 dB
    case = logic.Case(0, -90, -90, 1.0, (1.5, 0.0), (253, 64))
    model = logic.make_model(*case)
    assert model.detector_zero()[0] > logic.GAIN_TOP
    assert logic.detector_zero_db(model) >= logic.MIN_REJECTION_DB
    verdict = logic.judge([case], [model], [RESULTS["clean"]])
    assert (verdict["misses_search"], verdict["misses_offset"], verdict["misses_zero_beyond"]) == (0, 0, 1)
    assert verdict["beyond_cases"] == 1
    assert verdict["worst_clear_zero_db"] == math.inf


def test_miss_outside_the_range_is_counted_apart():
    verdict = judge_one("gain_250", (280, 64))
    assert (verdict["misses_search"], verdict["misses_offset"], verdict["misses_outside"]) == (0, 0, 1)


def test_31_db_inside_is_no_miss():
    verdict = judge_one("clean", optimum_for(31.0))
    assert verdict["misses"] == []
    assert verdict["worst_rejection_db"] == pytest.approx(31.0)


def test_worst_rejection_in_both_orders():
    cases = [logic.Case(0, -90, -90, 1.0, (0.0, 0.0), optimum_for(value)) for value in (35.0, 40.0)]
    models = [logic.make_model(*case) for case in cases]
    for order in ((0, 1), (1, 0)):
        verdict = logic.judge([cases[n] for n in order], [models[n] for n in order], [RESULTS["clean"]] * 2)
        assert verdict["worst_rejection_db"] == pytest.approx(35.0)
        assert verdict["misses"] == []


@pytest.mark.parametrize("name, missed", [("gain_top", False), ("gain_253", False), ("gain_250", True)])
def test_outside_is_judged_against_the_best_code_in_range(name, missed):
    # Optimum 25 codes beyond the top with square trims: the best code is 255/64, 253 is 0.67 dB and
    # 250 is 1.58 dB below it.
    verdict = judge_one(name, (280, 64))
    assert verdict["outside_range"] == 1
    assert verdict["worst_rejection_db"] == math.inf
    assert (len(verdict["misses"]) == 1) is missed


def test_optimum_at_the_range_ends_is_inside():
    for optimum in ((0, 0), (255, 127), (0, 127), (255, 0)):
        assert judge_one("clean", optimum)["outside_range"] == 0


# Judge: bad input
@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_result_fails(name):
    case = logic.Case(0, -90, -90, 1.0, (0.0, 0.0), (128, 64))
    with pytest.raises(logic.BenchError, match="result 0"):
        logic.judge([case], [logic.make_model(*case)], [GARBLED[name]])


def test_results_of_the_wrong_length_fail():
    case = logic.Case(0, -90, -90, 1.0, (0.0, 0.0), (128, 64))
    model = logic.make_model(*case)
    with pytest.raises(logic.BenchError, match="1 results for 2 cases"):
        logic.judge([case, case], [model, model], [RESULTS["clean"]])


# Whole bench
def small_grid():
    return [logic.Case(15, -102, -131, 1.16, (0.5, -0.5), (150, 40)),
            logic.Case(270, -90, -131, 1.16, (0.0, 0.0), (300, 64)),
            logic.Case(0, -90, -111, 0.6, (0.0, 0.0), (128, 64))]


def test_bench_without_the_verilator_build_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BUILD_DIR", tmp_path / "verilator")
    assert logic.main() != 0
    assert "run `make logic` first" in capsys.readouterr().err


def test_bench_without_iverilog_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run([sys.executable, str(logic.ROOT / "benches" / "logic.py")], env=environment,
                         capture_output=True, text=True)
    print(run.stderr)
    assert run.returncode != 0
    assert "iverilog is not on PATH" in run.stderr


def test_bench_with_a_result_too_few_fails(tmp_path, monkeypatch, capsys):
    def short_run(models, workdir, seed, cycle_limit):
        return [RESULTS["clean"]] * (len(models) - 1)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "check_tools", lambda: None)
    monkeypatch.setattr(logic, "reset_test", lambda workdir: (0, 0))
    monkeypatch.setattr(logic, "grid", small_grid)
    monkeypatch.setattr(logic, "run_searches", short_run)
    assert logic.main() != 0
    assert "2 results for 3 cases" in capsys.readouterr().err


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    if not (BUILD_DIR / TOPLEVEL).is_file():
        build()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "grid", small_grid)
    assert logic.main() == 0
    output = capsys.readouterr().out
    print(output)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line and not line.startswith(" "))
    assert set(figures) == {"cases", "outside_range", "worst_rejection_db", "worst_rejection_clear_zero_db",
                            "max_cycles", "misses", "misses_search", "misses_offset", "misses_zero_beyond", "misses_outside",
                            "failures",
                            "reset_unknowns"}
    assert figures["cases"] == "3"
    assert figures["outside_range"] == "1"
    assert (tmp_path / "misses.txt").is_file() and (tmp_path / "failures.txt").is_file()
