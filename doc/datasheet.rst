nervelane datasheet
===================

nervelane is one DQ slice of a GDDR-style memory-controller PHY on SKY130 at 1.8 V. It carries 2 Gb/s NRZ with POD signalling in both directions over the project's channel model, and is clocked at half rate. This page gives the first transistor cut of the slice. Every figure names the run that made it and comes from schematics with estimated wire loads. No layout is extracted yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Junction temperature
     - Passives
   * - typical
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - slow
     - ss
     - 1.71 V
     - 105 C
     - high R and C
   * - fast
     - ff
     - 1.89 V
     - -40 C
     - low R and C

Lane results
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - PRBS7 bit errors, write / read
     - 0 / 0
     - 12 / 15
     - 0 / 19
     - 0 (prbs_typical, prbs_corners)
   * - bits compared, write / read
     - 127 / 127
     - 127 / 127
     - 127 / 127
     - at least 127 each
   * - read eye height at the slicer input, h1 applied
     - 413 mV
     - 325 mV
     - -8 mV (closed)
     - at least 180 mV at slow
   * - read eye width, open by at least 50 mV
     - 0.815 UI
     - 0.817 UI
     - 0 UI
     - at least 0.45 UI at slow
   * - write eye at the DRAM die, height / width, no equalisation
     - 256 mV / 0.657 UI
     - 137 mV / 0.593 UI
     - 369 mV / 0.712 UI
     - none
   * - CK rising edge after the DRAM's data edge, modulo 1 UI
     - 239 ps
     - 175 ps
     - 404 ps
     - none

The figures come from the lane bench run by hand at each corner (``SIGNOFF_CORNER=CORNER python3 benches/lane.py``, folders ``build/runs/lane/CORNER``) on schematics, with the typical codes at every corner. At slow the slicer input is open by 325 mV at the sampling instants, and the ladder's thresholds decide every read bit right there, but 15 bits come out of the deserialiser wrong. The fault lies in the receive timing after the slicers and is not isolated yet. At fast the clock path is shorter, so the typical phase samples 404 ps after the data edge, near the next edge. The write errors at slow come from the typical leg codes, which leave the pull-down legs weak at slow (code 53 is needed there). These misses close with ZQ and read training, and stand in ``signoff/pending`` under prbs_corners.

The read phase was chosen from a sweep of all eight phases at trim 8 on the read run at typical, with sel_hi 80 and sel_lo 62 (the same h1 as now, Vref four steps lower). Phases 3 and 7 gave the largest height (409 mV), phases 2 and 6 333 mV, phases 1 and 5 134 mV, and phases 0 and 4 sampled on the data edge (27 errors). ``make phase-scan`` repeats the sweep with the committed codes, and was not run on them yet.

The lane bench (``benches/lane.py``, bench ``lane`` of ``signoff/lane.toml``) runs two transients at the corner. The write run carries 127 PRBS7 bits from the word registers through the serialiser, predriver, legs, pad and channel into the DRAM model, and compares them at the DRAM die. The read run carries 127 PRBS7 bits from the DRAM model's 48 ohm driver through the channel, pad, slicers, DFE and deserialiser, clocked by the forwarded read clock through the receiver, DLL, phase select and trim, and compares the deserialiser's words. The read eye is taken at the slicer input at the measured CK and CKB rising edges, with h1 applied. The eye width is the span of sampling offsets around that instant where the corrected eye is open by at least 50 mV.

Energy
------

.. list-table::
   :header-rows: 1

   * - Supply, at typical
     - pJ/bit
   * - DRAM model's termination over the write burst
     - 3.87
   * - DQ legs as ODT over the read burst
     - 4.00
   * - DQ legs as the driver's pull-up over the write burst
     - 0.20
   * - read-clock termination (one 240 ohm leg), both bursts
     - 2.86
   * - read-clock receiver, DLL, bias DAC, phase select and trim, both bursts
     - 2.52
   * - serialiser and predriver, both bursts
     - 0.98
   * - ladder, slicers, latches, DFE and deserialiser, both bursts
     - 0.45
   * - Total (limit 30, stretch 22)
     - 14.88

At slow the total is 11.66 pJ/bit and at fast 18.34 pJ/bit, from the same runs. The termination lines are per bit of both bursts together, so the DRAM's termination is 7.7 pJ for each bit written.

Energy per bit is the energy of every IP supply and of the DRAM model's termination over the write burst and the read burst, divided by the 254 bits. Because each direction is simulated on its own, a block idle in one burst is charged at its idle power there: the transmitter at its power over the idle words ahead of the write burst, and the receiver, read-clock path and read-clock termination at their power during the read burst. The read-clock receiver, DLL and termination are charged to this pin alone. Shared by the nine pins of a byte, they would cost a ninth of that.

Codes
-----

