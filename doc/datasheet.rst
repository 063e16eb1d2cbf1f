nervelane datasheet
===================

nervelane is one DQ slice of a GDDR-style memory-controller PHY on SKY130 at 1.8 V. It carries 2 Gb/s NRZ with POD signalling in both directions over the project's channel model, clocked at half rate. The DRAM forwards a 1 GHz read clock, which a four-stage current-starved DLL locked to T/8 turns into eight phases. Two duty loops, one on the receiver's trim and one on the delay line's balance trim, hold the complement phases. The driver and the on-die termination are 240 ohm legs with binary fingers set by ZQ calibration, and the receiver is a one-tap loop-unrolled DFE of four StrongARM slicers. The SystemVerilog logic calibrates ZQ, locks the DLL, trains the read phase and aligns the words.

Every figure on this page names the bench or deck and the corner that made it, and says whether it comes from the schematic, from the model or from RTL simulation. The schematics carry estimated wire loads. No layout is extracted, so no row that asks for an extracted DLL is met by any run here.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Junction temperature
     - Passives
     - Use
   * - typical
     - tt
     - 1.80 V
     - 27 C
     - nominal
     - CI
   * - slow
     - ss
     - 1.71 V
     - 105 C
     - high R and C
     - CI
   * - fast
     - ff
     - 1.89 V
     - -40 C
     - low R and C
     - CI
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high R and C
     - crossed, outside CI
   * - fast_hot
     - ff
     - 1.71 V
     - 105 C
     - low R and C
     - crossed, outside CI
   * - slow_lowrc
     - ss
     - 1.71 V
     - 105 C
     - low R and C
     - crossed, outside CI
   * - fast_highrc
     - ff
     - 1.89 V
     - -40 C
     - high R and C
     - crossed, outside CI

Lane results
------------

The lane bench (``benches/lane.py``) trains the lane at each corner before it runs. It characterises the blocks at the corner, builds the model's plant file, runs the RTL's training on that plant through ``tb/train.py``, and then runs the transistor lane with the codes that training found. The write run carries 127 PRBS7 bits from the serialiser through the predriver, legs, pad and channel into the DRAM model and compares them at the DRAM die. The read run carries 127 PRBS7 bits from the DRAM model's 48 ohm driver through the channel, pad, slicers, DFE and deserialiser, clocked by the forwarded read clock through the receiver, DLL, phase select and trim, and compares the deserialiser's words. Both detectors of the DLL sit on its taps with their strobes parked, so the taps carry their real load.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - PRBS7 bit errors, write / read
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - bits compared, write / read
     - 127 / 127
     - 127 / 127
     - 127 / 127
     - at least 127 each
   * - read eye height at the slicer input, h1 applied
     - 399.7 mV
     - 386.5 mV
     - 419.4 mV
     - at least 180 mV at slow
   * - read eye width, open by 50 mV
     - 0.823 UI
     - 0.795 UI
     - 0.779 UI
     - at least 0.45 UI at slow
   * - read eye centre minus the sampling instant
     - -14.8 ps
     - -29.8 ps
     - -29.9 ps
     -
   * - Vref / h1, read from the simulated thresholds
     - 1391.8 / 70.3 mV
     - 1322.3 / 66.8 mV
     - 1463.3 / 73.9 mV
     -
   * - write eye height at the DRAM die, no equalisation
     - 278.6 mV
     - 257.1 mV
     - 304.0 mV
     -
   * - write eye width, open by 50 mV
     - 0.648 UI
     - 0.598 UI
     - 0.668 UI
     -
   * - write window at the DRAM's 0.75 VDD threshold
     - 0.634 UI
     - 0.587 UI
     - 0.601 UI
     - at least 0.45 UI at slow (target)
   * - energy per bit, write and read burst, DBI off
     - 17.62 pJ
     - 15.83 pJ
     - 18.91 pJ
     - at most 30 at typical (stretch 22)
   * - model eye height at the lane's instants
     - 405.1 mV
     - 388.9 mV
     - 431.2 mV
     -
   * - lane.model_eye_error_pct
     - 1.36 %
     - 0.64 %
     - 2.83 %
     - at most 20 %
   * - model's sampling instant minus the lane's
     - -16.1 ps
     - -41.4 ps
     - -33.5 ps
     -
   * - training status
     - duty_fail
     - duty_fail
     - all passed
     -

These figures come from the lane bench run by hand at each corner (``SIGNOFF_CORNER=CORNER python3 benches/lane.py``) on the schematic. The model rows compare the model's deterministic eye, taken at the lane's own CK and CKB edges, with the transistor eye. The read eye is taken at the slicer input at each bit's own CK or CKB rising edge with h1 applied, and its width is the span of one offset common to every instant over which the eye stays open by 50 mV. The write eye is given open by 50 mV and as the window in which every bit is right at the DRAM's fixed 0.75 VDD threshold.

In these by-hand runs on earlier cells the balance loop ended with duty_fail at typical and slow, so the lane ran there with the balance trim at its safe code 16. In the CI run of this change, on the drawn DLL, training passes at typical, slow and fast (table below).

The runs above were made by hand on earlier cells, schematic. The table below is the lane bench as ``signoff run signoff/lane.toml`` ran it in the CI run of this change, on a clean clone, with the DLL's delay line, bias DAC and phase detector extracted from their layout and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure (lane bench in the CI run's signoff run, DLL extracted)
     - typical
     - slow
     - fast
   * - bit errors, write / read, of 127 / 127
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - read eye height / width
     - 377.8 mV / 0.812 UI
     - 374.5 mV / 0.706 UI
     - 351.5 mV / 0.695 UI
   * - write eye height / width / window at the threshold
     - 280.9 mV / 0.649 UI / 0.647 UI
     - 257.1 mV / 0.598 UI / 0.587 UI
     - 307.3 mV / 0.670 UI / 0.625 UI
   * - energy per bit
     - 20.33 pJ
     - 18.00 pJ
     - 22.68 pJ
   * - lane.model_eye_error_pct
     - 3.30 %
     - 2.35 %
     - 4.98 %
   * - model's sampling instant minus the lane's
     - +16.4 ps
     - -31.7 ps
     - +20.9 ps
   * - dll_code / balance / rck_duty / phase / trim
     - 138 / 22 / 29 / 2 / 1
     - 223 / 16 / 8 / 0 / 0
     - 97 / 26 / 50 / 3 / 8
   * - training status
     - all passed
     - all passed
     - all passed
   * - CPU-s, write run / read run / whole bench
     - 138 / 344 / 658
     - 137 / 303 / 625
     - 143 / 437 / 782

Training now passes at typical, slow and fast. The model takes the line's own duty from the open-loop run nearest the lock, counts an open-loop run whose taps are more than T/8 off in duty as dead, and drives its chain run at the duty that training will reach, so the receiver trim at slow lands at code 8 inside its range. The plant's stage delay at the trained code is within 0.3, 3.5 and 5.6 ps of the lane's at typical, slow and fast, but its duty laws still miss the lane's taps by up to 8 ps at typical and 17 ps at fast (model_dll_duty in signoff/pending).

With the trained codes CKB's rising edge follows CK's by 505.0 ps at typical, 483.5 ps at slow and about 475 ps at fast, against 500 ps plus or minus 5 ps. Because every bit is sampled at its own edge, this spacing now reaches the read eye. The eye's centre lies 15 to 30 ps from the sampling instant.

