# Analog slice closed around the logic

import json
import math

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

UI_PS = 500.0
PERIOD_PS = 1000.0
PHASES = 8
TRIMS = 16
PINS = 9
DECISION_DELAY_NS = 1
SPAN_TOLERANCE_PS = 0.01


def load(path):
    with open(path) as handle:
        data = json.load(handle)
    check(data)
    return data


def check(data):
    """Raise ValueError unless the plant follows the file schema."""
    try:
        zq = data["zq"]
        dll = data["dll"]
        read = data["read"]
        tables = {
            "zq.pullup_ohm": (zq["pullup_ohm"], 64),
            "zq.pulldown_ohm": (zq["pulldown_ohm"], 64),
            "dll.stage_delay_ps": (dll["stage_delay_ps"], 512),
            "read.insertion_ps": (read["insertion_ps"], PHASES),
        }
        for name, (values, length) in tables.items():
            if len(values) != length:
                raise ValueError(f"{name} has {len(values)} entries, not {length}")
        for row in read["insertion_ps"]:
            if len(row) != TRIMS:
                raise ValueError("read.insertion_ps rows need 16 trim codes")
        numbers = [float(zq["reference_ohm"]), float(zq["offset_mv"]), float(data["vdd"]),
                   float(dll["detector_offset_ps"]), float(dll["duty_offset_ps"])]
        for law in ("ckd225_duty_ps", "ckd0_duty_ps"):
            numbers += [float(dll[law]["at_mid"]), float(dll[law]["per_code"])]
        for start, end in read["eye_open_ps"]:
            numbers += [float(start), float(end)]
        for key in ("vref_code", "h1_code", "sel_ref_code"):
            int(read[key])
    except (KeyError, TypeError) as error:
        raise ValueError(f"plant file is missing or garbles {error}") from error
    if any(math.isnan(value) for value in numbers):
        raise ValueError("plant file holds NaN")


def trim_span(data):
    """Trim codes of each phase that fall before the next phase's trim 0, from the clock path's delay table."""
    insertion = data["read"]["insertion_ps"]
    spans = []
    for phase in range(PHASES):
        row = insertion[phase]
        if row[1] <= row[0]:
            raise ValueError(f"clock trim delay does not rise with its code at phase {phase}")
        next_start = row[0] + (insertion[(phase + 1) % PHASES][0] - row[0]) % PERIOD_PS
        span = 1
        # Stop where the trim stops moving later or reaches the next phase
        for trim in range(1, TRIMS):
            if row[trim] <= row[trim - 1] or row[trim] >= next_start - SPAN_TOLERANCE_PS:
                break
            span = trim + 1
        spans.append(span)
    return spans


def delay_registers(data):
    """Phase and trim delays in whole ps for the training registers, from the clock path's delay table.

    Each phase's delay is its trim 0 instant after phase 0's, folded into one clock period.
    The trim delays are the mean over the phases, because clock_trim follows phase_select.
    """
    insertion = data["read"]["insertion_ps"]
    phase_delay = [round((insertion[phase][0] - insertion[0][0]) % PERIOD_PS) % round(PERIOD_PS)
                   for phase in range(PHASES)]
    trim_delay = []
    for trim in range(TRIMS):
        mean = sum(row[trim] - row[0] for row in insertion) / PHASES
        trim_delay.append(min(max(round(mean), 0), round(PERIOD_PS) - 1))
    return phase_delay, trim_delay


def trim_step_ps(data):
    """Mean trim step over the codes that training sweeps."""
    insertion = data["read"]["insertion_ps"]
    steps = [(row[span - 1] - row[0]) / (span - 1)
             for row, span in zip(insertion, trim_span(data)) if span > 1]
    if not steps:
        raise ValueError("no phase sweeps more than one trim code")
    return sum(steps) / len(steps)


def folded(value):
    return value % UI_PS


def eye_open(data, instant):
    """True when the instant, folded into one UI, lies inside an open interval."""
    for start, end in data["read"]["eye_open_ps"]:
        if end - start >= UI_PS:
            return True
        offset = (instant - start) % UI_PS
        if 0 < offset < end - start:
            return True
    return False


