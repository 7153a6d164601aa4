"""Search RTL against the model"""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.doubler import Doubler

CLOCK_NS = 25
COMPARATOR_DELAY_NS = 2


async def comparators(dut, model, snapshot, rng):
    # Fire on each rising edge with the code that was settled before it
    while True:
        await RisingEdge(dut.clk)
        if snapshot["det_en"]:
            # The preamps are parked while they auto-zero, so a decision then carries no information.
            if snapshot["az"]:
                cmp_i, cmp_q = rng.randint(0, 1), rng.randint(0, 1)
            else:
                cmp_i, cmp_q = model.decisions(snapshot["gain"], snapshot["phase"])
            await Timer(COMPARATOR_DELAY_NS, unit="ns")
            dut.cmp_i.value = int(cmp_i)
            dut.cmp_q.value = int(cmp_q)


async def run_case(dut, model, rng, first, cycle_limit):
    # Clear the logic, or power up with en already high on the first case
    dut.cmp_i.value = rng.randint(0, 1)
    dut.cmp_q.value = rng.randint(0, 1)
    dut.por_n.value = 0
    dut.en.value = 1 if first else 0
    for _ in range(rng.randint(2, 4)):
        await FallingEdge(dut.clk)
    dut.en.value = 1
    await FallingEdge(dut.clk)
    if int(dut.done.value) or int(dut.gain.value) != 128 or int(dut.phase.value) != 64:
        raise AssertionError("codes not at mid during the clear")

    # Release the clear and let the model answer the comparators
    snapshot = {"det_en": 0, "az": 0, "gain": 128, "phase": 64}
    task = cocotb.start_soon(comparators(dut, model, snapshot, rng))
    dut.por_n.value = 1
    cycles = 0
    done = False
    while cycles < cycle_limit:
        await FallingEdge(dut.clk)
        cycles += 1
        snapshot["det_en"] = int(dut.det_en.value)
        snapshot["az"] = int(dut.az.value)
        snapshot["gain"] = int(dut.gain.value)
        snapshot["phase"] = int(dut.phase.value)
        if int(dut.done.value):
            done = True
            break
    task.cancel()
    return {"gain": snapshot["gain"], "phase": snapshot["phase"], "cycles": cycles,
            "done": done, "det_en": snapshot["det_en"]}


@cocotb.test()
async def search(dut):
    with open(os.environ["BOHX2_CASES"], encoding="utf-8") as handle:
        cases = json.load(handle)
    rng = random.Random(int(os.environ["BOHX2_SEED"]))
    cycle_limit = int(os.environ["BOHX2_CYCLE_LIMIT"])
    Clock(dut.clk, CLOCK_NS, unit="ns").start()

    results = []
    for number, case in enumerate(cases):
        model = Doubler.from_json(json.dumps(case))
        result = await run_case(dut, model, rng, number == 0, cycle_limit)
        if number % 100 == 99:
            dut._log.info("case %d of %d", number + 1, len(cases))
        results.append(result)

    with open(os.environ["BOHX2_RESULTS"], "w", encoding="utf-8") as handle:
        json.dump(results, handle)
