# Logic bench cases closed around the plant

import glob
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
import plant as plant_model
import synthetic
from harness import bit, pin_field

KNOWN_WORD = 0x4D2E87F1
SEQUENCE_LIMIT_US = 300
CODE_TOLERANCE = {"pu_code": 1, "pd_code": 1, "dll_code": 2, "rck_duty": 1, "balance": 1}
ALL_PINS = (1 << plant_model.PINS) - 1
ZQ_SETTLE_NS = 80


def corner_plant(corner):
    """The model's plant file of the corner when one exists, else a synthetic one."""
    folder = os.environ.get("PLANT_FOLDER", "")
    if folder:
        matches = glob.glob(os.path.join(folder, "**", f"*plant*{corner}*.json"), recursive=True)
        # Prefer the file in the corner's own folder
        matches.sort(key=lambda path: (corner not in os.path.relpath(path, folder).split(os.sep)[:-1], path))
        if matches:
            return plant_model.load(matches[0]), matches[0]
    return synthetic.build(corner), f"synthetic {corner}"


async def bring_up(dut, data, skews=None, limit_us=SEQUENCE_LIMIT_US, before_reset=None):
    plant = plant_model.Plant(data, dut, skews)
    if before_reset:
        before_reset(plant)
    plant.start()
    await harness.reset(dut)
    await harness.program(dut, data)
    monitor = harness.Monitor(dut)
    taken = await harness.wait_for(dut, lambda: harness.finished(dut), limit_us)
    return plant, monitor, taken


async def restart(dut):
    """Hold the byte in reset again between the parts of one case."""
    await harness.reset(dut)


def check_zq_enable(checks, dut, plant):
    """Replica on at every comparison, far enough ahead of the first one, and off once ZQ is idle."""
    checks.check("zq_enabled_at_every_strobe", plant.strobes["zq"] > 0 and plant.zq_disabled_strobes == 0,
                 f"{plant.zq_disabled_strobes} of {plant.strobes['zq']} comparisons with zq_en low")
    lead = plant.zq_enable_lead_ns
    checks.check("zq_enable_lead", lead is not None and lead >= ZQ_SETTLE_NS,
                 f"first strobe {lead} ns after zq_en rises, {ZQ_SETTLE_NS} ns needed")
    checks.check("zq_disabled_when_idle", bit(dut.zq_en) == 0 and bit(dut.dut.control.zq_busy) == 0,
                 f"zq_en {bit(dut.zq_en)}")


def check_status(checks, dut, **expected):
    for name, value in expected.items():
        checks.check(name, bit(getattr(dut, name)) == value, f"{bit(getattr(dut, name))} expected {value}")


TOP_CODE = {"pu_code": 63, "pd_code": 63, "dll_code": 511, "rck_duty": 63, "balance": 31}
SAFE_CODE = {"pu_code": 32, "pd_code": 32, "dll_code": 256, "rck_duty": 32, "balance": 16}
TRIM_FAILS = {"pu_code": "zq_fail", "pd_code": "zq_fail", "rck_duty": "duty_fail", "balance": "duty_fail"}


def trimmable(data, pu_code=None, rck_code=None):
    """Codes whose two offset crossings both lie inside the range, so the loop must find them."""
    crossings = plant_model.pair_crossings(data, pu_code, rck_code)
    return {name: all(0 < code < TOP_CODE[name] for code in pair) for name, pair in crossings.items()}


def check_codes(checks, dut, data, names=tuple(CODE_TOLERANCE)):
    got = harness.codes(dut)
    ideal = plant_model.ideal_codes(data, got["pu_code"], got["rck_duty"])
    reachable = trimmable(data, got["pu_code"], got["rck_duty"])
    crossings = plant_model.pair_crossings(data, got["pu_code"], got["rck_duty"])
    for name in names:
        if name in TRIM_FAILS and not reachable[name]:
            # A crossing beyond the range must end as a reported failure on the safe code
            checks.note(f"{name}: a crossing of the swapped pair lies on or beyond the range ({crossings[name]})")
            checks.check(f"{name}_out_of_range_reported", got[name] == SAFE_CODE[name] and got[TRIM_FAILS[name]] == 1,
                         f"{name} {got[name]}, {TRIM_FAILS[name]} {got[TRIM_FAILS[name]]}")
            continue
        checks.check(f"{name}_at_crossing", abs(got[name] - ideal[name]) <= CODE_TOLERANCE[name],
                     f"{got[name]} against {ideal[name]} +- {CODE_TOLERANCE[name]}")
    return got, ideal


