#!/usr/bin/env python3
"""Channel RLGC generator"""

import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/channel/channel.spice"
RUNS = ROOT / "build/runs/channel"
PLOT = ROOT / "doc/channel_loss.png"

# Channel parameters, whole route
IMPEDANCE = 50.0              # ohm
DELAY = 0.4e-9                # s, phase delay at the reference frequency
REFERENCE_FREQUENCY = 1e9     # Hz
SKIN_LOSS_DB = 5.0            # at the reference frequency, grows as sqrt(f)
DIELECTRIC_LOSS_DB = 2.9      # at the reference frequency, grows as f
DC_RESISTANCE = 1.0           # ohm
DIELECTRIC_BAND = (1e6, 100e9)  # Hz, wideband Debye corners

# Ladder fit
SECTIONS = 8
POLES = np.logspace(7, 11.3, 10)   # Hz, R-L cell corners
FIT_BAND = (1e6, 20e9)             # Hz
FLOOR_CORNER = 1e6                 # Hz, corner of the cell that stands for the cells below POLES
SMALLEST_CELL = 1e-3               # of the total cell resistance

NEPER_DB = 20 / np.log(10)


def exponent(frequency):
    """Loss exponent A(f) in neper, causal, so that |S21| = exp(-Re A) without the delay."""
    f = np.asarray(frequency, dtype=float)
    omega = 2j * np.pi * f
    skin = (SKIN_LOSS_DB / NEPER_DB) * (1 + 1j) * np.sqrt(f / REFERENCE_FREQUENCY)

    # Djordjevic-Sarkar form, loss proportional to f between the band corners
    low, high = 2 * np.pi * np.array(DIELECTRIC_BAND)

    def debye(s):
        return s * np.log((high + s) / (low + s))

    scale = (DIELECTRIC_LOSS_DB / NEPER_DB) / debye(2j * np.pi * REFERENCE_FREQUENCY).real
    return skin + scale * debye(omega)


def line_delay():
    """Delay of the lossless T line, so that the whole channel has DELAY at the reference frequency."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    return DELAY - exponent(REFERENCE_FREQUENCY).imag / omega


def rlgc(frequency):
    """R, L, G, C of the whole route at each frequency (per metre of a 1 m line).

    The line is balanced (R/L = G/C at every frequency apart from the DC resistance), which splits
    the loss exponent evenly between the series and shunt branches and keeps Z0 real. A lumped
    ladder ahead of one T line can stand for the distributed line only because of this.
    """
    f = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * f
    loss = exponent(f)
    tau = line_delay()
    resistance = DC_RESISTANCE + IMPEDANCE * loss.real
    inductance = IMPEDANCE * tau + IMPEDANCE * loss.imag / omega
    conductance = loss.real / IMPEDANCE
    capacitance = tau / IMPEDANCE + loss.imag / (omega * IMPEDANCE)
    return resistance, inductance, conductance, capacitance


def network(frequency):
    """scikit-rf two-port of the route with 50 ohm ports; frequency is an array in Hz (no DC)."""
    import skrf
    from skrf.media import DistributedCircuit

    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    resistance, inductance, conductance, capacitance = rlgc(grid.f)
    media = DistributedCircuit(grid, z0_port=IMPEDANCE, C=capacitance, L=inductance,
                               R=resistance, G=conductance)
    line = media.line(1.0, unit="m")
    line.name = "channel"
    return line


def fit_cells():
    """R-L cells (resistance, inductance) whose series sum fits IMPEDANCE * A(f) over FIT_BAND."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    s = 2j * np.pi * f
    target = IMPEDANCE * exponent(f)
    corners = 2 * np.pi * POLES

    # Fit the real and imaginary parts each to relative error, with a constant term for the cells below the band
    basis = np.hstack([np.ones((f.size, 1)), s[:, None] / (s[:, None] + corners[None, :])])
    real_weight = 1 / np.abs(target.real)
    imaginary_weight = 1 / np.abs(target.imag)
    matrix = np.vstack([basis.real * real_weight[:, None], basis.imag * imaginary_weight[:, None]])
    goal = np.concatenate([target.real * real_weight, target.imag * imaginary_weight])
    values, _ = nnls(matrix, goal, maxiter=10000)

    # Give the constant term a low corner of its own, so that the ladder keeps the DC resistance of the line
    constant, values = values[0], values[1:]
    keep = values > SMALLEST_CELL * values.sum()
    floor = [(constant, constant / (2 * np.pi * FLOOR_CORNER))] if constant > 0 else []
    return floor + [(r, r / p) for r, p in zip(values[keep], corners[keep])]