Trained codes
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Code
     - typical
     - slow
     - fast
   * - pd_code / pu_code
     - 28 / 27
     - 53 / 44
     - 10 / 15
   * - leg_en / odt_leg_en
     - 31 / 31
     - 31 / 31
     - 31 / 31
   * - sel_hi / sel_lo / sel_ref
     - 87 / 67 / 28
     - 87 / 67 / 28
     - 87 / 67 / 28
   * - dll_code / balance / rck_duty
     - 138 / 22 / 29
     - 223 / 16 / 8
     - 97 / 26 / 50
   * - phase / trim
     - 2 / 1
     - 0 / 0
     - 3 / 8

These are the codes of the CI run's lane bench, DLL extracted. The by-hand runs of the first table trained on earlier cells to dll_code, balance and rck_duty of 122, 16 and 22 at typical, 142, 16 and 14 at slow and 69, 22 and 37 at fast, with phase and trim 6 and 8, 4 and 5, and 7 and 4.

The lane no longer runs the codes of ``benches/codes.toml``. That file is kept as the record of the first cut's codes and as the ladder's tap law. With those codes and the present wiring, the lane at typical reads 0 / 0 errors, a read eye of 429.2 mV and 0.812 UI with the instant 78 ps off the eye centre, and 17.38 pJ/bit (lane bench with ``--first-cut-codes``, schematic).

Energy
~~~~~~

.. list-table::
   :header-rows: 1

   * - Supply, at typical
     - pJ/bit
   * - DRAM model's termination over the write burst
     - 4.10
   * - DQ legs as ODT over the read burst
     - 3.98
   * - DQ legs as the driver's pull-up over the write burst
     - -0.01
   * - serialiser and predriver, both bursts
     - 0.88
   * - ladder, slicers, latches, DFE and deserialiser, both bursts
     - 0.52
   * - read-clock receiver, both bursts
     - 0.48
   * - bias DAC, delay line, phase select and trim, both bursts
     - 4.51
   * - DLL phase and duty detectors, both bursts
     - 3.05
   * - read-clock termination (one 240 ohm leg), both bursts
     - 2.81
   * - Total (limit 30, stretch 22)
     - 20.33

Energy per bit is the energy of every IP supply and of the DRAM model's termination over the write burst and the read burst, divided by the 254 bits (lane bench in the CI run's signoff run, typical, DLL extracted, the rest schematic). The pull-up line is slightly negative because the pad's overshoot returns charge through the ESD diode. Each direction is simulated on its own, so a block idle in one burst is charged at its idle power there. The read-clock receiver, DLL and termination are charged to this pin alone, although the byte's nine pins share them. The other pins' tap buffers run from their own supply (0.33 pJ/bit at typical) and are left out of the total. At fast the clock supply splits into 0.62 pJ/bit for the receiver, 5.17 pJ/bit for the DAC, line, phase select and trim, and 3.52 pJ/bit for the detectors, and the total is 22.68 pJ/bit.

Against this table in the previous change (17.67 pJ/bit at typical, schematic) the drawn DLL costs 2.7 pJ/bit more. Of it 2.0 pJ/bit is the phase detector, whose splitters were redrawn with 7.56/19.8 um output inverters to swing their drawn routes and which run on the taps while the strobe is parked, and 0.6 pJ/bit is the clock supply driving the extracted wiring. The clock path stands at about four times its budget of 2 pJ/bit, although the total meets both the limit and the stretch at typical. A clock enable on the detector's splitters outside lock and tracking would take most of the 3.05 pJ/bit away.

Model
-----

The model bench (``benches/model_bench.py``) characterises the blocks at the corner in short runs (the DLL's drawn cells from their extraction, the rest from schematics), composes the plant file, trains the RTL on it, and gives the read eye at the trained instant. Its deterministic eye uses the lane's definition (the 127-bit PRBS7 with h1 applied, no offset, noise or jitter). The stated impairments enter only the statistical eye, the bathtub and the timing margin.

The table below comes from model bench runs on the schematic cells of an earlier change. In the CI run of this change, with the DLL extracted, the model bench gave a read eye of 402.3, 378.8 and 421.5 mV and a timing margin of 0.610, 0.614 and 0.614 UI at typical, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model from schematic blocks)
     - typical
     - slow
     - fast
     - Limit
   * - model.read_eye_height_mv, with h1, at the trained instant
     - 399.9
     - 378.9
     - 420.4
     - at least 180
   * - model.timing_margin_ui, opening at 1e-12
     - 0.598
     - 0.610
     - 0.610
     - at least 0.25 (stretch)
   * - read eye width, open by 50 mV
     - 0.828 UI
     - 0.826 UI
     - 0.830 UI
     -
   * - trained phase / trim
     - 7 / 1
     - 4 / 7
     - 3 / 15
     -
   * - trained instant from the model's window centre
     - 3.0 ps
     - 1.0 ps
     - 2.4 ps
     -
   * - residual phase error used
     - 23.2 ps
     - 20.8 ps
     - 21.9 ps
     -
   * - noise at dq_core, .noise from 1 MHz to 50 GHz
     - 99 uV rms
     - 109 uV rms
     - 92 uV rms
     -
   * - write eye at the DRAM die, height / width
     - 331 mV / 0.750 UI
     - 311 mV / 0.750 UI
     - 351 mV / 0.754 UI
     -
   * - CPU time of the whole bench
     - 149 s
     - 147 s
     - 189 s
     - about 180 s

.. list-table:: Stated impairments of the timing margin
   :header-rows: 1

   * - Item
     - Value
     - Treatment
   * - slicer offset
     - 25 mV
     - threshold moved by plus and by minus 25 mV, the worse kept
   * - slicer input-referred noise
     - 1.0 mV rms
     - added in quadrature to the .noise result
   * - termination, pad and channel noise at dq_core
     - 92 to 109 uV rms
     - Gaussian, from .noise
   * - deterministic jitter, read clock against data
     - 10 ps peak to peak
     - dual Dirac
   * - random jitter, read clock against data
     - 2.0 ps rms
     - Gaussian
   * - residual phase error
     - 5 degrees plus half the corner's largest trim step
     - static, of either sign, the worse kept

The model bench's codes come from its own characterisation run, a few minutes apart from the lane's, while the cells were still changing, so its trained phase and trim differ from the lane's. Each bench trains on its own plant. The model bench also ran before read training learned to centre in time. On the same typical plant the present RTL picks phase 6, trim 9, 2.2 ps before the model eye's centre (``tb/training_trace.py``).

.. figure:: bathtub_typical.png

   Read bathtub from the model at typical, against the sampling instant from the trained instant, with offset and noise alone and with jitter and phase error added (model bench, typical).

Training
--------

After reset the sequencer calibrates ZQ, locks the DLL and runs both duty loops, then trains the read phase of every pin and aligns the words. Each step ends in a status bit, and a step that fails loads safe codes and reports.

1. ZQ compares the pull-up replica against the 240 ohm reference on the zq pin, then the pull-down replica against the calibrated pull-up. Each 6-bit code is found by two interleaved successive approximations, one for each swap position of the comparator, and the code applied is the mean of the two crossings. The whole calibration takes 24 comparisons, about 6.2 us.
2. The DLL searches its 9-bit code by successive approximation on swapped pairs of phase decisions. The receiver's duty trim is then searched on CKD225 and the balance trim on CKD0, and the lock is searched again over plus and minus 32 codes. Tracking then takes one phase pair, one CKD225 pair and one CKD0 pair in turn.
3. Lock is declared after four reversals, and only while the clock-activity detector accepts ck_in and the code is off 0 and 511. Lock fails after 64 phase pairs without it, and a duty trim fails when either crossing of its pair ends on a rail.
4. Read training sweeps each phase over its own trim span, from the delay table, so every step is later in time. Each setting is checked on 127 or more PRBS7 bits, with no run longer than PRBS7 allows. The widest passing window is found, both of its edges are probed, and the setting of any phase nearest the window's centre in time is applied. Training fails when no setting passes and when every setting passes.
5. A known word (0x4D2E87F1) aligns each pin by bit-slip, and read_ready rises.

