"""Lane figure tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402

UI = 500e-12
VDD = 1.8
STEP = 1e-12
DELAY = 1.1e-9


def grid(stop):
    return np.arange(0, stop, STEP)


def through(t, instants, values):
    """Piecewise-linear wave through the values at the instants, flat outside them."""
    return np.interp(t, instants, values)


def clock(t, rises, period=1e-9, edge=20e-12):
    """Square wave of VDD swing whose rising mid-swing crossings are the given instants."""
    phase = np.mod(t - rises[0] + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = VDD * (rising - falling)
    return np.where(t < rises[0] - edge / 2, 0.0, wave)


def read_waves(amplitude=0.2, tap=0.0, high=1.35, low=1.35, ckb_late=0.0, words=None, flips=()):
    """Read burst as the lane would see it: slicer input, sampling clocks, thresholds and deserialiser words."""
    t = grid(lane.READ_STOP)
    sent = np.array(lane.read_pattern())
    bits = np.concatenate([np.ones(40, dtype=int), sent, np.ones(40, dtype=int)])
    centres = lane.READ_START + DELAY + UI * (np.arange(bits.size) - 40)
    symbols = 2 * bits - 1
    values = 1.35 + amplitude * symbols + tap * np.concatenate([[1], symbols[:-1]])
    waves = {"time": t, "v(dq_core)": through(t, centres, values)}

    # CK rises at even bit centres, CKB at odd ones
    even = centres[0::2]
    waves["v(ck)"] = clock(t, even)
    waves["v(ckb)"] = clock(t, even + UI + ckb_late)
    waves["v(vth_hi)"] = np.full_like(t, high)
    waves["v(vth_lo)"] = np.full_like(t, low)

    # words of eight bits on a 250 MHz word clock, the oldest bit on q0
    received = bits.copy()
    for index in flips:
        received[40 + index] ^= 1
    word_edges = lane.READ_START + 6e-9 + 4e-9 * np.arange(words if words is not None else 40)
    word_edges = word_edges[word_edges < t[-1] - 1e-9]
    waves["v(ck250_rx)"] = np.zeros_like(t)
    for edge in word_edges:
        waves["v(ck250_rx)"][(t >= edge) & (t < edge + 2e-9)] = VDD
    for bit in range(8):
        waves[f"v(q{bit})"] = np.zeros_like(t)
    for number, edge in enumerate(word_edges):
        word = received[32 + 8 * number:40 + 8 * number]
        inside = (t >= edge - 2e-9) & (t < edge + 2e-9)
        for bit in range(len(word)):
            waves[f"v(q{bit})"][inside] = VDD * word[bit]
    return waves


# read figures

def test_read_figures_at_the_bit_centres():
    result = lane.read_figures(read_waves(), VDD)
    assert result["errors"] == 0 and result["checked"] == 127
    assert result["height"] == pytest.approx(0.4, abs=1e-3)
    assert result["vref"] == pytest.approx(1.35) and result["h1"] == pytest.approx(0.0)

    # open by 50 mV where 0.4 (1 - 2 |x| / UI) >= 0.05
    assert result["width"] == pytest.approx(0.875, abs=2e-3)
    assert result["centre"] == pytest.approx(0.0, abs=1e-12)


def test_read_figures_sample_at_the_real_ckb_edges():
    # CKB 100 ps late takes a fifth of the swing off each side of the odd bits' transitions
    result = lane.read_figures(read_waves(ckb_late=100e-12), VDD)
    assert result["height"] == pytest.approx(0.24, abs=1e-3)

    # every instant moves by one offset, so the odd bits close the window 100 ps sooner on the late side
    assert result["width"] == pytest.approx(0.675, abs=2e-3)
    assert result["centre"] == pytest.approx(-50e-12, abs=1e-12)


@pytest.mark.parametrize("late", [60e-12, -60e-12])
def test_read_figures_skew_in_both_orders(late):
    result = lane.read_figures(read_waves(ckb_late=late), VDD)
    assert result["height"] == pytest.approx(0.4 * (1 - 2 * 60 / 500), abs=1e-3)
    assert result["centre"] == pytest.approx(-late / 2, abs=1e-12)


@pytest.mark.parametrize("high, low, expected", [(1.45, 1.25, 0.6), (1.35, 1.35, 0.4), (1.25, 1.45, 0.2)])
def test_read_figures_h1_sign(high, low, expected):
    # a first post-cursor of +100 mV is cancelled by Vref + h1 after a one, and doubled by the swapped thresholds
    result = lane.read_figures(read_waves(amplitude=0.3, tap=0.1, high=high, low=low), VDD)
    assert result["height"] == pytest.approx(expected, abs=1e-3)


def test_read_figures_count_bit_errors_and_missing_bits():
    result = lane.read_figures(read_waves(flips=(5, 90)), VDD)
    assert result["errors"] == 2 and result["checked"] == 127

    # words stop after the sixth, so the bits behind them never arrive
    result = lane.read_figures(read_waves(words=6), VDD)
    assert result["checked"] < 127
    assert result["errors"] >= 127 - result["checked"]


def test_read_figures_without_clocks_fail():
    waves = read_waves()
    waves["v(ck)"] = np.zeros_like(waves["time"])
    waves["v(ckb)"] = np.zeros_like(waves["time"])
    result = lane.read_figures(waves, VDD)
    assert result["height"] < 0 and result["width"] == 0


# write figures

def write_waves(shift=0.0, flips=(), rise=400e-12, zero=1.0):
    """DRAM die waveform of the write burst: ones at VDD, zeros at the given level, ramps centred on the boundaries."""
    t = grid(lane.WRITE_STOP)
    prbs, bits = lane.write_pattern()
    bits = np.array(bits)
    for index in flips:
        bits[8 * lane.IDLE_WORDS + index] ^= 1
    first = lane.FIRST_WORD_EDGE + 8 * lane.IDLE_WORDS * UI + 5.25e-9 + shift
    centres = first + UI * (np.arange(bits.size) - 8 * lane.IDLE_WORDS)
    levels = np.where(bits == 1, VDD, zero)
    times = np.concatenate([centres - (UI - rise) / 2, centres + (UI - rise) / 2])
    order = np.argsort(times)
    wave = np.interp(t, times[order], np.concatenate([levels, levels])[order])
    waves = {"time": t, "v(xdram.die)": wave, "v(dq)": wave}
    return waves, first


@pytest.mark.parametrize("shift", [60e-12, -60e-12, 125e-12])
def test_write_figures_centre_and_widths(shift):
    # the one falls 2 mV/ps from 50 ps past its centre and crosses 1.35 V 275 ps out; the zero crosses 225 ps out
    waves, first = write_waves(shift)
    result = lane.write_figures(waves, VDD)
    assert result["errors"] == 0 and result["checked"] == 127
    assert result["first"] == pytest.approx(first, abs=1e-12)
    assert result["height"] == pytest.approx(0.8, abs=1e-3)
    assert result["window"] == pytest.approx(0.9, abs=2e-3)

    # open by 50 mV where 0.8 - 0.004 (|x| - 50 ps) >= 0.05
    assert result["width"] == pytest.approx(0.95, abs=2e-3)


def test_write_figures_threshold_window_follows_the_threshold():
    # zeros at 1.2 V move 1.5 mV/ps on the ramps, so a zero reaches 1.35 V 150 ps from its centre
    waves, _ = write_waves(zero=1.2)
    result = lane.write_figures(waves, VDD)
    assert result["window"] == pytest.approx(0.6, abs=2e-3)
    assert result["height"] == pytest.approx(0.6, abs=1e-3)


def test_write_figures_count_errors():
    waves, _ = write_waves(flips=(3, 64, 100))
    result = lane.write_figures(waves, VDD)
    assert result["errors"] == 3 and result["checked"] == 127


# energy

def test_energy_of_each_supply():
    write_time = grid(lane.WRITE_STOP)
    read_time = grid(lane.READ_STOP)
    write = {"time": write_time}
    read = {"time": read_time}
    amps = {"vdd_tx": 1e-3, "vdd_drv": 2e-3, "vdd_rx": 3e-3, "vdd_rck": 4e-3, "vdd_clk": 5e-3, "vdd_det": 6e-3, "vdd_rckterm": 7e-3}
    for name in lane.WRITE_SUPPLIES:
        write[f"i(v{name})"] = np.full_like(write_time, -amps[name])
    write["i(vdram)"] = np.full_like(write_time, -11e-3)
    for name in lane.READ_SUPPLIES:
        read[f"i(v{name})"] = np.full_like(read_time, -amps[name] * 13)
    energy = lane.energy_figures(write, read, 22e-9, VDD)
    burst = 127 * UI * VDD

    # the transmitter pays its burst and its idle power over the read burst, the receiver and clock both bursts
    assert energy["tx"] == pytest.approx(2 * burst * 1e-3, rel=1e-6)
    assert energy["drv_write"] == pytest.approx(burst * 2e-3, rel=1e-6)
    assert energy["dram"] == pytest.approx(burst * 11e-3, rel=1e-6)
    assert energy["odt_read"] == pytest.approx(burst * 26e-3, rel=1e-6)
    assert energy["rx"] == pytest.approx(2 * burst * 39e-3, rel=1e-6)
    assert energy["rck"] == pytest.approx(2 * burst * 52e-3, rel=1e-6)
    assert energy["clk"] == pytest.approx(2 * burst * 65e-3, rel=1e-6)
    assert energy["det"] == pytest.approx(2 * burst * 78e-3, rel=1e-6)
    assert energy["rckterm"] == pytest.approx(2 * burst * 91e-3, rel=1e-6)
    assert set(energy) == {"tx", "drv_write", "dram", "odt_read", "rx", "rck", "clk", "det", "rckterm"}


# codes and corner

def codes(**changes):
    base = {"pd_code": 27, "pu_code": 20, "leg_en": 31, "odt_leg_en": 31, "sel_hi": 84, "sel_lo": 66,
            "sel_ref": 28, "dll_code": 136, "balance": 16, "rck_duty": 32, "phase": 3, "trim": 6}
    base.update(changes)
    return base


def test_codes_in_range_pass():
    assert lane.check_codes(codes()) == codes()
    assert lane.check_codes(codes(sel_hi=127, dll_code=511, phase=0))["dll_code"] == 511


@pytest.mark.parametrize("change", [{"sel_hi": 200}, {"sel_lo": -1}, {"dll_code": 512}, {"trim": 16}, {"phase": 8},
                                    {"rck_duty": 64}, {"balance": 32}, {"pd_code": 2.5}, {"pu_code": True}, {"sel_ref": "28"}])
def test_codes_out_of_range_raise(change):
    with pytest.raises(ValueError):
        lane.check_codes(codes(**change))


def test_missing_code_raises():
    partial = codes()
    del partial["trim"]
    with pytest.raises(ValueError):
        lane.check_codes(partial)


def test_misspelt_corner_raises(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tipical")
    with pytest.raises(ValueError):
        lane.corner_settings()


def test_codes_tie_every_bit():
    lines = lane.bus("sel_hi", 84, 7)
    assert [line.split()[-1] for line in lines] == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*0}", "{vdd*1}", "{vdd*0}", "{vdd*1}"]


# clock taps

def duty_clock(t, first_rise, high, period=1e-9, edge=40e-12):
    """Clock of VDD swing with the given high time at mid-swing, its rising crossings from first_rise on."""
    phase = np.mod(t - first_rise + period / 4, period) - period / 4
    rising = np.clip(phase / edge + 0.5, 0, 1)
    falling = np.clip((phase - high) / edge + 0.5, 0, 1)
    return VDD * (rising - falling)


def tap_waves(ck_in_high=500e-12, ckd225_high=500e-12, stage=125e-12, ckd225_tail=0.0):
    """ck_in and four taps, each an inverting stage apart, with chosen high times; CKD225 may crawl from
    mid-swing to VDD over a tail after each rising crossing."""
    t = grid(lane.READ_STOP)
    start = 0.3e-9
    rise225 = start + 0.1e-9 + stage + 500e-12
    waves = {"time": t, "v(ck_in)": duty_clock(t, start, ck_in_high)}
    waves["v(ckd0)"] = duty_clock(t, start + 0.1e-9, 500e-12)
    waves["v(ckd225)"] = duty_clock(t, rise225, ckd225_high, edge=4e-12 if ckd225_tail else 40e-12)
    waves["v(ckd90)"] = duty_clock(t, start + 0.1e-9 + 2 * stage, 500e-12)
    waves["v(ckd315)"] = duty_clock(t, start + 0.1e-9 + 3 * stage + 500e-12, 500e-12)
    if ckd225_tail:
        since = np.mod(t - rise225, 1e-9)
        crawl = VDD / 2 * (1 + since / ckd225_tail)
        waves["v(ckd225)"] = np.where(since < ckd225_tail, np.minimum(waves["v(ckd225)"], crawl), waves["v(ckd225)"])
    return waves


@pytest.mark.parametrize("high, expected", [(520e-12, 20.0), (470e-12, -30.0)])
def test_tap_duty_at_the_crossings_in_both_signs(high, expected):
    figures = lane.tap_figures(tap_waves(ckd225_high=high), VDD)
    assert figures["ckd225_duty_ps"] == pytest.approx(expected, abs=0.5)
    assert figures["ckd0_duty_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["ck_in_duty_ps"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("stage", [110e-12, 140e-12])
def test_stage_delay_of_three_stages(stage):
    assert lane.tap_figures(tap_waves(stage=stage), VDD)["stage_delay_ps"] == pytest.approx(stage * 1e12, abs=0.3)


def test_mean_duty_follows_a_crawling_rising_edge():
    # Half the swing missing over 200 ps, a triangle, costs 50 ps of high level, while the crossing stays put.
    figures = lane.tap_figures(tap_waves(ckd225_tail=200e-12), VDD)
    assert figures["ckd225_duty_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["ckd225_mean_duty_ps"] == pytest.approx(-50.0, abs=1.0)
    assert figures["ckd0_mean_duty_ps"] == pytest.approx(0.0, abs=0.5)


def test_taps_without_edges_fail():
    waves = tap_waves()
    waves["v(ckd225)"] = np.full_like(waves["time"], VDD / 3)
    with pytest.raises(ValueError):
        lane.tap_figures(waves, VDD)


def test_clock_at_the_wrong_period_fails():
    waves = tap_waves()
    waves["v(ckd0)"] = duty_clock(waves["time"], 0.4e-9, 1e-9, period=2e-9)
    with pytest.raises(ValueError):
        lane.tap_figures(waves, VDD)


def test_even_stage_count_fails():
    t = grid(5e-9)
    with pytest.raises(ValueError):
        lane.measure.stage_delay(t, np.zeros_like(t), np.zeros_like(t), VDD / 2, 0, 5e-9, 2)


def test_plant_prediction_at_the_codes():
    plant_data = {"dll": {"ckd225_duty_ps": {"at_mid": 10.0, "per_code": 1.5}, "ckd0_duty_ps": {"at_mid": -4.0, "per_code": 2.0},
                          "ckd0_per_rck_code": 0.0, "stage_delay_ps": [200.0 - 0.2 * code for code in range(512)]}}
    predicted = lane.plant_prediction(plant_data, {"rck_duty": 28, "balance": 19, "dll_code": 300})
    assert predicted["ckd225_duty_ps"] == pytest.approx(4.0)
    assert predicted["ckd0_duty_ps"] == pytest.approx(2.0)
    assert predicted["stage_delay_ps"] == pytest.approx(140.0)

    # the receiver's pull on CKD0
    plant_data["dll"]["ckd0_per_rck_code"] = -1.25
    predicted = lane.plant_prediction(plant_data, {"rck_duty": 28, "balance": 19, "dll_code": 300})
    assert predicted["ckd0_duty_ps"] == pytest.approx(7.0)

    # a plant without the receiver's pull is stale
    del plant_data["dll"]["ckd0_per_rck_code"]
    with pytest.raises(KeyError):
        lane.plant_prediction(plant_data, {"rck_duty": 28, "balance": 19, "dll_code": 300})
