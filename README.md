# nervelane

nervelane is the DQ slice of a GDDR-style memory-controller PHY on SKY130 at 1.8 V. It writes and reads a graphics DRAM at 2 Gb/s per pin with single-ended NRZ and POD signalling (termination to VDD), clocked at half rate by 1 GHz clocks. The DRAM forwards a 1 GHz read clock beside the data, which a four-stage current-starved DLL locked to T/8 turns into eight phases 45 degrees apart. Two duty loops hold the complement phases, one on the receiver's duty trim and one on the delay line's balance trim. The driver and the on-die termination are segmented legs of 240 ohm with binary fingers for ZQ calibration, and the receiver is a one-tap loop-unrolled DFE of four StrongARM slicers. SystemVerilog logic calibrates ZQ, locks the DLL, trains the read phase and aligns the words. Energy per bit is the figure the slice is judged on.

Every analog block is a hand-written SPICE subcircuit of SKY130 devices under `circuits/`. The lane bench carries PRBS7 through the pads and the project's own channel model in ngspice, both ways, with the codes that the logic's training finds at the corner.

## Block diagram

```
WRITE  word registers 250 MHz -> tx_serializer (8:1, half-rate 2:1 mux) -> tx_predriver
         -> tx_pulldown + odt_pullup (driver mode) -> pad_esd -> DQ -> channel -> DRAM model
READ   DRAM model -> channel -> DQ pad_esd + odt_pullup (ODT mode) -> 4 x strongarm (Vref +- h1 from vref_ladder)
         -> 4 x sr_latch -> dfe_select -> rx_deserializer (1:8) -> q0..q7, ck250_rx
CLOCK  DRAM RCK -> channel -> RCK pad_esd + one odt_pullup leg (rck_term_enable) -> rck_receiver (vs vref_ck, duty trim)
         -> dll_delay_line (bias from dll_bias_dac, balance trim in the line) -> phase_select -> clock_trim -> CK, CKB
         dll_phase_detector and dll_duty_detector on the taps -> nervelane_ctrl
ZQ     zq_replica (pull-up and pull-down replica legs, 240 ohm reference) -> nervelane_ctrl -> pu_code, pd_code
```

## Results

Every figure below comes from the CI run of this change on a clean clone, through `signoff run signoff/lane.toml` and `signoff run signoff/dll.toml`. The DLL's delay line, bias DAC and phase detector are simulated from their extracted layouts (capacitance only), and every other block from its schematic.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, write / read | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| bits compared, write / read | 127 / 127 | 127 / 127 | 127 / 127 | at least 127 each |
| read eye height at the slicer input, h1 applied | 377.8 mV | 374.5 mV | 351.5 mV | at least 180 mV at slow |
| read eye width, open by 50 mV | 0.812 UI | 0.706 UI | 0.695 UI | at least 0.45 UI at slow |
| write eye at the DRAM die, height / width open by 50 mV | 280.9 mV / 0.649 UI | 257.1 mV / 0.598 UI | 307.3 mV / 0.670 UI | none |
| write window at the DRAM's 0.75 VDD threshold | 0.647 UI | 0.587 UI | 0.625 UI | none |
| energy per bit, write and read burst, DBI off | 20.33 pJ/bit | 18.00 pJ/bit | 22.68 pJ/bit | at most 30 at typical (stretch 22) |
| model eye against the transistor eye (lane.model_eye_error_pct) | 3.30 % | 2.35 % | 4.98 % | at most 20 % |
| model sampling instant minus the lane's | +16.4 ps | -31.7 ps | +20.9 ps | none |
| model read eye height (model.read_eye_height_mv) | 402.3 mV | 378.8 mV | 421.5 mV | at least 180 mV |
| model timing margin at 1e-12 (model.timing_margin_ui) | 0.610 UI | 0.614 UI | 0.614 UI | at least 0.25 UI (stretch) |
| ZQ: driver pull-down / ODT at the pad, large-signal V/I with the pad held at VDD/2 | 47.66 / 48.39 ohm | 48.10 / 48.70 ohm | 48.09 / 48.98 ohm | 44 to 52 ohm |
| ZQ replica residual, worst of 30 mismatch samples at typical | 1.30 % | | | at most 1.5 % |
| slicer offset, worst of 30 mismatch samples at typical | 22.97 mV | | | at most 25 mV |
| DLL phase error of the eight phases (dll bench) | 2.44 deg | 1.54 deg | 2.97 deg | at most 5 degrees |
| DLL phase error, 10 mismatch samples at typical | no lock in any sample (0.80 to 4.17 deg at the codes left) | | | at most 5 degrees |
| logic bench failures / unknown outputs after reset | 0 / 0 | no corner | no corner | 0 / 0 |
| delay line range, extracted line alone (signoff/dll.toml) | 30.4 % | 21.1 % | 25.0 % | at least 25 % |
| bias DAC DNL, codes 1 to 511, extracted DAC alone | 0.291 LSB | 0.410 LSB | 0.465 LSB | at most 0.5 LSB |
| phase detector residual, extracted detector alone | 0.023 deg | 0.383 deg | 0.360 deg | at most 0.3 degrees |

