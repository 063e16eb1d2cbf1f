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

RESULTS_TABLE

The figures come from schematics with estimated wire loads, with no layout extracted yet. Nothing here is a bit error ratio: the lane compares 127 bits each way, and ngspice's devices are silent in transient. The channel is the project's own RLGC model (50 ohm, 8 dB at 1 GHz), and no compliance with a standard is claimed.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It judges every row of the specification in `signoff/lane.toml`, which includes the locked limits `signoff/lane.limits.toml`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every unmet row, every block of the plan not built yet and every fault not planted yet, each with its reason.

## Quick start

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), `signoff`, and Python 3.11 with the packages of `requirements.txt`.

Run the whole transistor lane at the typical corner. It prints the bit errors, bits compared, eye and energy by supply, and writes `doc/read_eye.png` and `doc/write_eye.png`:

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
