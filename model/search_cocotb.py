"""Search RTL against the model"""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.doubler import Doubler

CLOCK_NS = 25
COMPARATOR_DELAY_NS = 2
HOLD_CHECK_CYCLES = 3


class Preamps:
    """Auto-zero state of both preamps and the decisions that the comparators latch."""

    def __init__(self, model, rng):
        self.model = model
        self.rng = rng
        self.mode = None
        self.stored = None
        # each learning test read: the stored code and the code read against it
        self.tests = []

    def fire(self, det_en, az, azl, code):
        # Nothing is stored while the detector is off, and a preamp in auto-zero gives no information
        if not det_en:
            self.mode = None
            return None
        if az or azl:
            self.mode = "live" if azl else "parked"
            self.stored = code
            return self.rng.randint(0, 1), self.rng.randint(0, 1)
        if self.mode == "parked":
            return self.model.decisions(*code)
        if self.mode == "live":
            self.tests.append([list(self.stored), list(code)])
            return self.model.learning_test(self.stored, code)
        return self.rng.randint(0, 1), self.rng.randint(0, 1)


async def comparators(dut, preamps):
    # Fire on each falling edge with the code applied at the rising edge before it, and hold to the next
    while True:
        await FallingEdge(dut.clk)
        code = (int(dut.gain.value), int(dut.phase.value))
        decision = preamps.fire(int(dut.det_en.value), int(dut.az.value), int(dut.azl.value), code)
        if decision is not None:
            await Timer(COMPARATOR_DELAY_NS, unit="ns")
            dut.cmp_i.value = int(decision[0])
            dut.cmp_q.value = int(decision[1])


def check_cleared(dut, where):
    if (int(dut.done.value) or int(dut.det_en.value) or int(dut.az.value) or int(dut.azl.value)
            or int(dut.gain.value) != 128 or int(dut.phase.value) != 64):
        raise AssertionError(f"outputs not cleared {where}")


async def run_case(dut, model, rng, first, cycle_limit):
    # Clear the logic, or power up with en already high on the first case
    dut.cmp_i.value = rng.randint(0, 1)
    dut.cmp_q.value = rng.randint(0, 1)
    dut.por_n.value = 0
    dut.en.value = 1 if first else 0
    for _ in range(rng.randint(2, 4)):
        await FallingEdge(dut.clk)
    if not first:
        dut.por_n.value = 1
    await FallingEdge(dut.clk)
    check_cleared(dut, "during the clear")

    # Release the clear at a random phase of the clock and count rising edges from there
    preamps = Preamps(model, rng)
    task = cocotb.start_soon(comparators(dut, preamps))
    await RisingEdge(dut.clk)
    phase_ps = rng.randint(100, CLOCK_NS * 1000 - 100)
    await Timer(phase_ps, unit="ps")
    if first:
        dut.por_n.value = 1
    else:
        dut.en.value = 1

    cycles = 0
    az_cycles = 0
    azl_cycles = 0
    done = False
    while cycles < cycle_limit:
        await RisingEdge(dut.clk)
        await ReadOnly()
        cycles += 1
        az_cycles += int(dut.az.value)
        azl_cycles += int(dut.azl.value)
        if int(dut.done.value):
            done = True
            break
    result = {"gain": int(dut.gain.value), "phase": int(dut.phase.value), "cycles": cycles, "done": done,
              "det_en": int(dut.det_en.value), "az_cycles": az_cycles, "azl_cycles": azl_cycles,
              "en_phase_ns": phase_ps / 1000, "tests": preamps.tests}

    # Check that the code and the detector stay put once DONE is high
    held = done
    for _ in range(HOLD_CHECK_CYCLES if done else 0):
        await RisingEdge(dut.clk)
        await ReadOnly()
        held = held and (int(dut.done.value) == 1 and int(dut.det_en.value) == 0 and int(dut.az.value) == 0
                         and int(dut.azl.value) == 0 and int(dut.gain.value) == result["gain"]
                         and int(dut.phase.value) == result["phase"])
    result["held"] = held
    task.cancel()
    await FallingEdge(dut.clk)
    return result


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
