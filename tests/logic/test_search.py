"""Tests of the search RTL and its harness"""

import json
import math
import re
import shutil
import subprocess
import sys

import pytest

from model.doubler import Doubler
from model.search import BUILD_DIR, ROOT, TOPLEVEL, SearchError, build, run_search, run_searches

CASES = ROOT / "tests" / "cases"
DONE_CYCLES = 35


@pytest.fixture(scope="module", autouse=True)
def verilated():
    if not (BUILD_DIR / TOPLEVEL).is_file():
        build()


def rejection(model_file, result):
    return Doubler.load(model_file).rejection_db(result["gain"], result["phase"])


def test_search_finds_the_optimum(tmp_path):
    model_file = CASES / "doubler_model.json"
    result = run_search(model_file, tmp_path, seed=3)
    print(f"code {result['gain']}/{result['phase']}, {rejection(model_file, result):.1f} dB")
    assert result["done"] is True
    assert result["cycles"] <= DONE_CYCLES
    assert rejection(model_file, result) >= 30


# The I axis 90 and 180 deg from the gain vector. The search that stepped gain on CMPI and phase on CMPQ
# reached 18.9 and -0.1 dB on these models.
@pytest.mark.parametrize("name", ["doubler_rotated_90.json", "doubler_rotated_180.json"])
def test_rotated_axes(tmp_path, name):
    model_file = CASES / name
    result = run_search(model_file, tmp_path, seed=4)
    print(f"{name}: code {result['gain']}/{result['phase']}, {rejection(model_file, result):.1f} dB")
    assert rejection(model_file, result) >= 30


# Optimum at 4/123 with the trims 151 deg apart, so the coarse moves cross both range ends
def test_optimum_near_a_corner(tmp_path):
    model_file = CASES / "doubler_corner.json"
    gain, phase = Doubler.load(model_file).optimum()
    assert gain < 8 and phase > 119
    result = run_search(model_file, tmp_path, seed=5)
    print(f"code {result['gain']}/{result['phase']}, {rejection(model_file, result):.1f} dB")
    assert rejection(model_file, result) >= 30


def test_done_within_35_cycles_of_en(tmp_path):
    models = [CASES / name for name in ("doubler_model.json", "doubler_rotated_90.json",
                                        "doubler_rotated_180.json", "doubler_corner.json")] * 3
    results = run_searches(models, tmp_path, seed=6, cycle_limit=60)
    phases = [result["en_phase_ns"] for result in results]
    print(f"cycles {sorted({result['cycles'] for result in results})}, EN phase {min(phases):.1f} "
          f"to {max(phases):.1f} ns")
    assert max(phases) - min(phases) > 10
    for result in results:
        assert result["done"] is True
        assert result["cycles"] <= DONE_CYCLES
        assert result["det_en"] == 0
        assert result["held"] is True
        assert result["az_cycles"] == 4
        assert result["azl_cycles"] == 4
        # four learning tests, each a step of 16 codes along one of the 22.5 deg test directions
        assert len(result["tests"]) == 4
        for stored, read in result["tests"]:
            step = math.hypot(read[0] - stored[0], read[1] - stored[1])
            assert step == pytest.approx(16, abs=0.8)


def test_same_seed_same_result(tmp_path):
    model_file = CASES / "doubler_model.json"
    first = run_search(model_file, tmp_path / "first", seed=5)
    second = run_search(model_file, tmp_path / "second", seed=5)
    assert first == second


def test_cycle_limit_raises(tmp_path):
    with pytest.raises(SearchError, match="done never rose"):
        run_search(CASES / "doubler_model.json", tmp_path, seed=1, cycle_limit=DONE_CYCLES - 1)


def test_missing_model(tmp_path):
    with pytest.raises(SearchError, match="missing"):
        run_search(tmp_path / "absent.json", tmp_path, seed=1)


def test_garbled_model(tmp_path):
    with pytest.raises(SearchError, match="not JSON"):
        run_search(CASES / "doubler_model_garbled.json", tmp_path, seed=1)


def test_model_with_a_missing_key(tmp_path):
    data = json.loads((CASES / "doubler_model.json").read_text())
    del data["kp"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SearchError, match="lacks kp"):
        run_search(path, tmp_path, seed=1)


@pytest.mark.parametrize("model", ["absent.json", str(CASES / "doubler_model_garbled.json")])
def test_script_exits_non_zero(tmp_path, model):
    run = subprocess.run([sys.executable, "-m", "model.search", model, "--workdir", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "search failed" in run.stderr


def test_script_prints_figures(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model.search", str(CASES / "doubler_model.json"),
                          "--workdir", str(tmp_path), "--seed", "2"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "done = 1" in run.stdout
    assert f"cycles = {DONE_CYCLES}" in run.stdout


# Icarus runs the reset test with four-state outputs, which Verilator cannot show
def test_reset_in_icarus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool) is not None, f"{tool} is not on PATH"
    image = tmp_path / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "bohx2_cal.sv"),
                               str(ROOT / "tests" / "logic" / "tb_reset.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^(reset_unknowns|reset_errors) = (\d+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"reset_unknowns", "reset_errors"}
    assert figures == {"reset_unknowns": "0", "reset_errors": "0"}
    assert run.stdout.count("done after 35 cycles") == 3