The lane runs the codes in ``benches/codes.toml``. They were chosen at the typical corner as that file says, and the sequencer's trained codes replace them once the logic exists.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - typical
     - slow
     - fast
     - Budget
     - Deck in benches/blocks
   * - tx_serializer
     - latency, ck250 edge to first bit at dout
     - 3.75 ns
     - 3.84 ns
     - 3.72 ns
     - any
     - tx_serializer, tx_serializer_reset
   * - tx_serializer
     - duty distortion of dout
     - 3.5 ps
     - 15.0 ps
     - 14.7 ps
     - 15 ps
     - tx_serializer, tx_serializer_reset
   * - tx_serializer
     - reset release times with the right bit order
     - not run
     - 8 of 8
     - 8 of 8
     - all
     - tx_serializer_reset
   * - tx_predriver
     - worst gate edge, 20-80 %
     - 81.9 ps
     - 99.1 ps
     - 70.5 ps
     - 100 ps at slow
     - tx_predriver
   * - tx_pulldown
     - code for 240 ohm, largest step
     - 27, 2.42 %
     - 53, 2.82 %
     - 9, 2.85 %
     - 3 to 60, 3 %
     - leg_codes.py
   * - odt_pullup
     - code for 240 ohm, largest step
     - 20, 2.82 %
     - 57, 2.82 %
     - 5, 2.76 %
     - 3 to 60, 3 %
     - leg_codes.py
   * - odt_pullup
     - linearity, VDD/2 to VDD
     - 6.25 %
     - 3.01 %
     - 9.32 %
     - 10 %
     - leg_codes.py
   * - pad_esd
     - pad, ESD and route at 0.75 VDD
     - 198.8 fF
     - 222.7 fF
     - 174.0 fF
     - 200 fF
     - pad_esd
   * - pad_esd
     - added by the legs, all off
     - 201.0 fF
     - 218.0 fF
     - 183.3 fF
     - 150 fF
     - pad_esd
   * - strongarm
     - resolve 10 mV at 1.35 V common mode
     - 54 ps
     - 79 ps
     - 36 ps
     - 200 ps at slow
     - strongarm
   * - strongarm, sr_latch
     - clk to q, 1.35 V common mode
     - 140 ps
     - 185 ps
     - 119 ps
     - 250 ps at slow
     - strongarm
   * - dfe_select
     - CK to d_even valid, hold after capture
     - 275, 447 ps
     - 367, 601 ps
     - 217, 333 ps
     - 400 ps at slow
     - dfe_select
   * - vref_ladder
     - step, kick-back residual at 500 ps
     - 7.03 mV, 1.68 mV
     - 6.68 mV, 1.71 mV
     - 7.38 mV, 1.58 mV
     - 8 mV, 2 mV
     - vref_ladder
   * - rx_deserializer
     - q settled before ck250_rx
     - 1.98 ns
     - 1.90 ns
     - 1.97 ns
     - 1 ns
     - rx_deserializer
   * - phase_select
     - selection skew
     - 8.3 ps
     - not run
     - not run
     - 3 ps
     - phase_select
   * - clock_trim
     - range, largest step
     - 245, 19.6 ps
     - 266, 22.0 ps
     - 219, 19.0 ps
     - 155 ps, 20 ps
     - clock_trim
   * - clock_trim
     - CK to CKB spacing error
     - 4.9 ps
     - 5.07 ps
     - 5.58 ps
     - 5 ps
     - clock_trim
   * - rck_receiver
     - ck_in duty error over the termination window and vref +-8 mV
     - 3.81 ps
     - 13.67 ps
     - 10.11 ps
     - 3 ps
     - r5_rck_duty
   * - dll_delay_line
     - lock code for 125 ps a stage
     - 136
     - 194
     - 113
     - not run
     - dll_open_loop
   * - dll_delay_line
     - stage delay at code 511 and code 0
     - 88.0, 171.6 ps
     - 105.3, 173.8 ps
     - 72.2, 168.6 ps
     - 94 to 156 ps inside
     - dll_open_loop
   * - dll_delay_line
     - rise minus fall at lock
     - -1.31 ps
     - -11.97 ps
     - +8.04 ps
     - 2 ps
     - dll_open_loop
   * - dll_bias_dac
     - step near lock, DNL near lock
     - 0.23 ps, 0.25
     - 0.12 ps, 0.65
     - 0.32 ps, 0.15
     - 0.4 ps, 0.5
     - dll_open_loop

The block figures come from each block's own deck, run at the corner with ``benches/spicerun.py``, on schematics. A figure outside its budget stands as a row of ``signoff/pending``. The R7 deck (``r7_rx_path.sp``), which runs the four slicers, latches, DFE and deserialiser on real CK and CKB at 10 mV overdrive, read 44 of 96 bits wrong at typical, because the slicers' kick-back dips the data node by about 15 mV at the sampling edge.

Simulation cost
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - typical
     - slow
     - fast
   * - write run, 88 ns of transient
     - 398 s
     - 402 s
     - 435 s
   * - read run, 102.5 ns of transient
     - 1416 s
     - 1329 s
     - 1507 s

These are the wall times of the by-hand runs above, six ngspice runs side by side on eight cores, one thread each, so they stand close to CPU time. The bench now also prints the CPU time of its simulations as simulation_cpu_s. The read run holds about 3,100 transistors, a third of them in the threshold ladder's selectors, and costs about 14 s of CPU for each nanosecond of transient.