def check_centring(checks, dut, data, skews, label):
    limit = plant_model.trim_step_ps(data) / 2 + 5.0
    for pin in range(plant_model.PINS):
        phase = pin_field(dut.phase, pin, 3)
        trim = pin_field(dut.trim, pin, 4)
        error = plant_model.centring_error(data, phase, trim, skews[pin])
        checks.check(f"{label}_pin{pin}_centring", abs(error) <= limit,
                     f"phase {phase} trim {trim} error {error:+.1f} ps, limit {limit:.1f} ps")


def check_sweep(checks, monitor, plant, label):
    """Every training check must agree with the plant's own eye at that setting."""
    settings = plant_model.sweep_settings(plant_model.trim_span(plant.data))
    records = monitor.records[:len(settings)]
    checks.check(f"{label}_settings", len(records) == len(settings) and
                 [index for index, _ in records] == list(range(len(settings))),
                 f"{len(records)} checks for {len(settings)} settings in time order")
    wrong = 0
    for index, passes in records:
        phase, trim = settings[index]
        for pin in range(plant_model.PINS):
            expected = plant.pin_good(pin, phase, trim)
            if bool((passes >> pin) & 1) != expected:
                wrong += 1
    checks.check(f"{label}_check_results", wrong == 0, f"{wrong} pin checks disagree with the plant")


async def check_alignment(checks, dut, label):
    dut.force_known.value = 1
    await Timer(1, "us")
    aligned = 0
    for _ in range(4):
        await RisingEdge(dut.clk_core)
        await ReadOnly()
        words = int(dut.dut.rx_word.value)
        valid = int(dut.dut.rx_word_valid.value)
        for pin in range(plant_model.PINS):
            if (valid >> pin) & 1 and (words >> (32 * pin)) & 0xFFFFFFFF == KNOWN_WORD:
                aligned |= 1 << pin
    await Timer(1, "ns")
    dut.force_known.value = 0
    checks.check(f"{label}_words_aligned", aligned == ALL_PINS, f"aligned pins {aligned:03x}")


