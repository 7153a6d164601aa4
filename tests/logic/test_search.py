"""Tests of the search harness"""

import json
import subprocess
import sys

import pytest

from model.doubler import Doubler
from model.search import BUILD_DIR, ROOT, TOPLEVEL, SearchError, build, run_search

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module", autouse=True)
def verilated():
    if not (BUILD_DIR / TOPLEVEL).is_file():
        build()


def test_search_finds_the_optimum(tmp_path):
    model_file = CASES / "doubler_model.json"
    result = run_search(model_file, tmp_path, seed=3)
    model = Doubler.load(model_file)
    assert result["done"] is True
    assert result["cycles"] <= 36
    assert model.rejection_db(result["gain"], result["phase"]) >= 30


def test_same_seed_same_result(tmp_path):
    model_file = CASES / "doubler_model.json"
    first = run_search(model_file, tmp_path / "first", seed=5)
    second = run_search(model_file, tmp_path / "second", seed=5)
    assert first == second


def test_cycle_limit_raises(tmp_path):
    with pytest.raises(SearchError, match="done never rose"):
        run_search(CASES / "doubler_model.json", tmp_path, seed=1, cycle_limit=20)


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
    assert "cycles = 36" in run.stdout
