# Channel

The channel stands for the package and board route between the DQ (or RCK) pad and the DRAM. It is the project's own model, and no compliance with a standard is claimed. One set of RLGC parameters in `rlgc.py` gives both the scikit-rf network that the model uses and the SPICE ladder that the transistor lane uses.

## Design

The route is a 50 ohm line whose loss exponent A(f) has a skin-effect term, which grows as the square root of frequency, and a dielectric term, which grows in proportion to frequency. Both terms are causal. The skin term has equal real and imaginary parts, and the dielectric term has the wideband Debye form of Djordjevic and Sarkar ("Wideband frequency-domain characterization of FR-4 and time-domain causality", IEEE Transactions on Electromagnetic Compatibility, 2001). A 1 ohm DC resistance is added in series.

The line is balanced, so R/L equals G/C at every frequency apart from the DC resistance. The loss exponent is then split evenly between the series impedance and the shunt admittance, and Z0 stays real at 50 ohm. This is what lets a lumped ladder placed ahead of a single T line stand for the distributed line. An unbalanced line this short (8 dB in 0.4 ns) would have a complex Z0 that no single T line can reproduce.

The ladder is fitted with the delay taken out. The series impedance 50 ohm x A(f) is fitted by non-negative least squares with parallel R-L cells, and each shunt branch is the dual of the series cells (a series R-C for every R-L cell, with Y = Z / 50^2). The cells are shared among eight T sections. A lossless T line (`z0=50`, `rel=10`) then carries the rest of the delay. LTRA is not used because it stalls, and TXL and CPL have no valid AC analysis.

| Parameter | Value |
|---|---|
| Z0 | 50 ohm |
| Phase delay at 1 GHz | 0.4 ns |
| Skin-effect loss at 1 GHz | 5.0 dB |
| Dielectric loss at 1 GHz | 2.9 dB |
| DC resistance | 1 ohm |
| Dielectric band corners | 1 MHz and 100 GHz |
| Ladder | 8 sections, 10 R-L cells and 10 R-C branches each |
| T line delay | 151.5 ps |

The 200 fF of pad and ESD capacitance at each end belongs to the pads (pad_esd on the controller side, dram_model on the DRAM side), not to the channel.

## Usage

Run the generator from the project root:

```
python3 channel/rlgc.py
```

It writes `build/channel/channel.spice`, prints the ladder loss at 1 GHz measured by ngspice `.ac` between 50 ohm terminations, and draws `doc/channel_loss.png`. The netlist holds `.subckt channel near far`, with ground as node 0, and it needs no models. A bench can write its own copy with `rlgc.write_netlist(path)`.

In Python, `rlgc.network(frequency)` returns the scikit-rf two-port with 50 ohm ports for an array of frequencies in hertz above DC, and `rlgc.rlgc(frequency)` returns the R, L, G and C of the whole route.

## Results

`tests/test_channel.py` checks the ladder against the scikit-rf network. The pulse is 500 ps wide with 20 ps edges, driven behind 50 ohm into 50 ohm, and the reference is the IFFT of the network's S21.

| Figure | Ladder (ngspice) | Network (scikit-rf) | Limit |
|---|---|---|---|
| Loss at 1 GHz | 8.04 dB | 7.99 dB | 8 dB within 0.3 dB |
| Phase delay at 1 GHz | 400.4 ps | | 0.4 ns within 20 ps |
| Z0, 0.25 to 4 GHz | 49.2 to 50.3 ohm | 50 ohm | within 3 % |
| Pulse peak | 316 mV | 318 mV | within 3 % |
| Pulse RMS difference | 0.14 % of the peak | | under 2 % |
| Pulse peak time | 2 ps apart | | within 10 ps |

Note that the ladder's loss rises above the network's at high frequency because of the lumped sections, by 0.6 dB at 4 GHz, where |S21| is about -22 dB.