Every change of phase or trim is made with ck_en low and the deserialiser and the FIFO's write side held in reset. Counting starts 176 ns after release, past the last bit of the previous setting. DBI-DC is forced off during training. If the read clock stops, lock and read_ready drop, the codes freeze, and after the clock returns the lane relocks, trains and realigns. ZQ repeats while the pin is idle, and new codes are applied only between bursts.

On the model's plants the whole sequence takes 61.8 us at typical, 71.3 us at slow and 71.5 us at fast (``tb/train.py``, RTL in Icarus Verilog). The trace below checks 65 settings over trim spans of 7 to 9 codes, probes both window edges once, and agrees with the model eye at every one of them. It was drawn only for pin 0 at typical, and the slow and fast plants were not traced.

.. figure:: training_trace_typical.png

   Read training sweep of pin 0 on the model's typical plant (``tb/training_trace.py``, RTL training in Icarus on the plant from the schematic characterisation). The passing window runs from 2488.5 to 2904.0 ps after the read-clock launch edge (415.5 ps, wrapping past the end of the sweep), the logic's centre is 2696.2 ps, and the final setting is phase 6, trim 9 at 2692.8 ps, 2.2 ps before the model eye's centre. The failing settings show the testbench's flipped bits, not a bit error ratio.

Handshake timing
~~~~~~~~~~~~~~~~

Every output of the logic to the analog blocks is a register on clk_core (62.5 MHz, 16 ns), and every decision is the raw output of its comparator. The logic forms the decision XOR swap.

.. list-table::
   :header-rows: 1

   * - Loop
     - Slot
     - Strobe
     - Decision sampled
   * - ZQ (zq_replica)
     - 16 clk cycles, codes, step and swap change at its start
     - high in cycles 8 to 11
     - at the end of cycle 15, 128 ns after the strobe rises
   * - DLL phase and duty (dll_phase_detector, dll_duty_detector)
     - 8 clk cycles, codes and swap change at the end of cycle 0
     - high in cycle 7
     - at the end of cycle 7, 16 ns after the strobe rises
   * - Read training
     - ck_en falls at cycle 0, deser_rst_n at 2, codes change at 3, ck_en rises at 5, deser_rst_n at 6
     -
     - counting from cycle 17, 5 words a check or a time-out after 40 cycles

The clock-activity detector counts ck_div (ck_in divided by 8) over windows of 256 clk cycles and accepts the clock after four windows in a row of 128 plus or minus 1 counts of four ck_div cycles (plus or minus 0.8 %). Eight clk cycles without a change clear it at once.

Registers
~~~~~~~~~

The register port has a 6-bit address and 16-bit data. Defaults come from ``rtl/regs_defaults.svh``, which ``model/defaults.py`` generates from the model's typical plant.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Default
     - Meaning
   * - 0
     - vref_code
     - 7
     - 77
     - ladder tap of Vref
   * - 1
     - h1_code
     - 6
     - 10
     - DFE tap in ladder steps, 0 turns the DFE off
   * - 2
     - sel_ref
     - 7
     - 28
     - ladder tap of the read-clock receiver's reference
   * - 3
     - dbi_enable
     - 1
     - 1
     - DBI-DC in mission mode, forced off during training
   * - 4
     - trim_span (all)
     - 5
     - 8
     - writes the trim span of every phase, 1 to 16 codes
   * - 5
     - zq_interval
     - 16
     - 64
     - periodic ZQ interval in units of 1,024 clk cycles, 0 turns periodic ZQ off
   * - 8 to 15
     - trim_span of phase 0 to 7
     - 5
     - 8
     - trim codes that span one phase step, 1 to 16
   * - 16 to 23
     - phase_delay of phase 0 to 7
     - 10
     - 125 ps a phase
     - delay of phase p at trim 0 after phase 0, ps, 0 to 999
   * - 32 to 47
     - trim_delay of code 0 to 15
     - 10
     - 16 ps a code
     - delay of trim code t after trim 0, ps, 0 to 999

The thresholds follow from these registers. sel_hi is vref_code plus h1_code, held at 127, and sel_lo is vref_code minus h1_code, held at 0. Software writes the span, phase-delay and trim-delay registers from the clock path's delay table at the locked code before training.

Status
~~~~~~

.. list-table::
   :header-rows: 1

   * - Output
     - Asserted when
   * - clock_active
     - the activity detector accepts ck_in at 1 GHz
   * - zq_done / zq_fail
     - ZQ has finished / a ZQ code ended at 0 or 63 or a search overran, with both codes at 32
   * - lock / lock_fail
     - the DLL is locked / 64 phase pairs passed without lock, with the safe codes 256, 32 and 16
   * - duty_fail
     - a crossing of the receiver trim or balance trim pair ended on a rail, with that trim at its safe code
   * - train_done / train_fail
     - training has finished / no setting passed, or every setting passed
   * - align_done / align_fail
     - word alignment has finished / a pin did not find the known word in 63 slips
   * - pin_fail[8:0]
     - the pin failed training or alignment
   * - read_ready
     - lock, training and alignment passed, and the read clock is present
   * - dbi_active
     - DBI-DC is on and training is not running

