# nervelane

nervelane is the DQ slice of a GDDR-style memory-controller PHY on SKY130 at 1.8 V. It writes and reads a graphics DRAM at 2 Gb/s per pin with single-ended NRZ and POD signalling (termination to VDD), clocked at half rate by 1 GHz clocks. The DRAM forwards a 1 GHz read clock beside the data, which a four-stage current-starved DLL locked to T/8 turns into eight phases 45 degrees apart. The driver and the on-die termination are segmented legs of 240 ohm with binary fingers for ZQ calibration, and the receiver is a one-tap loop-unrolled DFE of four StrongARM slicers. Energy per bit is the figure the slice is judged on.

Every block is a hand-written SPICE subcircuit of SKY130 devices under `circuits/`. The lane bench carries PRBS7 through the pads and the project's own channel model in ngspice, both ways.

## Block diagram

```
WRITE  word registers 250 MHz -> tx_serializer (8:1, half-rate 2:1 mux) -> tx_predriver
         -> tx_pulldown + odt_pullup (driver mode) -> pad_esd -> DQ -> channel -> DRAM model
READ   DRAM model -> channel -> DQ pad_esd + odt_pullup (ODT mode) -> 4 x strongarm (Vref +- h1 from vref_ladder)
         -> 4 x sr_latch -> dfe_select -> rx_deserializer (1:8) -> q0..q7, ck250_rx
CLOCK  DRAM RCK -> channel -> RCK pad_esd + one odt_pullup leg -> rck_receiver (vs vref_ck)
         -> dll_delay_line (bias from dll_bias_dac) -> phase_select -> clock_trim -> CK, CKB
```

## Results

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, write and read | 0 of 254 | 27 of 254 | 19 of 254 | 0 |
| bits compared, write / read | 127 / 127 | 127 / 127 | 127 / 127 | at least 127 each |
| read eye height at the slicer input, h1 applied | 413 mV | 325 mV | closed (-8 mV) | at least 180 mV at slow |
| read eye width, open by 50 mV | 0.815 UI | 0.817 UI | 0 UI | at least 0.45 UI at slow |
| write eye at the DRAM die, height / width | 256 mV / 0.657 UI | 137 mV / 0.593 UI | 369 mV / 0.712 UI | none |
| energy per bit, write and read burst, DBI off | 14.9 pJ/bit | 11.7 pJ/bit | 18.3 pJ/bit | at most 30 at typical (stretch 22) |

Every figure comes from the lane bench (`benches/lane.py`) run by hand at each corner with the codes of `benches/codes.toml`, which were chosen at typical, on schematics. Slow and fast run the typical codes, so their misses stand in `signoff/pending` until ZQ and read training exist. The DLL is not drawn yet, so no figure is from an extracted layout, and the rows that ask for the extracted DLL are met on the schematic only.

The figures come from schematics with estimated wire loads, with no layout extracted yet. Nothing here is a bit error ratio: the lane compares 127 bits each way, and ngspice's devices are silent in transient. The channel is the project's own RLGC model (50 ohm, 8 dB at 1 GHz), and no compliance with a standard is claimed.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It judges every row of the specification in `signoff/lane.toml`, which includes the locked limits `signoff/lane.limits.toml`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every unmet row, every block of the plan not built yet and every fault not planted yet, each with its reason.

## Quick start

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), `signoff`, and Python 3.11 with the packages of `requirements.txt`.

Run the whole transistor lane at the typical corner. It prints the bit errors, bits compared, eye and energy by supply, and writes `doc/read_eye_typical.png` and `doc/write_eye_typical.png`:

    make lane

Pass the tests:

    make test

`make all` builds the gm/ID and delay tables (`build/tables/`) and the channel netlist, `make blocks CORNER=slow` runs the block benches at one corner, and `make signoff` runs `signoff run` on every configuration in `signoff/`.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, grouped tx, rx, clock, pad; the lane's write and read fragments |
| benches/ | the lane bench, block benches, the DRAM model, clock and word sources, measurement code, lane codes |
| channel/ | RLGC channel generator, its SPICE ladder and scikit-rf network |
| sizing/ | gm/ID and delay table generator |
| signoff/ | lane.toml, the locked limits, pending |
| tests/ | pytest for the measurement, channel, stimulus and table code |
| doc/ | datasheet, design review, design notes, plots |
