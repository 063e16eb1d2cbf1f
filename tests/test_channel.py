# Channel ladder against its RLGC network

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "channel"))
import rlgc  # noqa: E402

RUNS = rlgc.RUNS / "test"

LOSS_DB = 8.0
LOSS_TOLERANCE_DB = 0.3
PEAK_TOLERANCE = 0.03          # of the reference peak
RMS_TOLERANCE = 0.02           # of the reference peak
PEAK_TIME_TOLERANCE = 10e-12   # s
IMPEDANCE_TOLERANCE = 0.03     # of 50 ohm, 0.25 to 4 GHz
DELAY_TOLERANCE = 20e-12       # s, phase delay at 1 GHz
FIT_TOLERANCE = 0.03           # of the loss exponent, 0.1 to 10 GHz


@pytest.fixture(scope="module")
def netlist():
    path = rlgc.write_netlist(RUNS / "channel.spice")
    print(f"wrote {path}")
    return path


@pytest.fixture(scope="module")
def pulses(netlist):
    print("running the ladder pulse response in ngspice")
    time, ladder = rlgc.simulate_pulse(folder=RUNS / "pulse", path=netlist)
    print("taking the IFFT of the scikit-rf S21")
    reference_time, reference = rlgc.reference_pulse()
    return reference_time, np.interp(reference_time, time, ladder), reference


def test_netlist_ports(netlist):
    text = netlist.read_text()
    assert text.startswith("* ")
    assert ".subckt channel near far\n" in text
    assert text.rstrip().endswith(".ends channel")
    delay_lines = [line for line in text.splitlines() if line.startswith("t")]
    assert len(delay_lines) == 1
    assert "z0=50" in delay_lines[0] and "rel=10" in delay_lines[0]


def test_cell_fit():
    frequency = np.logspace(8, 10, 41)
    target = rlgc.IMPEDANCE * rlgc.exponent(frequency)
    fitted = rlgc.cell_impedance(rlgc.fit_cells(), frequency)
    error = np.abs(fitted / target - 1)
    print(f"worst R-L cell fit error {error.max() * 100:.2f} % from 0.1 to 10 GHz")
    assert error.max() < FIT_TOLERANCE


def test_loss_at_1ghz(netlist):
    _, s21, _ = rlgc.simulate_ac(1e9, folder=RUNS / "loss", path=netlist)
    ladder = -20 * np.log10(abs(s21[0]))
    reference = -20 * np.log10(abs(rlgc.network([1e9]).s[0, 1, 0]))
    print(f"loss at 1 GHz: ladder {ladder:.3f} dB, scikit-rf {reference:.3f} dB")
    assert abs(ladder - LOSS_DB) < LOSS_TOLERANCE_DB
    assert abs(reference - LOSS_DB) < LOSS_TOLERANCE_DB


def test_low_frequency_gain(netlist):
    _, s21, _ = rlgc.simulate_ac(1e3, folder=RUNS / "dc", path=netlist)
    expected = 2 * rlgc.IMPEDANCE / (2 * rlgc.IMPEDANCE + rlgc.DC_RESISTANCE)
    print(f"S21 at 1 kHz: {abs(s21[0]):.5f}, from the DC resistance alone {expected:.5f}")
    assert abs(abs(s21[0]) - expected) < 1e-3


def test_delay_at_1ghz(netlist):
    _, s21, _ = rlgc.simulate_ac(1e9, folder=RUNS / "delay", path=netlist)
    phase = np.angle(s21[0]) % (2 * np.pi)

    # Unwrap by the nominal delay, which is less than one period at 1 GHz
    delay = (2 * np.pi - phase) / (2 * np.pi * 1e9)
    print(f"phase delay at 1 GHz: {delay * 1e12:.1f} ps")
    assert abs(delay - rlgc.DELAY) < DELAY_TOLERANCE


def test_impedance(netlist):
    frequency, _, impedance = rlgc.simulate_ac(0.25e9, 4e9, 16, folder=RUNS / "impedance", path=netlist)
    error = np.abs(np.abs(impedance) / rlgc.IMPEDANCE - 1)
    print(f"ladder Z0 from {abs(impedance).min():.2f} to {abs(impedance).max():.2f} ohm")
    assert error.max() < IMPEDANCE_TOLERANCE

    resistance, inductance, conductance, capacitance = rlgc.rlgc(frequency)
    omega = 2j * np.pi * frequency
    line = np.sqrt((resistance + omega * inductance) / (conductance + omega * capacitance))
    assert np.max(np.abs(np.abs(line) / rlgc.IMPEDANCE - 1)) < IMPEDANCE_TOLERANCE


def test_pulse_response(pulses):
    time, ladder, reference = pulses
    peak = reference.max()
    peak_error = abs(ladder.max() / peak - 1)
    rms = np.sqrt(np.mean((ladder - reference) ** 2)) / peak
    shift = abs(time[ladder.argmax()] - time[reference.argmax()])
    print(f"pulse peak {peak * 1e3:.1f} mV, peak error {peak_error * 100:.2f} %, "
          f"RMS difference {rms * 100:.2f} % of peak, peak time shift {shift * 1e12:.0f} ps")
    assert peak_error < PEAK_TOLERANCE
    assert rms < RMS_TOLERANCE
    assert shift < PEAK_TIME_TOLERANCE


def test_pulse_response_catches_a_wrong_delay(pulses):
    time, ladder, reference = pulses
    late = np.interp(time - 50e-12, time, ladder)
    rms = np.sqrt(np.mean((late - reference) ** 2)) / reference.max()
    assert rms > RMS_TOLERANCE


def test_missing_netlist_fails():
    with pytest.raises(RuntimeError):
        rlgc.simulate_ac(1e9, folder=RUNS / "missing", path=RUNS / "no_such_channel.spice")