async def check_dbi_encoder(checks, dut):
    """Beats with five or more zeros go out inverted with DBI low."""
    beats = [(1 << (beat % 9)) - 1 for beat in range(32)]
    lanes = [0] * 8
    for beat, ones in enumerate(beats):
        for lane in range(8):
            if (ones >> lane) & 1:
                lanes[lane] |= 1 << beat
    dut.tx_data.value = sum(word << (32 * lane) for lane, word in enumerate(lanes))
    stream = []
    for _ in range(40):
        await RisingEdge(dut.clk_tx)
        await ReadOnly()
        value = int(dut.tx_byte.value)
        stream.append(value)
    await Timer(1, "ns")
    wrong = 0
    found = False
    for start in range(len(stream) - 4):
        bits = [[(stream[start + beat // 8] >> (8 * pin + beat % 8)) & 1 for pin in range(9)]
                for beat in range(32)]
        if all(bits[beat][8] == (0 if bin(beats[beat]).count("1") < 4 else 1) for beat in range(32)):
            found = True
            for beat in range(32):
                inverted = bits[beat][8] == 0
                for lane in range(8):
                    sent = (beats[beat] >> lane) & 1
                    if bits[beat][lane] != (sent ^ inverted):
                        wrong += 1
            break
    checks.check("dbi_encoder", found and wrong == 0, f"word found {found}, {wrong} wrong lane bits")
    dut.tx_data.value = 0


@cocotb.test()
async def bringup(dut):
    """Bring-up at the three corners, with alignment and DBI-DC checks."""
    for corner in ("typical", "slow", "fast"):
        checks = harness.Checks(dut, f"bringup_{corner}")
        data, source = corner_plant(corner)
        checks.note(f"plant {source}")
        plant, monitor, taken = await bring_up(dut, data)
        checks.check("sequence_finished", taken is not None, f"{taken} us")
        got = harness.codes(dut)
        reachable = trimmable(data, got["pu_code"], got["rck_duty"])
        check_status(checks, dut, zq_done=1, zq_fail=int(not (reachable["pu_code"] and reachable["pd_code"])),
                     lock=1, lock_fail=0, duty_fail=int(not (reachable["rck_duty"] and reachable["balance"])),
                     train_done=1, train_fail=0, align_done=1, align_fail=0)
        await Timer(200, "ns")
        check_status(checks, dut, read_ready=1)
        got, ideal = check_codes(checks, dut, data)
        checks.note(f"codes {got}")
        check_sweep(checks, monitor, plant, "sweep")
        check_centring(checks, dut, data, [0.0] * plant_model.PINS, "eye")
        await check_alignment(checks, dut, "after_training")
        checks.check("dbi_off_in_training", monitor.dbi_in_training == 0,
                     f"{monitor.dbi_in_training} training cycles with DBI-DC on")
        checks.check("dbi_on_by_default", bit(dut.dbi_active) == 1, f"dbi_active {bit(dut.dbi_active)}")
        checks.check("no_code_wraps", not monitor.wraps, f"{monitor.wraps[:3]}")
        check_zq_enable(checks, dut, plant)
        if corner == "typical":
            await check_dbi_encoder(checks, dut)
        monitor.running = False
        checks.end()
        await restart(dut)


@cocotb.test()
async def zq_cannot_converge(dut):
    checks = harness.Checks(dut, "zq_cannot_converge")
    data = synthetic.build("typical")

    # Reference resistor missing
    plant = plant_model.Plant(data, dut)
    plant.zq_open = True
    plant.start()
    await harness.reset(dut)
    monitor = harness.Monitor(dut)
    await harness.wait_for(dut, lambda: bit(dut.zq_done) == 1, 20)
    check_status(checks, dut, zq_done=1, zq_fail=1)
    checks.check("reference_open_safe_codes", int(dut.pu_code.value) == 32 and int(dut.pd_code.value) == 32,
                 f"pu {int(dut.pu_code.value)} pd {int(dut.pd_code.value)}")
    checks.check("comparisons_bounded", plant.strobes["zq"] <= 24, f"{plant.strobes['zq']} comparisons")
    check_zq_enable(checks, dut, plant)
    taken = await harness.wait_for(dut, lambda: bit(dut.lock) == 1, 80)
    checks.check("lock_after_zq_fail", taken is not None, f"{taken} us")
    monitor.running = False

    # Pull-down legs too weak for the pull-up
    await restart(dut)
    plant.zq_open = False
    data["zq"]["pulldown_ohm"] = [10.0 * value for value in data["zq"]["pulldown_ohm"]]
    await harness.wait_for(dut, lambda: bit(dut.zq_done) == 1, 20)
    check_status(checks, dut, zq_fail=1)
    checks.check("pulldown_rail_safe_codes", int(dut.pu_code.value) == 32 and int(dut.pd_code.value) == 32,
                 f"pu {int(dut.pu_code.value)} pd {int(dut.pd_code.value)}")
    checks.end()
    await restart(dut)


@cocotb.test()
async def read_clock_absent(dut):
    checks = harness.Checks(dut, "read_clock_absent")
    data = synthetic.build("typical")
    plant = plant_model.Plant(data, dut)
    plant.set_clock(False)
    plant.start()
    await harness.reset(dut)
    monitor = harness.Monitor(dut)
    taken = await harness.wait_for(dut, lambda: bit(dut.lock_fail) == 1, 120)
    checks.check("lock_times_out", taken is not None, f"lock_fail after {taken} us")
    check_status(checks, dut, lock=0, lock_fail=1, duty_fail=1, train_done=0, read_ready=0, clock_active=0)
    held = harness.held_codes(dut)
    checks.check("safe_codes", held == {"dll_code": 256, "rck_duty": 32, "balance": 16}, f"{held}")
    checks.check("phase_decisions_bounded", plant.strobes["phase"] <= 2 * (9 + 6 + 64),
                 f"{plant.strobes['phase']} phase strobes")
    checks.check("no_training", not monitor.training_starts, f"{len(monitor.training_starts)} starts")
    checks.check("no_code_wraps", not monitor.wraps, f"{monitor.wraps[:3]}")

    # The clock appears later
    plant.set_clock(True)
    taken = await harness.wait_for(dut, lambda: bit(dut.read_ready) == 1, SEQUENCE_LIMIT_US)
    checks.check("recovers_when_clock_appears", taken is not None, f"read_ready after {taken} us")
    monitor.running = False
    checks.end()
    await restart(dut)
    plant.set_clock(True)


@cocotb.test()
async def clock_stop_and_return(dut):
    checks = harness.Checks(dut, "clock_stop_and_return")
    data = synthetic.build("typical")
    plant, monitor, taken = await bring_up(dut, data)
    await Timer(200, "ns")
    check_status(checks, dut, read_ready=1)

    # Stop the read clock after lock
    plant.set_clock(False)
    stop = get_sim_time("ns")
    await Timer(1, "us")
    unlock = monitor.first("unlock", stop)
    checks.check("lock_drops", unlock is not None and unlock - stop <= 500, f"after {None if unlock is None else unlock - stop} ns")
    check_status(checks, dut, lock=0, read_ready=0)
    held = harness.held_codes(dut)
    strobes = sum(plant.strobes.values())
    await Timer(6, "us")
    checks.check("tracking_frozen", harness.held_codes(dut) == held and sum(plant.strobes.values()) == strobes,
                 f"{harness.held_codes(dut)} against {held}, {sum(plant.strobes.values()) - strobes} strobes")

    # Bring it back
    plant.set_clock(True)
    back = get_sim_time("ns")
    taken = await harness.wait_for(dut, lambda: bit(dut.read_ready) == 1, SEQUENCE_LIMIT_US)
    checks.check("ready_again", taken is not None, f"read_ready {taken} us after the clock returned")
    relock = monitor.first("lock", back)
    reset = monitor.first("deser_reset", relock or back)
    retrain = [time for time in monitor.training_starts if time >= back]
    checks.check("relock_then_retrain", relock is not None and retrain and retrain[0] >= relock
                 and reset is not None and reset <= retrain[0] + 200,
                 f"lock {relock} ns, deserialiser reset {reset} ns, training {retrain[:1]} ns")
    check_status(checks, dut, align_done=1, align_fail=0, train_fail=0)
    await check_alignment(checks, dut, "realigned")

    # Lose the clock again in the middle of a training sweep
    plant.set_clock(False)
    await Timer(2, "us")
    plant.set_clock(True)
    back = get_sim_time("ns")
    await harness.wait_for(dut, lambda: any(time >= back for time in monitor.training_starts), 60)
    await Timer(5, "us")
    records = len(monitor.records)
    plant.set_clock(False)
    await Timer(3, "us")
    plant.set_clock(True)
    taken = await harness.wait_for(dut, lambda: bit(dut.read_ready) == 1, SEQUENCE_LIMIT_US)
    checks.check("ready_after_interrupted_training", taken is not None, f"{taken} us")
    count = sum(plant_model.trim_span(data))
    last = monitor.records[-count:]
    checks.check("interrupted_sweep_restarted", len(monitor.records) - records >= count
                 and [index for index, _ in last] == list(range(count)),
                 f"{len(monitor.records) - records} checks after the interruption")
    check_status(checks, dut, train_fail=0, align_fail=0)
    await check_alignment(checks, dut, "realigned_after_interruption")
    monitor.running = False
    checks.end()
    await restart(dut)


@cocotb.test()
async def irregular_clock(dut):
    checks = harness.Checks(dut, "irregular_clock")
    data = synthetic.build("typical")
    plant = plant_model.Plant(data, dut)
    plant.start()
    monitor = harness.Monitor(dut)

    # Half periods of ck_in over 8 in ps: 950 MHz, 1.02 GHz
    for label, half, wait_us in (("950MHz", 4211, 70), ("1020MHz", 3922, 30)):
        dut.ck_div_half_ps.value = half
        await harness.reset(dut)
        start = get_sim_time("ns")
        await Timer(wait_us, "us")
        checks.check(f"rejects_{label}", monitor.first("active", start) is None and bit(dut.lock) == 0,
                     f"active at {monitor.first('active', start)}")
        if label == "950MHz":
            checks.check("lock_times_out_without_activity", bit(dut.lock_fail) == 1,
                         f"lock_fail {bit(dut.lock_fail)} after {wait_us} us")

    # Bursts of the right frequency
    dut.ck_div_half_ps.value = 4000
    start = get_sim_time("ns")
    for _ in range(8):
        dut.rck_present.value = 0
        await Timer(1, "us")
        dut.rck_present.value = 1
        await Timer(3, "us")
    dut.rck_present.value = 0
    checks.check("rejects_bursts", monitor.first("active", start) is None, f"active at {monitor.first('active', start)}")

    # 1.004 GHz is accepted, and the lane comes up
    dut.ck_div_half_ps.value = 3984
    dut.rck_present.value = 1
    start = get_sim_time("ns")
    taken = await harness.wait_for(dut, lambda: bit(dut.read_ready) == 1, SEQUENCE_LIMIT_US)
    active = monitor.first("active", start)
    checks.check("accepts_1004MHz", active is not None and active - start <= 25000, f"active after {None if active is None else active - start} ns")
    checks.check("ready_after_steady_clock", taken is not None, f"{taken} us")
    dut.ck_div_half_ps.value = 4000
    monitor.running = False
    checks.end()
    await restart(dut)


@cocotb.test()
async def eye_through_phase_step(dut):
    """Trim spans of 1.04, 2 and 2.4 phase steps, the eye moved across one step by the pins' skews."""
    skews = [pin * 125.0 / plant_model.PINS for pin in range(plant_model.PINS)]
    for span_steps in (1.04, 2.0, 2.4):
        label = f"span_{span_steps:g}"
        checks = harness.Checks(dut, f"eye_through_phase_step_{label}")
        data = synthetic.build("slow", trim_steps=span_steps)
        plant, monitor, taken = await bring_up(dut, data, skews)
        spans = plant_model.trim_span(data)
        registers = harness.span_registers(dut)
        checks.check("span_from_table", registers == spans, f"registers {registers}, table {spans}")
        delays = plant_model.delay_registers(data)
        checks.check("delay_from_table", harness.delay_registers(dut) == delays,
                     f"registers {harness.delay_registers(dut)}, table {delays}")
        check_status(checks, dut, train_done=1, train_fail=0, align_done=1, align_fail=0)
        check_sweep(checks, monitor, plant, "sweep")
        check_centring(checks, dut, data, skews, "eye")
        monitor.running = False
        checks.end()
        await restart(dut)


@cocotb.test()
async def stuck_pin_and_no_data(dut):
    checks = harness.Checks(dut, "stuck_pin_and_no_data")
    data = synthetic.build("typical")

    # One pin stuck low
    dut.stuck_low.value = 1 << 3
    plant, monitor, taken = await bring_up(dut, data)
    check_status(checks, dut, train_done=1, train_fail=1, read_ready=0)
    checks.check("only_stuck_pin_fails", int(dut.pin_fail.value) == 1 << 3, f"pin_fail {int(dut.pin_fail.value):03x}")
    monitor.running = False
    dut.stuck_low.value = 0
    await restart(dut)

    # No data: the idle POD line reads high
    dut.stuck_high.value = ALL_PINS
    await harness.program(dut, data)
    await harness.wait_for(dut, lambda: harness.finished(dut), SEQUENCE_LIMIT_US)
    check_status(checks, dut, train_fail=1, read_ready=0)
    checks.check("no_data_fails_every_pin", int(dut.pin_fail.value) == ALL_PINS, f"pin_fail {int(dut.pin_fail.value):03x}")
    dut.stuck_high.value = 0
    await restart(dut)

    # Every setting passing means the checker sees no eye edge
    plant.good_override = lambda pin, phase, trim: True
    plant.update_good()
    await harness.program(dut, data)
    await harness.wait_for(dut, lambda: harness.finished(dut), SEQUENCE_LIMIT_US)
    check_status(checks, dut, train_fail=1, read_ready=0)
    checks.check("all_pass_fails_every_pin", int(dut.pin_fail.value) == ALL_PINS, f"pin_fail {int(dut.pin_fail.value):03x}")
    plant.good_override = None
    checks.end()
    await restart(dut)


@cocotb.test()
async def offset_inside_band(dut):
    """Offsets larger than several steps, both signs: the pair means must land on the crossings."""
    plant = None
    for sign in (1, -1):
        checks = harness.Checks(dut, f"offset_inside_band_{'positive' if sign > 0 else 'negative'}")
        data = synthetic.build("typical", zq_offset_mv=sign * 20.0, detector_offset_ps=sign * 4.0,
                               duty_offset_ps=sign * 2.5)
        if plant is None:
            plant = plant_model.Plant(data, dut)
            plant.start()
        plant.data = data
        await harness.reset(dut)
        taken = await harness.wait_for(dut, lambda: bit(dut.lock) == 1, 120)
        checks.check("locked", taken is not None, f"{taken} us")
        check_status(checks, dut, zq_fail=0, duty_fail=0)
        got, ideal = check_codes(checks, dut, data)
        loops = dut.dut.control.dll
        checks.note(f"crossings dll {int(loops.phase_a.value)}/{int(loops.phase_b.value)}, "
                    f"rck {int(loops.rx_a.value)}/{int(loops.rx_b.value)}, codes {got}, ideal {ideal}")
        checks.end()
    await restart(dut)


@cocotb.test()
async def pipeline_latency(dut):
    """Alternate passing and failing settings: a stale word would flip a result."""
    checks = harness.Checks(dut, "pipeline_latency")
    data = synthetic.build("typical")
    settings = plant_model.sweep_settings(plant_model.trim_span(data))
    timing = {"release": None, "valid": [], "count": None}

    async def watch():
        while timing["count"] is None:
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            now = get_sim_time("ns")
            train = dut.dut.control.train
            if not train.state.value.is_resolvable:
                continue
            if int(train.setting.value) != 3:
                continue
            if bit(dut.deser_rst_n) == 1 and timing["release"] is None and int(train.state.value) == 2:
                timing["release"] = now
            if timing["release"] is not None and int(dut.dut.rx_word_valid.value) & 1:
                timing["valid"].append(now)
            if int(train.check_valid.value) & 1 and timing["release"] is not None:
                timing["count"] = now

    def alternate(plant):
        plant.good_override = lambda pin, phase, trim: settings.index((phase, trim)) % 2 == 0 \
            if (phase, trim) in settings else False

    cocotb.start_soon(watch())
    plant, monitor, taken = await bring_up(dut, data, before_reset=alternate)
    check_sweep(checks, monitor, plant, "alternating")
    valid = timing["valid"]
    if timing["release"] is not None and len(valid) >= 2 and timing["count"] is not None:
        stale_until = valid[1] - timing["release"]
        counting = timing["count"] - timing["release"]
        checks.check("count_after_latency", counting - stale_until >= 3.5,
                     f"last word with old bits {stale_until:.0f} ns, counting from {counting:.0f} ns after release")
    else:
        checks.check("count_after_latency", False, f"timing not captured {timing}")
    plant.good_override = None
    monitor.running = False
    checks.end()
    await restart(dut)


@cocotb.test()
async def saturating_rails(dut):
    checks = harness.Checks(dut, "saturating_rails")
    plant = None
    cases = (
        ("dll_top", {"stage": 200.0}),
        ("dll_bottom", {"stage": 80.0}),
        ("duty_rails", {"ckd225_ps": 90.0, "ckd0_ps": -70.0}),
        ("duty_band_beyond_range", {"ckd0_ps": 5.3, "ckd0_per_code": 0.26, "duty_offset_ps": 6.9}),
    )
    for label, change in cases:
        data = synthetic.build("typical", **{key: value for key, value in change.items() if key != "stage"})
        if "stage" in change:
            data["dll"]["stage_delay_ps"] = [change["stage"]] * 512
        if plant is None:
            plant = plant_model.Plant(data, dut)
            plant.start()
        plant.data = data
        await harness.reset(dut)
        monitor = harness.Monitor(dut)
        await harness.wait_for(dut, lambda: bit(dut.lock_fail) == 1 or bit(dut.lock) == 1, 150)
        checks.check(f"{label}_no_wrap", not monitor.wraps, f"{monitor.wraps[:3]}")
        if label.startswith("dll"):
            check_status(checks, dut, lock=0, lock_fail=1)
            checks.check(f"{label}_safe_code", harness.held_codes(dut)["dll_code"] == 256,
                         f"{harness.held_codes(dut)}")
        elif label == "duty_rails":
            check_status(checks, dut, duty_fail=1)
            held = harness.held_codes(dut)
            checks.check(f"{label}_safe_trims", held["rck_duty"] == 32 and held["balance"] == 16, f"{held}")
        else:
            # Each half of the balance pair ends on an opposite rail, so no crossing was found
            check_status(checks, dut, duty_fail=1)
            held = harness.held_codes(dut)
            checks.check(f"{label}_safe_balance", held["balance"] == 16, f"{held}")
        monitor.running = False
    checks.end()
    await restart(dut)


@cocotb.test()
async def duty_opposite_signs(dut):
    """ck_in and stage duty errors of opposite sign: both trims must end off their rails."""
    plant = None
    for input_ps, stage_ps in ((15.0, -12.0), (-14.0, 10.0)):
        checks = harness.Checks(dut, f"duty_opposite_signs_{input_ps:+g}_{stage_ps:+g}")
        data = synthetic.build("slow", ckd225_ps=input_ps, ckd0_ps=-input_ps - stage_ps,
                               ckd0_per_rck_code=-1.1)
        if plant is None:
            plant = plant_model.Plant(data, dut)
            plant.start()
        plant.data = data
        plant.rck_duty_to_ckd0 = -1.1
        await harness.reset(dut)
        taken = await harness.wait_for(dut, lambda: bit(dut.lock) == 1, 120)
        checks.check("locked", taken is not None, f"{taken} us")
        check_status(checks, dut, duty_fail=0)
        got, ideal = check_codes(checks, dut, data, ("rck_duty", "balance"))
        checks.check("off_rails", 0 < got["rck_duty"] < 63 and 0 < got["balance"] < 31, f"{got['rck_duty']}, {got['balance']}")
        ckd225 = plant.duty_error(1, got["rck_duty"], got["balance"])
        ckd0 = plant.duty_error(0, got["rck_duty"], got["balance"])
        checks.check("duty_nulled", abs(ckd225) <= 1.1 and abs(ckd0) <= 1.6, f"CKD225 {ckd225:+.2f} ps, CKD0 {ckd0:+.2f} ps")
        checks.end()
    await restart(dut)


@cocotb.test()
async def periodic_zq(dut):
    checks = harness.Checks(dut, "periodic_zq")
    data = synthetic.build("typical")
    plant, monitor, taken = await bring_up(dut, data)
    await harness.write_register(dut, harness.ADDRESS_ZQ_INTERVAL, 1)
    before = (int(dut.pu_code.value), int(dut.pd_code.value))

    # Legs heat up during a long burst
    dut.burst_active.value = 1
    for table in ("pullup_ohm", "pulldown_ohm"):
        data["zq"][table] = [1.2 * value for value in data["zq"][table]]
    strobes = plant.strobes["zq"]
    await Timer(40, "us")
    checks.check("no_zq_during_burst", plant.strobes["zq"] == strobes and
                 (int(dut.pu_code.value), int(dut.pd_code.value)) == before, f"{plant.strobes['zq'] - strobes} comparisons")

    # Idle: ZQ runs; a burst that starts mid-search delays the new codes
    dut.burst_active.value = 0
    await harness.wait_for(dut, lambda: plant.strobes["zq"] > strobes, 40)
    dut.burst_active.value = 1
    await harness.wait_for(dut, lambda: bit(dut.dut.control.zq_busy) == 0, 20)
    await Timer(2, "us")
    check_zq_enable(checks, dut, plant)
    checks.check("codes_held_until_idle", (int(dut.pu_code.value), int(dut.pd_code.value)) == before,
                 f"{(int(dut.pu_code.value), int(dut.pd_code.value))} against {before}")
    dut.burst_active.value = 0
    await Timer(200, "ns")
    check_codes(checks, dut, data, ("pu_code", "pd_code"))
    checks.check("codes_moved", (int(dut.pu_code.value), int(dut.pd_code.value)) != before, f"{before} before")
    monitor.running = False
    checks.end()
    await restart(dut)
