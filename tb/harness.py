# Shared steps of the logic testbenches

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant as plant_model

ADDRESS_VREF = 0
ADDRESS_H1 = 1
ADDRESS_SEL_REF = 2
ADDRESS_DBI = 3
ADDRESS_TRIM_SPAN = 4
ADDRESS_ZQ_INTERVAL = 5
ADDRESS_PHASE_SPAN = 8
ADDRESS_PHASE_DELAY = 16
ADDRESS_TRIM_DELAY = 32

STATUS_BITS = ("zq_done", "zq_fail", "lock", "lock_fail", "duty_fail",
               "train_done", "train_fail")


async def reset(dut, cycles=8):
    dut.rst_n.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.clk_core)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk_core)


async def write_register(dut, address, value):
    await RisingEdge(dut.clk_core)
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await RisingEdge(dut.clk_core)
    dut.reg_write.value = 0


async def program(dut, data):
    """Load the plant's read codes and the trim span from its clock-path table."""
    read = data["read"]
    await write_register(dut, ADDRESS_VREF, int(read["vref_code"]))
    await write_register(dut, ADDRESS_H1, int(read["h1_code"]))
    await write_register(dut, ADDRESS_SEL_REF, int(read["sel_ref_code"]))
    for phase, span in enumerate(plant_model.trim_span(data)):
        await write_register(dut, ADDRESS_PHASE_SPAN + phase, span)
    phase_delay, trim_delay = plant_model.delay_registers(data)
    for phase, delay in enumerate(phase_delay):
        await write_register(dut, ADDRESS_PHASE_DELAY + phase, delay)
    for trim, delay in enumerate(trim_delay):
        await write_register(dut, ADDRESS_TRIM_DELAY + trim, delay)


async def start(dut, data, skews=None, program_registers=True):
    plant = plant_model.Plant(data, dut, skews)
    plant.start()
    await reset(dut)
    if program_registers:
        await program(dut, data)
    return plant


async def wait_for(dut, condition, limit_us, step_ns=250):
    """Poll a condition in fixed steps; return the microseconds taken, or None."""
    steps = int(limit_us * 1000 / step_ns)
    for index in range(steps):
        await Timer(step_ns, "ns")
        await ReadOnly()
        if condition():
            await Timer(1, "ns")
            return (index + 1) * step_ns / 1000.0
    await Timer(1, "ns")
    return None


def bit(signal):
    value = signal.value
    return int(value) if value.is_resolvable else -1


def pin_field(signal, pin, width):
    return (int(signal.value) >> (width * pin)) & ((1 << width) - 1)


def finished(dut):
    return bit(dut.align_done) == 1 or bit(dut.lock_fail) == 1


def span_registers(dut):
    value = int(dut.dut.registers.trim_span.value)
    return [(value >> (5 * phase)) & 31 for phase in range(8)]


def delay_registers(dut):
    phases = int(dut.dut.registers.phase_delay.value)
    trims = int(dut.dut.registers.trim_delay.value)
    return ([(phases >> (10 * phase)) & 1023 for phase in range(8)],
            [(trims >> (10 * trim)) & 1023 for trim in range(16)])


def held_codes(dut):
    """Codes the DLL loops hold between their own strobes (the mean of each pair)."""
    loops = dut.dut.control.dll
    return {"dll_code": int(loops.phase_mean.value), "rck_duty": int(loops.rx_mean.value),
            "balance": int(loops.balance_mean.value)}


def codes(dut, pin=0):
    result = {
        "pd_code": int(dut.pd_code.value),
        "pu_code": int(dut.pu_code.value),
        **held_codes(dut),
        "phase": pin_field(dut.phase, pin, 3),
        "trim": pin_field(dut.trim, pin, 4),
        "sel_hi": int(dut.sel_hi.value),
        "sel_lo": int(dut.sel_lo.value),
        "sel_ref": int(dut.sel_ref.value),
    }
    for name in STATUS_BITS:
        result[name] = bit(getattr(dut, name))
    return result


class Checks:
    """Named pass or fail results of one case, appended to the bench's log."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.path = os.environ.get("CHECK_LOG")
        self.failures = 0
        self._write({"case": case, "event": "start"})

    def _write(self, record):
        if self.path:
            with open(self.path, "a") as handle:
                handle.write(json.dumps(record) + "\n")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        if not passed:
            self.failures += 1
        self._write({"case": self.case, "check": name, "pass": passed, "detail": str(detail)})
        self.dut._log.info("%s %s.%s %s", "pass" if passed else "FAIL", self.case, name, detail)
        return passed

    def note(self, text):
        self._write({"case": self.case, "note": str(text)})
        self.dut._log.info("note %s: %s", self.case, text)

    def end(self):
        self._write({"case": self.case, "event": "end", "failures": self.failures})


class Monitor:
    """Watch the sequencer: training checks, code wraps and step order."""

    RECORD = 4
    CHANGE = 1

    def __init__(self, dut):
        self.dut = dut
        self.records = []
        self.training_starts = []
        self.wraps = []
        self.dbi_in_training = 0
        self.events = []
        self.running = True
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        train = dut.dut.control.train
        previous_state = None
        previous_codes = None
        previous_lock = None
        previous_rx_reset = None
        previous_active = None
        # The loops' own crossing registers, since an output switches between a pair's two crossings
        loops = dut.dut.control.dll
        widths = {"phase_a": 511, "phase_b": 511, "rx_a": 63, "rx_b": 63, "balance_a": 31, "balance_b": 31,
                  "zq_pu_code": 63, "zq_pd_code": 63}
        sources = {name: getattr(loops, name) for name in widths if not name.startswith("zq")}
        sources.update({name: getattr(dut, name) for name in widths if name.startswith("zq")})
        while self.running:
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            now = get_sim_time("ns")
            if not dut.dut.control.train.state.value.is_resolvable:
                continue
            state = int(train.state.value)
            if state == self.RECORD:
                self.records.append((int(train.setting.value), int(train.check_pass.value)))
            if state == self.CHANGE and previous_state in (0, 10):
                self.training_starts.append(now)
                self.events.append((now, "train"))
            if bit(dut.dut.training) == 1 and bit(dut.dbi_active) != 0:
                self.dbi_in_training += 1
            codes = {name: int(handle.value) for name, handle in sources.items()}
            if previous_codes:
                for name, top in widths.items():
                    before, after = previous_codes[name], codes[name]
                    if (before == top and after == 0) or (before == 0 and after == top):
                        self.wraps.append((now, name, before, after))
            active = bit(dut.clock_active)
            if active != previous_active:
                self.events.append((now, "active" if active == 1 else "inactive"))
            previous_active = active
            lock = bit(dut.lock)
            if lock != previous_lock:
                self.events.append((now, "lock" if lock == 1 else "unlock"))
            rx_reset = bit(dut.deser_rst_n)
            if rx_reset == 0 and previous_rx_reset == 1:
                self.events.append((now, "deser_reset"))
            previous_rx_reset = rx_reset
            previous_lock = lock
            previous_codes = codes
            previous_state = state

    def first(self, kind, after=0.0):
        for time, name in self.events:
            if name == kind and time >= after:
                return time
        return None
