# ---------------------------------------------------------------------------
# logic_bench.py    cocotb cases of mekquadsigma_logic against the model
# ---------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from cases import cases, latency

PERIOD_NS = 200
BIT_DELAY_NS = 10          # bits change just after the strobe, as on the chip
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")
CASES = cases()


def record(name, checked, failures, notes):
    with open(RESULTS, "a", encoding="ascii") as handle:
        handle.write(json.dumps({"case": name, "checked": checked, "failures": failures,
                                 "notes": notes[:20]}) + "\n")


def drive_offsets(dut, offsets):
    for channel, word in enumerate(offsets):
        getattr(dut, f"offset{channel}").value = int(word)


def bits_of(segment, cycle):
    if cycle >= segment.clocks:
        return 0
    return int(sum(int(segment.bits[channel, cycle]) << channel for channel in range(4)))


def signed(handle, width):
    value = handle.value
    if not value.is_resolvable:
        return None
    number = int(value)
    return number - (1 << width) if number >> (width - 1) else number


async def run_case(dut, name, segments):
    """Feed the segments one after another and compare every DVALID word.

    Each segment but the last ends with a mode change: OSR_SEL moves in its
    last cycle, the next cycle restarts both counters, and the cycle after
    that is cycle 0 of the next segment.
    """
    failures = 0
    checked = 0
    notes = []

    def fail(text):
        nonlocal failures
        failures += 1
        notes.append(text)

    dut.rst_n.value = 0
    dut.bits.value = 0
    dut.osr_sel.value = segments[0].osr_sel
    drive_offsets(dut, segments[0].offsets)
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk)
    await Timer(PERIOD_NS // 2 + 20, unit="ns")
    dut.rst_n.value = 1

    for index, segment in enumerate(segments):
        last = index == len(segments) - 1
        if not last and segments[index + 1].osr_sel == segment.osr_sel:
            raise ValueError(f"{name}: segments {index} and {index + 1} share a mode")
        expected = dict(segment.expected(last))
        rows = segment.rows()
        cycles = segment.clocks + (latency(segment.osr) if last else 1)
        seen = 0

        for cycle in range(cycles):
            await RisingEdge(dut.clk)
            await ReadOnly()

            valid = dut.dvalid.value
            if not valid.is_resolvable:
                fail(f"segment {index} edge {cycle}: DVALID unknown")
            elif int(valid):
                checked += 1
                code = signed(dut.dout, 20)
                if cycle not in expected:
                    fail(f"segment {index} edge {cycle}: DVALID with no reference output")
                else:
                    seen += 1
                    if code is None:
                        fail(f"segment {index} edge {cycle}: DOUT unknown")
                    elif code != expected[cycle]:
                        fail(f"segment {index} edge {cycle}: DOUT {code}, reference {expected[cycle]}")

            if cycle < segment.clocks:
                h = dut.h.value
                if not h.is_resolvable or int(h) != int(rows[cycle]):
                    fail(f"segment {index} cycle {cycle}: h {h}, row {int(rows[cycle]):04b}")

            await Timer(BIT_DELAY_NS, unit="ns")
            dut.bits.value = bits_of(segment, cycle)
            if not last and cycle == segment.clocks - 1:
                dut.osr_sel.value = segments[index + 1].osr_sel
                drive_offsets(dut, segments[index + 1].offsets)

        missing = len(expected) - seen
        if missing > 0:
            fail(f"segment {index}: {missing} reference outputs never strobed")
        if not expected:
            fail(f"segment {index}: no reference outputs to compare")

    record(name, checked, failures, notes)


def make_test(name):
    async def body(dut):
        await run_case(dut, name, CASES[name])
    body.__name__ = f"case_{name}"
    body.__qualname__ = body.__name__
    return cocotb.test(body)


for _name in CASES:
    globals()[f"case_{_name}"] = make_test(_name)
