"""Trim search on the model through the RTL"""

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from model.doubler import Doubler

ROOT = Path(__file__).resolve().parent.parent
BUILD_DIR = ROOT / "build" / "logic" / "verilator"
SOURCES = [ROOT / "rtl" / "bohx2_cal.sv"]
TOPLEVEL = "bohx2_cal"


class SearchError(RuntimeError):
    pass


def _runner():
    from cocotb_tools.runner import get_runner

    return get_runner("verilator")


def build():
    """Compile the RTL once into build/logic/verilator."""
    if shutil.which("verilator") is None:
        raise SearchError("verilator is not on PATH")

    # Put this interpreter first on PATH because the runner exports its own
    # sys.path, which breaks Verilator's python3 helper when that is another version.
    os.environ["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), os.environ["PATH"]])
    _runner().build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=BUILD_DIR,
                    build_args=["-Wall", "-Wno-fatal"], timescale=("1ns", "1ps"), always=True)
    print(f"search RTL built in {BUILD_DIR}")


def _load_cases(models):
    cases = []
    for model in models:
        if isinstance(model, Doubler):
            text = model.to_json()
        else:
            path = Path(model)
            if not path.is_file():
                raise SearchError(f"model file {path} is missing")
            text = path.read_text(encoding="utf-8")
        try:
            Doubler.from_json(text)
        except ValueError as error:
            raise SearchError(f"model {model}: {error}") from None
        cases.append(json.loads(text))
    return cases


def run_searches(models, workdir, seed, cycle_limit=100):
    """Run the search once a model (a Doubler or a JSON file) in one simulation.

    Each result holds the final gain and phase, cycles (rising edges from EN to the one that raised
    DONE), done, det_en at DONE, az_cycles and azl_cycles (edges with AZ or AZL high), en_phase_ns (EN, or
    POR_N on the first case, after the last rising edge), held (DONE, code and detector unchanged for
    three cycles after DONE) and tests (the stored and the read code of each learning test)."""
    cases = _load_cases(models)
    if not cases:
        raise SearchError("no models given")
    executable = BUILD_DIR / TOPLEVEL
    if not executable.is_file():
        raise SearchError(f"{executable} is missing, run `make logic` first")

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases_file = workdir / "cases.json"
    results_file = workdir / "results.json"
    cases_file.write_text(json.dumps(cases), encoding="utf-8")
    if results_file.exists():
        results_file.unlink()

    # Verilator takes seed 0 as "pick one", so the run seed is offset by one.
    environment = {
        "BOHX2_CASES": str(cases_file),
        "BOHX2_RESULTS": str(results_file),
        "BOHX2_SEED": str(seed),
        "BOHX2_CYCLE_LIMIT": str(cycle_limit),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
    }
    try:
        _runner().test(test_module="model.search_cocotb", hdl_toplevel=TOPLEVEL,
                       hdl_toplevel_lang="verilog", build_dir=BUILD_DIR, test_dir=workdir,
                       seed=seed, extra_env=environment,
                       plusargs=["+verilator+rand+reset+2", f"+verilator+seed+{seed + 1}"],
                       log_file=workdir / "sim.log")
    except SystemExit as error:
        raise SearchError(f"simulation failed ({error.code}), see {workdir / 'sim.log'}") from None

    if not results_file.is_file():
        raise SearchError(f"simulation wrote no results, see {workdir / 'sim.log'}")
    results = json.loads(results_file.read_text(encoding="utf-8"))
    if len(results) != len(cases):
        raise SearchError(f"{len(results)} results for {len(cases)} models")
    return results


def run_search(model_json, workdir, seed, cycle_limit=100):
    """Run the search on one model file, return gain, phase, cycles, done and the learning tests."""
    result = run_searches([model_json], workdir, seed, cycle_limit)[0]
    if not result["done"]:
        raise SearchError(f"done never rose within {result['cycles']} cycles")
    return {key: result[key] for key in ("gain", "phase", "cycles", "done", "tests")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", nargs="?", help="model JSON file")
    parser.add_argument("--workdir", default="build/logic/search")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycle-limit", type=int, default=100)
    parser.add_argument("--build", action="store_true", help="compile the RTL and stop")
    arguments = parser.parse_args()

    try:
        if arguments.build:
            build()
            return 0
        if arguments.model is None:
            parser.error("a model file is needed")
        result = run_search(arguments.model, arguments.workdir, arguments.seed,
                            arguments.cycle_limit)
    except SearchError as error:
        print(f"search failed: {error}", file=sys.stderr)
        return 1
    model = Doubler.load(arguments.model)
    print(f"done = {int(result['done'])}")
    print(f"gain = {result['gain']}")
    print(f"phase = {result['phase']}")
    print(f"cycles = {result['cycles']}")
    print(f"rejection_db = {model.rejection_db(result['gain'], result['phase']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