Logic results
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (RTL in Icarus Verilog 13, cocotb 2.1)
     - Value
     - Limit
   * - logic.failures, logic bench (model's plants for bring-up, synthetic plants for the other cases)
     - 0 of 246 checks
     - 0
   * - logic.reset_unknown_outputs, reset test over 41 outputs
     - 0
     - 0
   * - worst centring error, eye moved through one phase step at 1.04, 2 and 2.4 phase steps of trim
     - 13.3 ps
     - half a trim step plus 5 ps (15.0 ps)
   * - Yosys generic cells / flip-flops of nervelane_ctrl
     - 41,930 / 5,866
     -

An off-line model of the same training algorithm, over 250 eye positions a UI, still finds a few positions up to 0.5 ps over the centring limit where no other phase's code falls inside a trim step (6 of 250 on the synthetic slow plant at 1.3 phase steps). A finer trim step would close this. The OpenROAD flow was not run, so the setup, hold, DRC and antenna rows stay open.

Block figures
-------------

Each block figure comes from the block's own deck, run at the corner with ``benches/spicerun.py``, on the schematic. A figure outside its budget stands as a row of ``signoff/pending``. The cells changed while these decks ran, so a block deck and the lane or model may have seen different states of a neighbouring cell. For example, deck dll_open_loop finds lock codes of 89, 93 and 94 at balance 16, while the model and the lane trained on the characterisation of their own run. The DLL's block figures in this section are schematic runs of the cells as they stood before they were drawn, with estimated wire loads. The drawn cells' figures, extracted, are in the section Drawn DLL cells.

Transmit path
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block, figure
     - typical
     - slow
     - fast
     - Budget
     - Deck
   * - tx_predriver, pull-up release to pull-down on, least
     - 74.7 ps
     - 98.9 ps
     - 56.0 ps
     - above 0
     - tx_predriver
   * - tx_predriver, pull-down release to pull-up on, least
     - 152.4 ps
     - 203.7 ps
     - 113.8 ps
     - above 0
     - tx_predriver
   * - tx_predriver, pad fall minus rise delay
     - -3.5 ps
     - +6.7 ps
     - -12.0 ps
     -
     - tx_predriver
   * - tx_predriver, worst gate edge, 20 to 80 %
     - 69.5 ps
     - 90.6 ps
     - 57.7 ps
     - 100 ps at slow
     - tx_predriver
   * - tx_predriver, pad fall after din
     - 424 ps
     - 531 ps
     - 334 ps
     -
     - tx_predriver
   * - tx_predriver, energy at the mid code / all legs
     - 1.24 / 1.64 pJ
     - 0.87 / 1.14 pJ
     - 1.35 / 1.82 pJ
     -
     - tx_predriver
   * - tx_serializer, spread of all dout edges on PRBS
     - 32.2 ps
     - 41.8 ps
     - 35.4 ps
     -
     - tx_serializer
   * - tx_serializer, dout duty distortion
     - 12.1 ps
     - 12.8 ps
     - 26.8 ps
     - 15 ps
     - tx_serializer
   * - tx_serializer, setup window, bit errors of 48
     - 1.69 ns, 0
     - 1.81 ns, 0
     - 1.61 ns, 0
     - 1 ns
     - tx_serializer
   * - tx_serializer, release times with the right bit order
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - all
     - tx_serializer_reset
   * - tx_serializer, lowest dout during reset
     - 1799 mV
     - 1709 mV
     - 1889 mV
     - high
     - tx_serializer_reset
   * - tx_serializer, error of the first word's bit 0 after release
     - 3.3 ps
     - 3.6 ps
     - 7.3 ps
     -
     - tx_serializer_reset

The serialiser deck loads dout with the real predriver and legs. At fast 8.1 ps of the duty distortion is already on the bench's ck1g, and both odd-slot edge classes move early together, so the error is in the clock's duty rather than in the ckt to ckc skew.

Legs, pad and ZQ
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block, figure
     - typical
     - slow
     - fast
     - Budget
     - Deck or bench
   * - tx_pulldown, code for 240 ohm, largest step
     - 27, 2.42 %
     - 53, 2.82 %
     - 9, 2.85 %
     - 3 to 60, 3 %
     - leg_codes.py
   * - odt_pullup, code for 240 ohm, largest step
     - 27, 2.63 %
     - 45, 2.62 %
     - 15, 2.65 %
     - 3 to 60, 3 %
     - leg_codes.py
   * - resistance beyond the nearer end of the range, pull-down / pull-up
     - 33.1 / 35.4 %
     - 8.9 / 18.2 %
     - 21.8 / 39.3 %
     - at least 5 %
     - leg_codes.py
   * - odt_pullup, linearity of one leg, VDD/2 to VDD
     - 5.06 %
     - 4.09 %
     - 6.46 %
     - 10 %
     - leg_codes.py
   * - read-clock leg through rck_term_enable, at the pull-up code
     - 240.9 ohm
     - 239.0 ohm
     - 239.6 ohm
     -
     - leg_codes.py
   * - pad_esd, pad, ESD and route at 0.75 VDD
     - 198.8 fF
     - 222.7 fF
     - 174.0 fF
     - 200 fF
     - pad_esd
   * - pad_esd, added by the legs, all off
     - 234.7 fF
     - 247.6 fF
     - 220.8 fF
     - 150 fF
     - pad_esd
   * - zq, pu_code / pd_code found
     - 27 / 28
     - 44 / 53
     - 14 / 9
     -
     - zq
   * - zq, driver pull-down at the pad, large-signal V/I with the pad held at VDD/2
     - 47.66 ohm
     - 48.10 ohm
     - 48.09 ohm
     - 44 to 52 ohm
     - zq
   * - zq, ODT at the pad at VDD/2
     - 48.39 ohm
     - 48.70 ohm
     - 48.98 ohm
     - 44 to 52 ohm
     - zq
   * - zq, residual of the replica
     - 0.90 %
     - 0.55 %
     - 0.89 %
     - 1.5 %
     - zq

The legs add 234.7 fF on the pad against 150 fF, mostly the pull-up's PMOS junction and overlap, and this stays open. Bits 5 and 6 of the pull-up leg are drawn as two and four copies of the bit-4 segment, which costs 12.5 fF on the pad but brings the replica's residual over 30 mismatch samples at typical to 1.30 % in its worst sample, against 1.5 %. A swapped pair of searches cannot tell which of two tied codes is nearer, so the pull-up keeps the weaker code on a tie (up to one step, +1.90 % at fast) and the pull-down takes the stronger one, which bounds the driver's error to one step. Calibrated at slow_cold and measured at slow, the pull-down moves 24.5 % and ODT 5.0 %, so ZQ must repeat within about 18 C of die heating (zq bench, run r15_drift). The replica is enabled by zq_en only while ZQ runs: it draws 3.98 mA while enabled and 0.039 uA while disabled at typical, and its comparator inputs settle within 0.25 mV 26 to 74 ns after zq_en rises at every corner, ahead of the first strobe at 128 ns (zq bench, schematic).

Receive path
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block, figure
     - typical
     - slow
     - fast
     - Budget
     - Deck or bench
   * - slicer, offset with no mismatch
     - 0.16 mV
     - 0.16 mV
     - 0.16 mV
     -
     - slicer
   * - slicer, worst offset of 30 mismatch samples
     - 22.97 mV
     - 21.72 mV
     - 21.09 mV
     - 25 mV
     - slicer
   * - slicer, sigma at 0.75 VDD
     - 9.5 mV
     - 9.7 mV
     - 10.0 mV
     -
     - slicer
   * - strongarm, resolve 10 mV at 1.35 V
     - 56 ps
     - 83 ps
     - 36 ps
     - 200 ps at slow
     - strongarm
   * - strongarm and sr_latch, clk to q at 1.35 V
     - 139 ps
     - 189 ps
     - 108 ps
     - 250 ps at slow
     - strongarm
   * - strongarm, resolve 10 mV at 0.8 V
     - 289 ps
     - 298 ps
     - 241 ps
     -
     - strongarm
   * - sr_latch, clk to q, and with a 3 mV input
     - 140 / 171 ps
     - 185 / 253 ps
     - 105 / 129 ps
     - 250 ps at slow
     - sr_latch
   * - dfe_select, CK to d_even valid / d_even hold after CKB
     - 279 / 445 ps
     - 379 / 605 ps
     - 215 / 333 ps
     - 400 ps at slow
     - dfe_select
   * - vref_ladder, step, INL
     - 7.03 mV, 0.001 LSB
     - 6.68 mV, 0.001 LSB
     - 7.38 mV, 0.001 LSB
     - 8 mV
     - vref_ladder
   * - vref_ladder, range
     - 0.851 to 1.744 V
     - 0.808 to 1.657 V
     - 0.893 to 1.831 V
     - 0.9 to 1.7 V
     - vref_ladder
   * - vref_ladder, kick-back left after 500 ps, vth_hi / vth_lo
     - 1.68 / 1.53 mV
     - 1.95 / 1.81 mV
     - 1.87 / 1.67 mV
     - 2 mV
     - vref_ladder
   * - rx_deserializer, bit errors of 96, release points framed alike
     - 0, 8 of 8
     - 0, 8 of 8
     - 0, 8 of 8
     - 0, all
     - rx_deserializer
   * - rx_deserializer, latency, q settled before ck250_rx
     - 6.99 ns, 2.00 ns
     - 7.17 ns, 2.17 ns
     - 6.88 ns, 2.01 ns
     - 1 ns settled
     - rx_deserializer
   * - rx_deserializer, energy
     - 0.128 pJ/bit
     - 0.117 pJ/bit
     - 0.137 pJ/bit
     -
     - rx_deserializer
   * - four slicers, latches, DFE and deserialiser at 10 mV overdrive, ladder thresholds
     - 0 of 96
     - 0 of 96
     - 0 of 96
     - 0
     - r7_rx_path

The slicer bench bisects the input offset over plus and minus 80 mV at 0.75 VDD and at VDD/2 and reports the larger. The strongarm's resolve time at 0.8 V matters only to ZQ and the DLL detectors, whose strobes leave tens of nanoseconds. The ladder is ratiometric, so its range at 1.71 V is 0.808 to 1.657 V and reaches 1.7 V only from 1.76 V of supply. Covering 0.9 V at 1.89 V and 1.7 V at 1.71 V would need 133 taps of the 256-unit string, which 128 codes cannot reach, so the range budget is out of reach for this selector width. Thresholds above VDD minus 50 mV carry no POD data, and the taps were kept at 121 to 248. The kick-back left at slow rose from the first cut's 1.71 mV to 1.95 mV, and the same deck with the first cut's ladder gives 1.94 mV, so the resized slicer's larger kick sets it rather than the lighter selectors. The present cell has five decoupling capacitors on each threshold, and the typical, slow and fast rows were run with four, so they are upper bounds. Decks sr_latch and dfe_select run the resized strongarm in front of the unchanged latch and DFE, with no bit errors at any corner.

Read clock and DLL
~~~~~~~~~~~~~~~~~~

The balance trim sits in the delay line. Each stage carries a small PMOS source and NMOS sink on its output, fed from a sign-and-magnitude reference in the line whose units mirror vbn and vbp, so a higher balance code makes every stage rise earlier and fall later. The bias DAC sets only the stage current.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - typical
     - slow
     - fast
     - Budget
     - Deck
   * - dll_delay_line, lock code for 125 ps a stage at balance 16
     - 93
     - 112
     - 77
     -
     - dll_open_loop
   * - dll_delay_line, stage delay at code 0 and 511
     - 160.3, 78.3 ps
     - 160.4, 93.5 ps
     - 157.2, 65.0 ps
     - below 375 ps
     - dll_open_loop
   * - dll_delay_line, range margin at the nearer end
     - 28.3 %
     - 25.2 %
     - 25.8 %
     - 25 %
     - dll_open_loop
   * - dll_delay_line, rise minus fall at lock, balance 16
     - +4.2 ps
     - -3.1 ps
     - +9.9 ps
     - 2 ps at typical
     - dll_open_loop
   * - dll_delay_line, tap swing at code 0, worst low / high
     - 0.033 V / 0.972 VDD
     - 0.039 V / 0.982 VDD
     - 0.040 V / 0.956 VDD
     - full swing
     - dll_open_loop
   * - dll_bias_dac, step near lock
     - 0.296 ps
     - 0.202 ps
     - 0.367 ps
     - 0.4 ps
     - dll_open_loop
   * - dll_bias_dac, DNL near lock
     - 0.07 LSB
     - 0.33 LSB
     - 0.31 LSB
     - 0.5 LSB
     - dll_open_loop
   * - dll_bias_dac, error 30 ns after a jump from code 511
     - 0.14 LSB
     - 0.38 LSB
     - 0.05 LSB
     - settled
     - dll_open_loop
   * - dll_bias_dac, code 0 current over lock current
     - 0.63
     - 0.58
     - 0.67
     - at least 0.5
     - dll_open_loop
   * - supply current at lock, line (with the byte's tap loads) / DAC
     - 2007 / 1345 uA
     - 1968 / 1457 uA
     - 2074 / 1272 uA
     -
     - dll_open_loop
   * - balance trim, rise minus fall at balance 0 / 16 / 31
     - +24.5 / +4.2 / -17.3 ps
     - +16.3 / -3.6 / -23.3 ps
     - +33.0 / +9.9 / -17.2 ps
     - plus and minus 16 ps
     - dll_characterise
   * - balance trim, largest step / mean-delay step
     - 1.53 / 0.48 ps
     - 1.45 / 0.43 ps
     - 1.93 / 0.50 ps
     - 2 / 0.5 ps
     - dll_characterise
   * - stage spread of rise minus fall at balance 16 / worst code
     - 0.16 / 0.99 ps
     - 0.60 / 1.03 ps
     - 0.85 / 2.29 ps
     - 1.5 ps
     - dll_characterise
   * - CKD0 high time per balance code, smallest / mean
     - 0.86 / 1.01 ps
     - 0.89 / 1.01 ps
     - 0.98 / 1.22 ps
     - rising
     - dll_characterise
   * - dll_phase_detector, residual after a swapped pair
     - 0.186 deg
     - 0.236 deg
     - 0.203 deg
     - 0.3 deg
     - dll_phase_detector
   * - dll_duty_detector, residual after a swapped pair
     - 0.19 ps
     - 0.22 ps
     - 0.19 ps
     - 0.5 ps
     - dll_duty_detector

A 20-sample mismatch run at typical, code 90 (schematic with the kit's mismatch models) gives a stage sigma of 0.59 ps on the mean delay and 0.98 and 0.99 ps on the falling and rising edges against 0.8 ps. The stage spread stays within 1.5 ps near the duty loops' null (0.75 ps at fast) but passes it at fast for balance codes above 24, where CKD0 sits 10 to 20 ps off T/2 with an ideal 50 % clock. Every figure in the table comes from schematic decks.

The dll bench (``benches/dll.py`` through ``signoff sim signoff/lane.toml dll``) feeds the delay line from the real receiver through the channel, pad and the lane's read-clock termination leg, with the byte's loads on the taps and on vbn and vbp. Two short open-loop runs set a home point. Each decision run then holds every detector filter at the average of its own gate outputs, measured in the same run, and releases it two periods before its swapped pair, so the transistor detectors decide. One knob is bracketed a run, and the eight phases are measured in the final decision run.

.. list-table::
   :header-rows: 1

   * - Figure (dll bench in the CI run, DLL extracted)
     - typical
     - slow
     - fast
     - Limit
   * - lock declared
     - yes
     - yes
     - yes
     - yes
   * - dll.phase_error_deg, worst phase
     - 2.44 deg (135)
     - 1.54 deg (135)
     - 2.97 deg (135)
     - at most 5
   * - stage delay at the final codes
     - 123.4 ps
     - 126.0 ps
     - 123.5 ps
     -
   * - final dll_code, rck_duty, balance
     - 142, 28, 19
     - 186, 22, 17
     - 109, 20, 20
     -
   * - CKD0 / CKD225 / ck_in high time minus T/2 at the final codes
     - -1.55 / -1.89 / -4.62 ps
     - +1.50 / +1.38 / -15.51 ps
     - -3.52 / -3.87 / +3.43 ps
     -
   * - ck_in duty drift within the run (ck_in_drift_ps)
     - -0.53 ps
     - -1.30 ps
     - +0.22 ps
     -
   * - decision runs, CPU time of the run
     - 11, 217 s
     - 9, 178 s
     - 10, 228 s
     - 240 s

Each decision run now averages over one period from 5 ns, settles 1 ns before each pair, raises the swap 1.9 ns ahead of the crossed strobe and reads each decision 1.9 ns after its strobe, because the drawn detector's swap buffers and, at slow, its latch need that long. The bench ties ck_in high for the operating point, which converged at fast where it used to fail, and holds vbn, vbp and the duty detector's dummy sections at their own levels while the line starts. In the previous change's CI run on the schematic the bench locked at typical and slow (2.32 and 2.43 degrees) and not at fast.

On the 10 mismatch samples at typical no run locks in its 10 decision runs (187 to 208 CPU-s a run); the phase errors at the codes left are 0.80 to 4.17 degrees. When the strobe rises, the strongarm's kick-back pulls both sense nodes down about 150 mV behind the swap switches and the difference between them collapses within 0.15 ns, so under mismatch the decisions follow the kick-back and not the filters.

Two recorded runs at typical sit outside CI, made on the schematic cells of the previous change and not repeated on the drawn cells. Started at code 0 (make dll-code0), the swapped pair asks for a higher code with the taps at 0.90 of full swing, so code 0 gives no false lock, and the bench then locks as in the nominal run. With 25 mV forced on each detector strongarm (make dll-offset), the bench does not lock in 20 decision runs, because the duty detector's band under that offset, about 42 mV of view or 23 ps of duty, passes the balance range.

Read-clock front end
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block, figure
     - typical
     - slow
     - fast
     - Budget
     - Deck
   * - rck_receiver, ck_in duty error at trim code 32
     - 2.35 ps
     - 1.43 ps
     - 19.5 ps
     - 3 ps at typical
     - rck_receiver
   * - rck_receiver, trim reach down / up from code 32
     - -36.7 / +38.4 ps
     - -43.4 / +47.4 ps
     - -28.5 / +27.9 ps
     - plus and minus 25 ps
     - rck_receiver
   * - rck_receiver, duty step least / mean / largest
     - 0.33 / 1.19 / 2.04 ps
     - 0.50 / 1.44 / 2.18 ps
     - 0.30 / 0.89 / 1.84 ps
     - 0.8 to 1.5 ps, monotonic
     - rck_receiver
   * - rck_receiver, tail / supply current
     - 287 / 555 uA
     - 209 / 448 uA
     - 381 / 661 uA
     - tail 1 mA
     - rck_receiver
   * - rck_receiver, supply current disabled
     - 0.007 uA
     - 0.026 uA
     - 0.030 uA
     -
     - rck_receiver
   * - rck_receiver, worst duty error over 223 to 257 ohm and vref_ck plus and minus 8 mV
     - 12.39 ps (nominal 5.52 ps)
     - 7.97 ps (nominal 2.01 ps)
     - 28.84 ps (nominal 19.68 ps)
     - 3 ps
     - r5_rck_duty
   * - rck_receiver, edges on ck_in in 200 ns with no read clock
     - 0
     - 0
     - 0
     - 0
     - rck_no_clock
   * - phase_select, selection skew
     - 4.35 ps
     - 64.4 ps
     - 37.4 ps
     - 3 ps
     - phase_select
   * - phase_select, ckp to ckn error on the real taps / of phase_select alone
     - 2.88 / 3.78 ps
     - 68.3 / 64.4 ps
     - 40.3 / 37.4 ps
     - 3 ps
     - phase_select
   * - clock_trim, range, largest step
     - 192.8, 15.6 ps
     - 185.8, 14.7 ps
     - 191.4, 16.2 ps
     - 155 ps, 20 ps
     - clock_trim
   * - clock_trim, CK to CKB error
     - 3.54 ps
     - 3.92 ps
     - 3.18 ps
     - the rest of 5 ps
     - clock_trim
   * - clock_trim, power
     - 1.34 mW
     - 1.26 mW
     - 1.44 mW
     -
     - clock_trim
   * - shortest CK or CKB pulse around a gated change of selection
     - 480 ps
     - 405 ps
     - not run
     - 400 ps
     - r6_runt
   * - chain, CK to CKB error, worst of eight phases
     - 23.4 ps
     - 72.3 ps
     - 42.1 ps
     - 5 ps
     - chain

The rck_receiver deck feeds the receiver through the channel, pad and termination leg, loads it with the real delay line, and holds each of the 64 duty codes for 10 ns (8 ns at typical). Every code steps up, so the trim is monotonic, but the steps at the carries and, at slow, over the upper codes fall outside 0.8 to 1.5 ps. A code change kicks ck_in's duty by up to 5 ps and settles with a time constant near 2 ns, so part of the low step at each carry is settling. The open-loop duty error at typical reads 2.35 ps in deck rck_receiver and 5.52 ps in deck r5_rck_duty, which read code 32 at different times after a start, and stays open.

phase_select's same and inverse outputs of one tap pass through different device sequences, so they are matched at typical but 60 ps apart at slow and 34 ps at fast. This stays open and needs complement taps from the line or a splitter with the same device sequence on both outputs. clock_trim meets its range, step and spacing at all three corners with the byte's trim load on vbn and vbp.

The chain deck runs the receiver, bias DAC, delay line, phase_select, clock_trim, slicers and deserialiser with the trims set as the duty loops would leave them. At typical (leg code 27, DLL code 71, receiver code 31, balance 23, 130.6 ps a stage) CKB follows CK by 497.9, 522.1, 497.4, 523.4, 509.0, 484.0, 509.1 and 483.6 ps at phases 0 to 7. At slow (leg code 44, DLL code 85, receiver code 23, balance 27, 127.8 ps a stage) it follows by 569.5, 460.0, 572.3, 463.2, 437.3, 547.1, 434.7 and 541.0 ps, which adds phase_select's spread at slow. At fast (leg code 14, DLL code 69, receiver code 34, balance 19, 131.0 ps a stage) it follows by 472.9, 537.2, 463.3, 538.1, 533.5, 468.0, 542.1 and 467.1 ps. At typical the odd phases carry most of the error, because the balance trim also moves CKD225 on the present line, and a single pass of the two duty loops leaves the odd taps 16 to 23 ps off. The r5_rck_duty deck leaves at least 25.3 ps of trim at typical and 34.2 ps at slow beyond the worst case, but only 0.6 ps at fast, where the open-loop error is already 19.7 ps.

Deck r6_runt makes thirteen changes of selection with ck_en low and the deserialiser in reset, and one with the clocks running (typical, ideal taps through 200 ohm). The shortest pulse on CK and CKB is 480 ps with the clocks gated and 475 ps for the ungated change, against 400 ps, and the shortest ck250_rx pulse is 1.085 ns. At slow the gated changes give 405 ps on CK and 420 ps on CKB and ck250_rx 865 ps, close to the limit, because phase_select's same and inverse paths differ by about 60 ps there. Fast was not run.

The first cut's 15 read errors at slow are not explained yet. The chain deck at slow puts CKB 36.8 ps early at phase 3, which leaves d_even 76 to 106 ps of setup before CKB captures it and makes the even-bit capture the suspect. The first cut's r7_rx_path deck at slow with CKB moved by -57, 0 and +57 ps gave 25, 25 and 26 errors of 96 at every shift, because its fixed codes place CK elsewhere than training would, so it neither confirms nor clears the cause. A lane read at slow with CKB moved by the measured spacing would decide it and was not run.


Drawn DLL cells
---------------

The delay line, the bias DAC and the phase detector are drawn by one gdstk script, ``layout/dll.py`` (``make layout`` writes ``build/layout/CELL.gds``, ``make layout-png`` the picture below). signoff checks them with Magic's full rules and the kit's KLayout deck, matches them in netgen, and extracts their wiring capacitance. Every bench of ``signoff/lane.toml`` (model, lane and dll) simulates these extracted netlists, and ``signoff/dll.toml`` holds one row on each cell alone at the three corners.

.. image:: dll_layout.png
   :alt: The delay line, bias DAC and phase detector, drawn by layout/dll.py

The delay line's eight stages are identical columns, so every tap's output bar, jumper and label lie on one geometry and the five taps carry 11.33 to 11.35 fF of wiring each. The starving devices are four fingers a stage, drawn ABBA in pairs about one centroid, with shorted dummies at the row ends. The 5 pF vbn capacitor lies under the line. The DAC's bits 5 to 8 form one array in the order 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8, centred for every bit. The detector's reference (XNOR) and late (XOR) sides are mirror placements about the centre, its splitters sit beside the mixers in mirrored order, its XOR input tracks never run beside their own complement, and its sense tracks run between grounded shields.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring
     - Devices, schematic (LVS) / extracted lines
     - Magic DRC / KLayout DRC / LVS
   * - dll_delay_line
     - 11,294 um2 (107 x 106 um)
     - 1,059 fF
     - 84 / 254
     - 0 / 0 / match
   * - dll_bias_dac
     - 9,738 um2 (194 x 50 um)
     - 1,103 fF
     - 85 / 164
     - 0 / 0 / match
   * - dll_phase_detector (with its strongarm and latch)
     - 15,457 um2 (256 x 60 um)
     - 1,278 fF
     - 173 / 230
     - 0 / 0 / match

Areas, wiring and checks come from ``signoff run signoff/dll.toml`` in the CI run of this change (commit 23e4114). The extracted lines count one device for every drawn finger, which is what ngspice evaluates.

.. list-table::
   :header-rows: 1

   * - Row of signoff/dll.toml, extracted cell alone
     - typical
     - slow
     - fast
     - Limit
     - Deck
   * - delay_line_range (dll_delay_line.lock_margin_pct)
     - 30.4 %
     - **21.1 %**
     - 25.0 %
     - at least 25 %
     - dll_line_range
   * - bias_dac_dnl (dll_bias_dac.dnl_lsb, codes 1 to 511)
     - 0.291 LSB
     - 0.410 LSB
     - 0.465 LSB
     - at most 0.5 LSB
     - dll_dac_dnl
   * - phase_detector_residual (dll_phase_detector.residual_deg)
     - 0.023 deg
     - **0.383 deg**
     - **0.360 deg**
     - at most 0.3 degrees
     - dll_detector_residual

The range row misses at slow because each tap carries 11.3 fF of drawn wiring that the schematic did not have, and at slow and code 511 the stage is limited by its switches in series with the starving devices. The detector misses at slow on the extracted cell, where its schematic nulls within 0.02 degrees. Both stand in ``signoff/pending`` with three recorded attempts each in the design notes. The layout fault (``tests/faults/layout_tap_via.patch``, the via from CKD90's output to the next stage left out) is caught by LVS on the delay line.

The DAC's figure is the worse of two replica starving devices, one on vbn and one on vbp, read through 0 V sources, over every step from code 1 to 511. These replicas and the range deck's byte loads are kit devices of the decks themselves, which signoff notes as devices in no layout (10 in the line's deck, 6 in the DAC's).

At the crossed corners, outside CI, deck dll_line_range on the extracted line gives 2.2 % at fast_hot and 11.1 % at slow_lowrc, and at slow_cold and fast_highrc code 0 loses the taps' swing, as on the schematic, because the bias reference follows its resistor. Deck dll_dac_dnl on the extracted DAC with its present low bits gives 0.53, 0.65 and 0.91 LSB at slow_cold, fast_hot and slow_lowrc over codes 1 to 256. The residual deck was run at the crossed corners only on the detector's first redraw (0.29 degrees at fast_hot, 0.45 at slow_lowrc). These stand in signoff/pending as dll_lock_crossed and dll_phase_detector_crossed.

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Runs
   * - stage delay at code 0 / 511, typical
     - 160.2 / 78.3 ps
     - 163.0 / 81.9 ps
     - deck dll_open_loop, schematic of the cells before the wire loads were removed, against the extraction of the 09:08 drawing (the present line, the DAC before its low bits grew 0.25 %)
   * - lock code for 125 ps a stage, typical / slow / fast
     - 93 / 112 / 77
     - 103 / 139 / 77
     - the same runs
   * - step near lock, typical / slow / fast
     - 0.298 / 0.202 / 0.368 ps
     - 0.276 / 0.184 / 0.365 ps
     - the same runs
   * - rise minus fall at lock, balance 16, typical / slow / fast
     - +4.2 / -3.2 / +9.9 ps
     - +5.6 / -3.6 / +13.6 ps
     - the same runs
   * - DLL phase error, typical / slow / fast
     - 2.32 / 2.43 deg / no lock
     - 2.44 / 1.54 / 2.97 deg
     - dll bench in the CI runs of commits 9424db4 (schematic) and commit 23e4114 (extracted)
   * - lane read eye at slow, height / width
     - 385.1 mV / 0.769 UI
     - 374.5 mV / 0.706 UI
     - lane bench in the same CI runs

Crossed corners
---------------

Each block's shortest deck was run once at each crossed corner, outside CI, on the schematic. The lane bench was not run at the crossed corners.

.. list-table::
   :header-rows: 1

   * - Deck or bench
     - slow_cold
     - fast_hot
     - slow_lowrc
     - fast_highrc
   * - leg_codes.py, pd / pu code, worst linearity
     - 33 / 41, 7.23 %
     - 29 / 20, 5.35 %
     - 52 / 32, 6.08 %
     - 9 / 25, 4.29 %
   * - tx_predriver, least break-before-make, worst gate edge
     - 82.3 ps, 86.2 ps
     - 85.7 ps, 72.2 ps
     - 98.7 ps, 90.6 ps
     - 56.0 ps, 57.8 ps
   * - tx_serializer, dout duty distortion (15 ps)
     - 26.7 ps, fails
     - 17.2 ps, fails
     - 12.8 ps
     - 26.8 ps, fails
   * - pad_esd, added by the legs (150 fF)
     - 230.6 fF, fails
     - 212.8 fF, fails
     - 235.2 fF, fails
     - 208.3 fF, fails
   * - zq, pull-down / ODT at VDD/2 (44 to 52 ohm)
     - 48.96 / 48.76 ohm
     - 48.77 / 48.49 ohm
     - 48.77 / 48.90 ohm
     - 49.50 / 48.71 ohm
   * - slicer, offset with no mismatch
     - 0.16 mV
     - 0.16 mV
     - 0.16 mV
     - 0.16 mV
   * - dll_phase_detector, residual (0.3 deg)
     - 0.304 deg, fails
     - 0.203 deg
     - 0.236 deg
     - 0.203 deg
   * - dll_characterise, stage delay at the lowest codes
     - swing lost at codes 0 and 64
     - 118.5 ps at code 0, no lock
     - 123.2 ps at code 0, no lock
     - swing lost at code 64
   * - vref_ladder, step, INL, kick-back left (2 mV)
     - 6.68 mV, 0.017 LSB, 1.42 mV
     - 6.69 mV, 0.021 LSB, 1.82 mV
     - 6.68 mV, 0.001 LSB, 1.87 mV
     - 7.38 mV, 0.001 LSB, 1.40 mV
   * - rck_no_clock, edges on ck_in in 200 ns
     - 0
     - 0
     - 0
     - 0
   * - phase_select, skew, ckp to ckn error on the real taps
     - 17.3 ps, 26.4 ps
     - 1.6 ps, 22.1 ps (lock search ends at code 1)
     - 58.8 ps, 64.1 ps (lock search ends at code 1)
     - 35.3 ps, 47.0 ps
   * - dll_duty_detector, residual after a swapped pair (0.5 ps)
     - 0.25 ps
     - 0.16 ps
     - 0.22 ps
     - 0.19 ps
   * - rx_deserializer, errors of 96, release points framed alike
     - 0, 8 of 8
     - 0, 8 of 8
     - 0, 8 of 8
     - 0, 8 of 8
   * - dfe_select, CK to d_even valid (400 ps at slow)
     - 427 ps
     - 257 ps
     - 369 ps
     - 210 ps
   * - tx_serializer_reset, release points framed alike, first-word latency error
     - 8 of 8, 16.2 ps
     - 8 of 8, 2.6 ps
     - 8 of 8, 3.6 ps
     - 8 of 8, 7.3 ps
   * - strongarm, resolve 10 mV at 0.8 / 1.35 V common mode (200 ps)
     - 491 ps, fails, q not set within 1 ns / 67 ps
     - 210 ps, fails / 60 ps
     - 297 ps, fails / 81 ps
     - 242 ps, fails / 36 ps
   * - sr_latch, clk to q
     - 204 ps
     - 134 ps
     - 185 ps
     - 105 ps
   * - model bench, read eye height, timing margin
     - clock path failed (0 mV, 0 UI)
     - 179.0 mV, 0.592 UI on the safe codes after lock_fail
     - 380.9 mV, 0.590 UI, duty_fail
     - 421.7 mV, 0.604 UI, duty_fail

The DLL is the weak block at the crossed corners. Its bias reference follows the resistor corner, so at fast_hot and slow_lowrc code 0 already runs faster than 125 ps a stage, and at slow_cold and fast_highrc the lowest codes lose their swing. With four decoupling capacitors a threshold, the ladder's kick-back left 2.21 mV at fast_hot and 2.25 mV at slow_lowrc, over 2 mV, and the fifth capacitor of the present cell brings them to 1.82 and 1.87 mV. At slow_cold d_even becomes valid 427 ps after CK, over the 400 ps budget but 73 ps ahead of the CKB edge that captures it, and a 3 mV slicer input takes 3.3 ns to resolve there, below the 10 mV that the strongarm is specified for. phase_select at fast_hot shows the DLL's range problem again, because the line cannot slow to 125 ps a stage even at code 1. The phase_select deck at fast_hot and slow_lowrc ended its lock search at code 1, so its taps there do not sit at 125 ps a stage. The chain and clock_trim decks were run at the crossed corners only with a trial phase_select splitter that is not in the cell (chain 14.5, 28.5, 5.2 and 12.1 ps of CK to CKB error at slow_cold, fast_hot, slow_lowrc and fast_highrc; clock_trim range 148.6 ps at slow_lowrc against 155 ps). The DLL misses its 5 degree phase error after lock at slow_cold, because the balance trim cannot bring CKD0 to half a period there once the receiver trim has brought CKD225 to it (dll_balance_span in signoff/pending). The read burst was not run at the crossed corners.

Simulation cost
---------------

The CI run of this change (``.ci/run`` on a clean clone of commit 23e4114 with an empty HOME, 8 cores) took 21 minutes of wall time and 127.7 CPU-minutes in all, against the plan's 150, and the run on commit b85f2a1 with identical figures, 25 minutes and 141.2 CPU-minutes, on a busier machine, with the DLL's three cells simulated from their extracted layouts. Its dll bench took 217, 178 and 228 CPU-s at typical, slow and fast and 187 to 208 CPU-s a mismatch sample (43.1 CPU-minutes for its 13 runs, every run under the 240 CPU-s booked), and the zq bench 15 to 25 CPU-s a run (9.8 CPU-minutes for its 33 runs). The lane bench took 658, 625 and 782 CPU-s, of which the write runs 138, 137 and 143 and the read runs 344, 303 and 437 CPU-s (450 booked at typical), and the model bench 186, 187 and 210 CPU-s. ``signoff run signoff/dll.toml`` took 341 s of wall time for its three decks at three corners, most of it the detector's residual deck, and its DRC, LVS, extraction and layout fault about 20 s. The run on commit 391dc25, whose code is that of b85f2a1 and whose figures are identical, took 29 minutes and 162.6 CPU-minutes on an otherwise idle 8-core machine, over the plan's 150: its dll, lane and model benches took about 10 to 20 % more CPU-s than in the run on b85f2a1, the dll bench 185 to 263 CPU-s a run against 240 booked and the read runs 411, 375 and 542 CPU-s at typical, slow and fast. This stands open in signoff/pending (ci_cpu). The previous change's CI runs on the schematic took 105.4 to 119.2 CPU-minutes. The table below gives older figures of each bench from the runs that the notes name, made while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench or deck, CPU-s
     - typical
     - slow
     - fast
   * - lane bench, whole (training and model included)
     - 519
     - 575
     - 687
   * - lane bench, write run
     - 124
     - 145
     - 129
   * - lane bench, read run
     - 268
     - 300
     - 365
   * - lane bench under signoff sim on the final cells, whole
     - 430.5
     - 542.5
     - 746.6
   * - model bench
     - 149
     - 147
     - 189
   * - zq bench, one corner
     - 61.5
     - 62.6
     - 70.0
   * - zq bench, one mismatch sample
     - 50 to 66
     -
     -
   * - slicer bench, one sample
     - 2.7
     - 2.1
     - 2.2
   * - logic bench (cases and reset test)
     - 108.4
     -
     -
   * - tb/train.py, one plant
     - 4.8 to 6.0
     -
     -
   * - tb/training_trace.py, typical plant
     - 6.0 to 7.1
     -
     -
   * - tx_predriver
     - 114.4
     - 103.0
     - 107.5
   * - tx_serializer
     - 61.8
     - 61.4
     - 64.3
   * - tx_serializer_reset
     - 381.5
     - 354.4
     - 363.3
   * - leg_codes.py
     - 51.9
     - not timed
     - not timed
   * - pad_esd
     - 0.4
     - 0.4
     - 0.4
   * - dll_open_loop
     - 33.8
     - 32.0
     - 89.9
   * - dll_characterise
     - 21.7
     - 19.8
     - 23.0
   * - dll bench, one run
     - 558
     - 572
     - 808
   * - dll_phase_detector
     - 156
     - 148
     - 165
   * - dll_duty_detector
     - 286
     - 315
     - 188
   * - rx_deserializer
     - not timed
     - 225
     - 230
   * - r7_rx_path
     - 373
     - 360
     - 401
   * - vref_ladder
     - not timed
     - 38
     - not timed
   * - rck_receiver
     - 291
     - 350
     - 363
   * - r5_rck_duty
     - 83
     - 88
     - 104
   * - rck_no_clock
     - 13.5
     - 13.6
     - 13.0
   * - phase_select
     - 146
     - 124
     - 138
   * - r6_runt
     - 239
     - 215
     - not run
   * - clock_trim
     - 150
     - 171
     - 193
   * - chain
     - 488
     - 403
     - 691

The CPU budget of the lane is 200 CPU-s for the write run and 450 CPU-s for the read run at typical, and both are met. The zq bench at typical runs with trapezoidal integration and KLU, and its slow and fast figures come from earlier runs with gear, which cost about 29 % more. Its 30 mismatch samples take about 30 CPU-minutes, against 21 booked. Most of these runs shared eight cores with a load of 8 to 12, which inflates CPU time.

The read run holds 2,383 transistors with the DLL detectors and byte loads, of which the threshold ladder's selectors are 660 (28 %). In the first cut the ladder held 1,266 of 2,820 (45 %), not a third as this page once gave. The read run's cost fell from 1,330 to 1,510 CPU-s in the first cut to 268 to 365 CPU-s, through the lighter ladder, a start from the running operating point, a shorter lead-in and tail, and trapezoidal integration with trtol 20 and a 20 ps cap. On one read deck at typical that control stays within 2.2 mV of height, 0.0003 UI of width, 1.6 ps of sampling instant and 0.1 % of energy of a gear run with a 10 ps cap.