def cell_impedance(cells, frequency):
    """Series impedance of R-L cells."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.zeros_like(s)
    for resistance, inductance in cells:
        total = total + resistance * inductance * s / (resistance + inductance * s)
    return total


def netlist():
    """Text of the channel subcircuit."""
    cells = fit_cells()
    lines = ["* Channel RLGC ladder", ".subckt channel near far"]

    # Split the series cells into T sections, half a section at each end
    shares = [0.5] + [1.0] * (SECTIONS - 1) + [0.5]
    node = "near"
    for i, share in enumerate(shares):
        scale = share / SECTIONS
        lines.append(f"* series {i}")
        lines.append(f"rs{i} {node} s{i}_0 {DC_RESISTANCE * scale:.6g}")
        for k, (resistance, inductance) in enumerate(cells):
            end = f"s{i}_{k + 1}"
            lines.append(f"rs{i}_{k} s{i}_{k} {end} {resistance * scale:.6g}")
            lines.append(f"ls{i}_{k} s{i}_{k} {end} {inductance * scale:.6g}")
        node = f"s{i}_{len(cells)}"
        if i == len(shares) - 1:
            break

        # Add the dual shunt branches, Y = Z / Z0^2, each a series R-C to ground
        lines.append(f"* shunt {i}")
        scale = 1 / SECTIONS
        for k, (resistance, inductance) in enumerate(cells):
            lines.append(f"rp{i}_{k} {node} p{i}_{k} {IMPEDANCE ** 2 / (resistance * scale):.6g}")
            lines.append(f"cp{i}_{k} p{i}_{k} 0 {inductance * scale / IMPEDANCE ** 2:.6g}")

    # Carry the delay in one lossless line
    lines.append("* lossless delay")
    lines.append(f"tdelay {node} 0 far 0 z0={IMPEDANCE:g} td={line_delay() * 1e12:.4g}p rel=10")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_netlist(path=NETLIST):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist())
    return path


def ngspice(deck, folder):
    """Run one deck in batch mode and return the rows of its data file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.spice").write_text(deck)
    data = folder / "data.txt"
    data.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return np.loadtxt(data, ndmin=2)


def simulate_ac(start, stop=None, points=1, folder=RUNS / "ac", path=NETLIST):
    """Frequencies, S21 and Z0 of the generated ladder over a linear sweep (ngspice .ac).

    S21 is taken between 50 ohm terminations, and Z0 is the square root of the open and short input
    impedances.
    """
    stop = start if stop is None else stop
    deck = f"""Channel ac
.include {Path(path).resolve()}
vthru source 0 dc 0 ac 1
rsource source near 50
xthru near far channel
rload far 0 50
vopen open_in 0 dc 0 ac 1
xopen open_in open_far channel
ropen open_far 0 1e12
vshort short_in 0 dc 0 ac 1
xshort short_in short_far channel
rshort short_far 0 1e-6
.control
set wr_singlescale
option numdgt=9
ac lin {points} {start:.9g} {stop:.9g}
let zopen = -1 / i(vopen)
let zshort = -1 / i(vshort)
wrdata data.txt v(far) zopen zshort
.endc
.end
"""
    data = ngspice(deck, folder)
    frequency = data[:, 0]
    far = data[:, 1] + 1j * data[:, 2]
    zopen = data[:, 3] + 1j * data[:, 4]
    zshort = data[:, 5] + 1j * data[:, 6]
    return frequency, 2 * far, np.sqrt(zopen * zshort)