def eye_centre(data, instant):
    """Centre of the open interval nearest the instant, in the instant's own UI."""
    best = None
    for start, end in data["read"]["eye_open_ps"]:
        centre = 0.5 * (start + end)
        error = (instant - centre + UI_PS / 2) % UI_PS - UI_PS / 2
        if best is None or abs(error) < abs(best):
            best = error
    return best


def sweep_settings(spans):
    return [(phase, trim) for phase in range(PHASES) for trim in range(spans[phase])]


def instant(data, phase, trim, skew=0.0):
    return data["read"]["insertion_ps"][phase][trim] + skew


class Plant:
    """Comparator, detector and read-data models of one plant file."""

    def __init__(self, data, dut, skews=None):
        self.data = data
        self.dut = dut
        self.skews = list(skews) if skews else [0.0] * PINS
        self.clock_present = True
        self.zq_open = False
        self.rck_duty_to_ckd0 = float(data["dll"].get("ckd0_per_rck_code", 0.0))
        self.strobes = {"zq": 0, "phase": 0, "duty": 0}
        self.zq_disabled_strobes = 0
        self.zq_enable_lead_ns = None
        self.zq_enabled_at_ns = None
        self.good_override = None

    # ZQ comparator, raw decision
    def zq_raw(self, step, swap, pu_code, pd_code, enabled=True):
        zq = self.data["zq"]
        vdd = float(self.data["vdd"])
        pullup = zq["pullup_ohm"][pu_code]
        if step == 0:
            lower = 1e12 if self.zq_open else zq["reference_ohm"]
        else:
            lower = zq["pulldown_ohm"][pd_code]
        node = vdd * lower / (lower + pullup)

        # A disabled replica leaves the compared node at VSS and the divider at VDD
        if not enabled:
            node = 0.0
        signal_mv = (node - vdd / 2) * 1000.0
        if swap:
            signal_mv = -signal_mv
        return int(signal_mv + zq["offset_mv"] > 0)

    # Phase detector, raw decision
    def phase_raw(self, code, swap):
        dll = self.data["dll"]
        if self.clock_present:
            error = dll["stage_delay_ps"][code] - PERIOD_PS / 8
        else:
            error = 1e3
        if swap:
            error = -error
        return int(error + dll["detector_offset_ps"] > 0)

    def duty_error(self, tap_sel, rck_code, balance_code):
        dll = self.data["dll"]
        if tap_sel:
            law = dll["ckd225_duty_ps"]
            return law["at_mid"] + law["per_code"] * (rck_code - 32)
        law = dll["ckd0_duty_ps"]
        return (law["at_mid"] + law["per_code"] * (balance_code - 16)
                + self.rck_duty_to_ckd0 * (rck_code - 32))

    # Duty detector, raw decision
    def duty_raw(self, tap_sel, swap, rck_code, balance_code):
        dll = self.data["dll"]
        if self.clock_present:
            error = self.duty_error(tap_sel, rck_code, balance_code)
        else:
            error = 1e3
        if swap:
            error = -error
        return int(error + dll["duty_offset_ps"] > 0)

    def pin_good(self, pin, phase, trim):
        if self.good_override is not None:
            return self.good_override(pin, phase, trim)
        return eye_open(self.data, instant(self.data, phase, trim, self.skews[pin]))

    def update_good(self):
        if not (self.dut.phase.value.is_resolvable and self.dut.trim.value.is_resolvable):
            self.dut.good.value = 0
            return
        phases = int(self.dut.phase.value)
        trims = int(self.dut.trim.value)
        mask = 0
        for pin in range(PINS):
            phase = (phases >> (3 * pin)) & 7
            trim = (trims >> (4 * pin)) & 15
            if self.pin_good(pin, phase, trim):
                mask |= 1 << pin
        self.dut.good.value = mask

    async def serve_zq(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_strobe)
            self.strobes["zq"] += 1
            enabled = dut.zq_en.value.is_resolvable and int(dut.zq_en.value) == 1
            if not enabled:
                self.zq_disabled_strobes += 1
            elif self.zq_enabled_at_ns is not None:
                lead = get_sim_time("ns") - self.zq_enabled_at_ns
                self.zq_enable_lead_ns = lead if self.zq_enable_lead_ns is None else min(lead, self.zq_enable_lead_ns)
            raw = self.zq_raw(int(dut.zq_step.value), int(dut.zq_swap.value),
                              int(dut.zq_pu_code.value), int(dut.zq_pd_code.value), enabled)
            await Timer(DECISION_DELAY_NS, "ns")
            dut.zq_decision.value = raw

    async def watch_zq_enable(self):
        while True:
            await RisingEdge(self.dut.zq_en)
            self.zq_enabled_at_ns = get_sim_time("ns")

    async def serve_phase(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.pd_strobe)
            self.strobes["phase"] += 1
            raw = self.phase_raw(int(dut.dll_code.value), int(dut.pd_swap.value))
            await Timer(DECISION_DELAY_NS, "ns")
            dut.pd_up.value = raw

    async def serve_duty(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dd_strobe)
            self.strobes["duty"] += 1
            raw = self.duty_raw(int(dut.dd_tap_sel.value), int(dut.dd_swap.value),
                                int(dut.rck_duty.value), int(dut.balance.value))
            await Timer(DECISION_DELAY_NS, "ns")
            dut.dd_high.value = raw

    async def serve_read(self):
        dut = self.dut
        self.update_good()
        while True:
            await First(dut.phase.value_change, dut.trim.value_change)
            self.update_good()

    def set_clock(self, present, half_period_ps=4000):
        self.clock_present = present
        self.dut.rck_present.value = int(present)
        self.dut.ck_div_half_ps.value = int(half_period_ps)

    def start(self):
        for routine in (self.serve_zq, self.watch_zq_enable, self.serve_phase, self.serve_duty, self.serve_read):
            cocotb.start_soon(routine())


