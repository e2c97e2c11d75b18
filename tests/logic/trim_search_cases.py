"""whitap_trim_calibration alone against whitap.trim_search, on every decision sequence the search can meet."""

import itertools

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from whitap.trim_search import BALANCED, EARLY, LATE, decision_sequences, replay

# spc_out with spc_swap 0, then with spc_swap 1
READINGS = {LATE: [(1, 0)], EARLY: [(0, 1)], BALANCED: [(0, 0), (1, 1)]}

# two comparator cycles of 18 logic cycles a decision, three decisions at most, and room
CYCLE_LIMIT = 200


def reading_sequences():
    """(decisions, spc_out readings in strobe order) for every way the comparator can give them."""
    for decisions in decision_sequences():
        for pairs in itertools.product(*(READINGS[answer] for answer in decisions)):
            yield decisions, [reading for pair in pairs for reading in pair]


async def restart(dut):
    """clear for two cycles, then run from IDLE."""
    await FallingEdge(dut.clk)
    dut.run.value = 0
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    dut.run.value = 1


async def search(dut, readings):
    """Feed the readings at each strobe; return what the module did."""
    strobes = []
    pending = list(readings)
    strobe_was = 0
    for _ in range(CYCLE_LIMIT):
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        strobe = int(dut.spc_strobe.value)
        if strobe and not strobe_was:
            strobes.append((int(dut.spc_swap.value), int(dut.setting.value.to_signed())))
            dut.spc_out.value = pending.pop(0) if pending else 0
        strobe_was = strobe
        if int(dut.finished.value):
            break
    return {"strobes": strobes, "finished": int(dut.finished.value), "setting": int(dut.setting.value.to_signed()),
            "done": int(dut.done.value), "fail": int(dut.fail.value)}


async def start(dut):
    dut.rst_n.value = 0
    dut.clear.value = 0
    dut.run.value = 0
    dut.spc_out.value = 0
    Clock(dut.clk, 10, unit="ns").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@cocotb.test()
async def every_sequence(dut):
    await start(dut)
    mismatches = []
    count = 0
    for decisions, readings in reading_sequences():
        count += 1
        await restart(dut)
        found = await search(dut, readings)
        expected = replay(decisions)
        swaps = [swap for swap, _ in found["strobes"]]
        settings = [setting for _, setting in found["strobes"]]
        wanted = {"swaps": [0, 1] * len(decisions),
                  "settings": [setting for setting, _ in expected.tried for _ in range(2)],
                  "finished": 1, "setting": expected.setting, "done": int(expected.done), "fail": int(expected.fail)}
        got = {"swaps": swaps, "settings": settings, "finished": found["finished"], "setting": found["setting"],
               "done": found["done"], "fail": found["fail"]}
        if got != wanted:
            mismatches.append(f"{decisions} read as {readings}: RTL {got}, Python {wanted}")
    dut._log.info("%d reading sequences over %d decision sequences", count, len(decision_sequences()))
    assert count >= len(decision_sequences())
    assert not mismatches, "; ".join(mismatches[:4]) + f" ({len(mismatches)} in all)"


@cocotb.test()
async def abort_restores_the_last_result(dut):
    await start(dut)

    # a finished search: early at 0 and at 2, balanced at 3
    await restart(dut)
    finished = await search(dut, [0, 1, 0, 1, 1, 1])
    assert (finished["setting"], finished["done"], finished["fail"]) == (3, 1, 0), finished

    # a new search cut short after its first decision moved the setting
    await FallingEdge(dut.clk)
    dut.run.value = 0
    await FallingEdge(dut.clk)
    dut.run.value = 1
    pending = [1, 0]
    strobe_was = 0
    for _ in range(CYCLE_LIMIT):
        await FallingEdge(dut.clk)
        strobe = int(dut.spc_strobe.value)
        if strobe and not strobe_was:
            dut.spc_out.value = pending.pop(0) if pending else 0
        strobe_was = strobe
        if int(dut.setting.value.to_signed()) == -2:
            break
    assert int(dut.setting.value.to_signed()) == -2 and not int(dut.done.value)
    dut.run.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert (int(dut.setting.value.to_signed()), int(dut.done.value), int(dut.fail.value)) == (3, 1, 0)
    assert int(dut.spc_rst.value) == 1 and int(dut.spc_swap.value) == 0