def pulse_source(time, width=500e-12, edge=20e-12, start=1e-9, amplitude=1.0):
    """Trapezoid pulse, edges measured 0 to 100 %."""
    t = np.asarray(time, dtype=float) - start
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - width - edge) / edge, 0, 1)
    return amplitude * (rise - fall)


def simulate_pulse(stop=10e-9, step=2e-12, folder=RUNS / "pulse", path=NETLIST,
                   width=500e-12, edge=20e-12, start=1e-9):
    """Far-end voltage for a 1 V pulse behind 50 ohm into 50 ohm (ngspice transient)."""
    deck = f"""Channel pulse
.include {Path(path).resolve()}
vsource source 0 pwl(0 0 {start:.6g} 0 {start + edge:.6g} 1 {start + edge + width:.6g} 1 {start + 2 * edge + width:.6g} 0)
rsource source near 50
xthru near far channel
rload far 0 50
.tran {step:.6g} {stop:.6g} 0 {step:.6g}
.control
set wr_singlescale
run
linearize v(far)
wrdata data.txt v(far)
.endc
.end
"""
    data = ngspice(deck, folder)
    return data[:, 0], data[:, 1]


def reference_pulse(stop=10e-9, step=2e-12, width=500e-12, edge=20e-12, start=1e-9):
    """The same far-end pulse from the IFFT of the scikit-rf S21."""
    count = int(round(4 * stop / step))
    time = np.arange(count) * step
    source = pulse_source(time, width, edge, start)
    frequency = np.fft.rfftfreq(count, step)

    # Evaluate S21 above DC, and take the DC point from the series resistance alone
    s21 = np.empty(frequency.size, dtype=complex)
    s21[1:] = network(frequency[1:]).s[:, 1, 0]
    s21[0] = 2 * IMPEDANCE / (2 * IMPEDANCE + DC_RESISTANCE)
    far = np.fft.irfft(np.fft.rfft(source) * s21 / 2, count)
    keep = time <= stop + step / 2
    return time[keep], far[keep]


def plot(path=PLOT, ladder=None):
    """|S21| of the ngspice ladder and of the scikit-rf network up to 4 GHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if ladder is None:
        frequency, ladder, _ = simulate_ac(10e6, 4e9, 80, RUNS / "plot")
    else:
        frequency, ladder = ladder
    reference = network(frequency).s[:, 1, 0]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(reference)), label="scikit-rf RLGC line")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(ladder)), "--", label="ngspice ladder")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0, 4)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main():
    # Write the ladder
    print(f"writing {write_netlist()}", flush=True)
    cells = fit_cells()
    print(f"ladder: {SECTIONS} sections, {len(cells)} R-L cells each, T line {line_delay() * 1e12:.1f} ps",
          flush=True)

    # Measure it against the network
    print("running ngspice .ac at 1 GHz", flush=True)
    _, s21, z0 = simulate_ac(REFERENCE_FREQUENCY)
    reference = network([REFERENCE_FREQUENCY]).s[0, 1, 0]
    print(f"loss_1ghz_ladder = {-20 * np.log10(abs(s21[0])):.3f} dB")
    print(f"loss_1ghz_skrf = {-20 * np.log10(abs(reference)):.3f} dB")
    print(f"z0_1ghz_ladder = {abs(z0[0]):.2f} ohm")
    delay = (-np.angle(s21[0]) % (2 * np.pi)) / (2 * np.pi * REFERENCE_FREQUENCY)
    print(f"phase_delay_1ghz_ladder = {delay * 1e12:.1f} ps")

    # Draw both up to 4 GHz
    print(f"drawing {plot()}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