def nearest(values, target):
    return min(range(len(values)), key=lambda code: abs(values[code] - target))


def ideal_codes(data, pu_code=None, rck_code=None):
    """Offset-free codes nearest each crossing, for judging the loops."""
    zq = data["zq"]
    dll = data["dll"]
    pullup = nearest(zq["pullup_ohm"], zq["reference_ohm"])
    pulldown = nearest(zq["pulldown_ohm"], zq["pullup_ohm"][pullup if pu_code is None else pu_code])
    lock = nearest(dll["stage_delay_ps"], PERIOD_PS / 8)
    model = Plant(data, None)
    rck = min(range(64), key=lambda code: abs(model.duty_error(1, code, 16)))
    used_rck = rck if rck_code is None else rck_code
    balance = min(range(32), key=lambda code: abs(model.duty_error(0, used_rck, code)))
    return {"pu_code": pullup, "pd_code": pulldown, "dll_code": lock, "rck_duty": rck, "balance": balance}


def pair_crossings(data, pu_code=None, rck_code=None):
    """Crossing codes that each swap position finds with the plant's offsets, as (swap 0, swap 1)."""
    model = Plant(data, None)

    def crossing(codes, raises):
        found = [code for code in codes if raises(code)]
        return max(found) if found else 0

    def pair(codes, raises):
        return [crossing(codes, lambda code: raises(code, swap)) for swap in (0, 1)]

    def mean(values):
        return (values[0] + values[1] + 1) // 2

    pullup = pair(range(64), lambda code, swap: not model.zq_raw(0, swap, code, 32) ^ swap)
    used_pullup = mean(pullup) if pu_code is None else pu_code
    pulldown = pair(range(64), lambda code, swap: model.zq_raw(1, swap, used_pullup, code) ^ swap)
    rck = pair(range(64), lambda code, swap: not model.duty_raw(1, swap, code, 16) ^ swap)
    used_rck = mean(rck) if rck_code is None else rck_code
    balance = pair(range(32), lambda code, swap: not model.duty_raw(0, swap, used_rck, code) ^ swap)
    return {"pu_code": pullup, "pd_code": pulldown, "rck_duty": rck, "balance": balance}


def centring_error(data, phase, trim, skew=0.0):
    return eye_centre(data, instant(data, phase, trim, skew))
