# Reset test: no output may be unknown after reset

import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

RTL_TOP = Path(__file__).resolve().parent.parent / "rtl" / "nervelane_ctrl.sv"


def output_names():
    text = RTL_TOP.read_text()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\]\s*)*(\w+)", text, re.MULTILINE)
    if not names:
        raise RuntimeError("no outputs found in nervelane_ctrl")
    return names


def unknown_outputs(dut, names):
    return [name for name in names if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset_outputs(dut):
    names = output_names()
    dut._log.info("checking %d outputs of nervelane_ctrl", len(names))

    # Read clock absent, so clk_rx never runs and only asynchronous resets act
    dut.rck_present.value = 0
    dut.rst_n.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk_core)
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.clk_core)
    await ReadOnly()
    stopped = unknown_outputs(dut, names)
    dut._log.info("unknown with clk_rx stopped: %s", stopped or "none")

    # Clocks running, a few microseconds on
    await Timer(1, "ns")
    dut.rck_present.value = 1
    await Timer(3, "us")
    await ReadOnly()
    running = unknown_outputs(dut, names)
    dut._log.info("unknown with clocks running: %s", running or "none")

    unknown = sorted(set(stopped) | set(running))
    with open(os.environ["RESET_LOG"], "w") as handle:
        json.dump({"outputs": len(names), "unknown": unknown}, handle)