The lane's codes at each corner were found in the same run by the RTL sequencer (`tb/train.py`) closed around the model's plant of that corner, and went straight into the transistor lane:

| Code | typical | slow | fast |
|---|---|---|---|
| pd_code / pu_code | 28 / 27 | 53 / 44 | 10 / 15 |
| sel_hi / sel_lo / sel_ref | 87 / 67 / 28 | 87 / 67 / 28 | 87 / 67 / 28 |
| dll_code / balance / rck_duty | 138 / 22 / 29 | 223 / 16 / 8 | 97 / 26 / 50 |
| phase / trim | 2 / 1 | 0 / 0 | 3 / 8 |
| training status | all passed | all passed | all passed |

The lane rows and the agreement row come from the lane bench (`benches/lane.py`), the model rows from the model bench (`benches/model_bench.py`, a model built from block runs at the corner), the ZQ rows from the zq bench, the DLL rows from the dll bench (`benches/dll.py`, the transistor detectors deciding on the real read-clock path), the slicer row from the slicer bench with the kit's mismatch models, the logic row from RTL simulation in Icarus Verilog, and the last three rows from one deck on each drawn cell alone. Nothing here is a bit error ratio. The lane compares 127 bits each way, and ngspice's devices are silent in transient. The channel is the project's own RLGC model (50 ohm, 8 dB at 1 GHz), and no compliance with a standard is claimed.

The DLL locks on its drawn detectors at typical, slow and fast, but on no mismatch sample, because the strongarm's kick-back sets the decisions there. The extracted delay line misses its range at slow by the drawn wiring on its taps, and the extracted phase detector misses its residual at slow and fast. These and the other open items are listed with their figures in `signoff/pending`, which CI prints. The CI run on commit 391dc25 (the code of b85f2a1, the same figures) took 162.6 CPU-minutes in all, 29 minutes on an otherwise idle 8-core machine, over the plan's 150 (ci_cpu in `signoff/pending`); runs of the same code on b85f2a1 and 23e4114 took 141.2 and 127.7.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It judges every row of the specification in `signoff/lane.toml`, which includes the locked limits of `signoff/lane.limits.toml`, and the drawn DLL's rows in `signoff/dll.toml`, which includes `signoff/dll.limits.toml` and runs Magic's and KLayout's DRC, netgen LVS and the extraction on the three drawn cells. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every unmet row, every part not built yet and every fault not planted yet, each with its reason.

## Quick start

You need ngspice 45 or newer, Icarus Verilog 12 or newer, Magic, netgen and KLayout (which signoff runs on the drawn cells), the SKY130 PDK under `$PDK_ROOT` (sky130A), `signoff`, and Python 3.11 with the packages of `requirements.txt`. Debian's ngspice package is 44.2. `.ci/run` installs the Debian packages it uses when they are missing (make, patch, python3, pip, ngspice, iverilog), so on a machine without ngspice it would install 44.2 and then stop, because the project needs ngspice 45.

Build the gm/ID and delay tables (`build/tables/`), the channel netlist and the DLL's layout (`build/layout/`):

    make all

Run the whole transistor lane at one corner. The bench characterises the blocks, trains the RTL on the model's plant, runs the write and read bursts with the trained codes, and prints the bit errors, eyes, energy by supply and the model's agreement. It also rewrites `doc/read_eye_typical.png` and `doc/write_eye_typical.png`:

    make lane CORNER=typical

Targets that simulate circuits run at the corner you give as `CORNER`, typical by default:

| Target | What it runs |
|---|---|
| `make model` | block characterisation and the statistical model, with the trained instant and the timing margin |
| `make dll` | DLL lock on the transistor detectors through `signoff sim` |
| `make zq` | ZQ search on the transistor replica through `signoff sim` |
| `make logic` | the logic bench and the reset test (RTL, no corner) |
| `make blocks` | every block deck in `benches/blocks/` |
| `make layout` | the DLL's delay line, bias DAC and phase detector into `build/layout/` (`make layout-png` redraws `doc/dll_layout.png`) |
| `make crossed` | every block deck at slow_cold, fast_hot, slow_lowrc and fast_highrc, outside CI |
| `make phase-scan` | the read eye at all eight phases |
| `make test` | the pytest suite |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, grouped tx, rx, clock, pad and zq, and the lane's write and read fragments |
| benches/ | the lane, model, dll, zq and slicer benches, block decks, the DRAM model, clock and word sources, measurement code |
| channel/ | RLGC channel generator, its SPICE ladder and scikit-rf network |
| model/ | the statistical eye, the stated impairments, the plant file and the register defaults |
| rtl/ | SystemVerilog logic: sequencer, ZQ engine, DLL loops, read training, PRBS7, gearboxes, DBI-DC, registers |
| tb/ | cocotb logic bench, reset test, plant loader and `train.py` |
| sizing/ | gm/ID and delay table generator |
| layout/ | the gdstk script that draws the DLL's cells |
| signoff/ | lane.toml, dll.toml, the locked limits, pending |
| tests/ | pytest for the measurement, channel, stimulus, table, model, ZQ, DLL and logic code, and the planted faults |
| doc/ | datasheet, design review, design notes, plots |
| .ci/ | the CI script |
