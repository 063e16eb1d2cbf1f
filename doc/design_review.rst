Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below was shown with a failing case, the plan was changed, and the table names the test or run that covers it. A run that comes with a later part of the design is marked "not run yet". Figures name the run that made them and say whether they come from the schematic or the model.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector balances only the sum of the stage delays, so an error common to every stage appears three times at CKD315. A 1 degree detector offset and a 1 ps DAC step gave 11.3 ps at CKD315 before any mismatch.
     - high
     - Per-tap budget, detector inputs swapped on alternate strobes, DAC step of at most 0.4 ps, starving devices sized for 0.8 ps sigma, CKD180 taken as the complement of CKD0.
     - dll bench at three corners and the 10-sample run, and a run with the detector offset forced to plus and minus 25 mV: not run yet (the phase detector is not built).
   * - R2
     - Training that centres in (phase, trim) index order samples up to 90 ps early at slow, where the trim spans about two phase steps.
     - high
     - Training measures the trim span of one phase step and sweeps only those codes in each phase.
     - logic bench cases with the trim at 1.04, 2 and 2.4 phase steps: not run yet (the logic is not built). See also case S2 below.
   * - R3
     - The model had no clock-path insertion delay, so its sampling instant could be 0.5 to 1.3 UI off on transistors.
     - high
     - The model places its sampling instant from a transistor table of pad-to-decision delay for every phase and trim code.
     - lane bench printing the model's instant minus the transistor lane's: not run yet (the model is not built).
   * - R4
     - One ohm is 1.78 mV at the ZQ comparator, so a 25 mV offset is 14 ohm, and a 5-bit code cannot span the corners.
     - high
     - Always-on finger plus six binary fingers, three spare codes at both ends, successive approximation with swapped pairs.
     - Deck leg_codes.py at typical, slow and fast: each leg reaches 240 ohm at codes 27, 53 and 9 (pull-down) and 20, 57 and 5 (pull-up), with at least five codes to spare at both ends and every step at most 2.85 %. The zq bench, zq_mismatch and the run with the comparator offset forced: not run yet (ZQ is not built).
   * - R5
     - The clock's mid-level moves with its termination, and a slope of 1.4 mV/ps turns 18 mV into 27 ps of duty error.
     - medium
     - AC-coupled self-biased inverter on the pair's small-swing output, ck_in duty error at most 3 ps.
     - Deck r5_rck_duty, receiver fed through the channel and loaded by the delay line: ck_in duty error at most 3.81 ps at typical, 13.67 ps at slow and 10.11 ps at fast, over 223 to 257 ohm and vref_ck plus and minus 8 mV. The spread over the window is at most 5.3 ps, but the absolute error misses 3 ps and stands in signoff/pending (rck_duty). CK to CKB spacing, deck clock_trim: 4.9, 5.07 and 5.58 ps (clock_trim_spacing).
   * - R6
     - Changing the phase selection while CK runs makes a runt pulse on a quarter to a half of the changes.
     - medium
     - ck_en retimed on the clock inside phase_select, training gates the clocks and holds the deserialiser in reset around a change.
     - Deck r6_runt at typical: with ck_en gated around each of twelve changes of selection, the shortest pulse was 475 ps on ck and 690 ps on ck250_rx. One ungated change made a 180 ps runt on ckb, which is why training gates the clocks. Logic-bench case: not run yet.
   * - R7
     - d_even is valid for only about 1 UI, so capture on the wrong clock fails setup at slow or reads the next bit at fast.
     - medium
     - d_even is captured on CKB and d_odd on CK, CK to d valid at most 400 ps at slow.
     - Deck dfe_select: CK to d valid 367 ps at slow, hold after the capture edge 333 ps at fast. Deck r7_rx_path at typical read 44 of 96 bits wrong at 10 mV overdrive, because the slicers' kick-back dips the data node by about 15 mV at the sampling edge. It stays open (rx_path_10mv). The lane's read burst runs the same path at full swing.
   * - R8
     - A DLL lock is about ten times the lane's transient, and the CPU plan missed the zq bench and the faults.
     - medium
     - The dll bench starts near lock, long searches are make targets, every bench is bounded by count.
     - Lane bench at each corner: 400 to 435 s for the write run and 1,330 to 1,510 s for the read run, side by side (datasheet). The dll bench and its full search from reset: not run yet.
   * - R9
     - A read clock terminated by 48 ohm costs 8.4 pJ/bit charged to one pin, so the stretch energy row is out of reach by construction.
     - medium
     - The read-clock pin is terminated by one 240 ohm leg, with its receiver reference near 1.05 V.
     - Lane bench by hand at typical, energy by supply: the read-clock pin is terminated by one 240 ohm leg, which costs 2.86 pJ/bit, and the total is 14.88 pJ/bit, inside the 22 pJ/bit stretch.
   * - R10
     - A zero-current bias code starves the line, the late taps lose their swing and the detector sees a false balance.
     - high
     - A base current keeps at least half the lowest lock current at code 0, lock is declared only with ck_in toggling and the code off its limits.
     - Deck dll_open_loop: code 0 gives 54 uA of base current at typical (53 to 57 uA over the corners), the slowest stage is 174 ps and every tap keeps at least 94.5 % of VDD. The dll bench case from code 0 and the logic-bench clock-stop case: not run yet.
   * - R11
     - The PRBS7 recurrence holds for all zeros, so a dead receive path passes every training setting.
     - medium
     - A check needs 127 compared bits and no run longer than PRBS7 allows, and training fails when every setting passes.
     - logic bench cases with a stuck pin and with no data: not run yet (the logic is not built).
   * - R12
     - A wrapping counter steps from its top to 0 and reports success, and tracking after a lost clock walks into the R10 trap.
     - medium
     - Saturating counters, failure on a rail with safe codes, a clock-activity detector that drops lock.
     - logic bench impossible-ZQ, missing-clock and clock-stop cases: not run yet (the logic is not built).
   * - R13
     - Synchronous resets in the stopped clk_rx domain never act, the passing windows 500 ps apart swap even and odd bits, and DBI-DC during training turns PRBS into ones.
     - medium
     - Asynchronous assert and synchronous release in clk_rx, bit-slip alignment after training, DBI forced off, ODT leg enables of their own.
     - The ODT legs have enables of their own (odt_leg_en), apart from the drive-strength enables, in tx_predriver and the lane. A write with fewer legs followed by a read, the reset test and the logic-bench cases: not run yet (the logic is not built).
   * - R14
     - A reset released from clk_tx moves by half a 1 GHz period between fast and slow, so the serialiser's bit order can flip.
     - medium
     - The release is retimed inside tx_serializer against ck250.
     - Deck tx_serializer_reset: eight release times across a 250 MHz period gave the same bit order and latency at slow and at fast (8 of 8 each).
   * - R15
     - A leg's resistance at a fixed code rises about 22 % from -40 to 105 C, which leaves 44 to 52 ohm if ZQ runs only at start.
     - medium
     - Periodic ZQ while the pin is idle, new codes applied between bursts.
     - make target calibrating cold and measuring hot: not run yet (ZQ is not built).
   * - R16
     - A bench that exits non-zero for a design failure cannot catch a planted fault.
     - medium
     - Benches print failing figures for design failures and exit non-zero only for broken simulations or inputs.
     - The lane bench counts bits that never arrive as errors, prints a width of 0 for a closed eye and exits non-zero only when ngspice fails. The [[fault]] runs: not run yet (no fault is planted yet).
   * - R17
     - The first stage sees the receiver's sharp edge and runs faster than the starved stages, giving 7.8 to 10.6 degrees at exact lock.
     - high
     - A matched starved stage ahead of the line makes CKD0.
     - Deck dll_open_loop: with the matched first stage every tap is within 2.1 ps at typical, and within 8.3 ps at slow and 6.8 ps at fast. Rise minus fall of -12 ps at slow and +8 ps at fast stays open (dll_rise_fall) until a balance trim is added. The dll bench through the real receiver: not run yet.
   * - R18
     - The receive pipeline is about 68 ns, longer than a 127-bit check, so each training check counts the previous setting's bits.
     - high
     - After each change the check waits for the pipeline latency plus seven bits.
     - logic bench case with the RTL's real latency: not run yet (the logic is not built).
   * - R19
     - A model eye with offset and noise removed reads 29 % below the transistors, so the agreement row fails by construction.
     - high
     - The agreement row uses the lane's deterministic eye definition, and the stated impairments go into the statistical eye and the timing margin.
     - lane bench's model_eye_error_pct at every corner: not run yet (the model is not built).
   * - R20
     - Neighbouring phases may lie 152.8 ps apart, so a 130 ps trim leaves gaps, and a slow trim step reaches the 20 ps limit.
     - medium
     - The trim driver is a current-starved stage biased from the DLL, range at least 155 ps and step at most 20 ps at every corner.
     - Deck clock_trim with the real bias DAC and delay line: range 245, 266 and 219 ps at typical, slow and fast, largest step 19.6, 22.0 and 19.0 ps. The slow step stays open (clock_trim_step_slow).
   * - R21
     - Without the DRAM's termination supply in the write burst, 4.2 pJ/bit disappears from the energy figure.
     - medium
     - The lane bench integrates the DRAM model's drive source over the write burst.
     - The lane bench integrates the DRAM model's drive source over the write burst: 3.87 pJ/bit of the 254 bits at typical, 7.7 pJ for each bit written.

Late findings
-------------

Three further points came with the late reports and are held the same way. The flow must time setup with both slow sky130hd libraries and hold with both fast ones, which the flow script will do once the logic exists (not run yet). The threshold kick-back must recover within 500 ps, because the even and odd slicers share vth_hi and vth_lo: deck vref_ladder reads 1.68 mV at typical, 1.71 mV at slow and 1.58 mV at fast after 500 ps. The crossed corners (slow and cold, fast and hot) are worse than the locked ones for the leg resistance and the trim range: deck leg_codes.py at slow_cold and fast_hot puts every leg inside its code range, and at fast_hot one pull-up leg alone reads 14.3 % on linearity with 149 uA of leakage through the four legs that are off. The other blocks are not run at the crossed corners yet.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, with no simulation, gave five more cases. Each case that holds for the plan is kept here with its fix. A rule for a part that is not built yet is held in signoff/pending until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a 25 mV comparator offset a swapped pair of one-bit decisions disagrees whenever the signal is under 25 mV, so it says nothing about the sign there. In ZQ that band is 14 ohm of 240, and in the DLL it is about eight codes, where tracking either stops without reversals or wanders.
     - high
     - ZQ, DLL lock and DLL tracking find the crossing in each swap position, count reversals there, and apply the mean of the two codes.
     - Not built yet (the logic, zq_replica and dll_phase_detector): case_swapped_pair_band in signoff/pending.
   * - S2
     - With a 155 ps trim and 125 ps phase steps an edge is seen from two phases only inside a 30 ps overlap, so a trim span measured from data edges can fail on a good eye or halve the sweep.
     - high
     - Training takes the trim span of one phase step from the clock_trim delay table at the locked DLL code, and the logic bench moves the eye through a whole phase step.
     - Not built yet (the logic): case_trim_span_from_table in signoff/pending. Deck clock_trim gives 7 to 8 codes a phase step at typical.
   * - S3
     - After a read-clock stop and return the DLL relocks, but the deserialiser's dividers resume at an arbitrary count, so the old bit-slip gives shifted words and no error is reported.
     - medium
     - Read-ready drops when the clock is lost, and after relock the deserialiser and FIFO are reset and training and word alignment run again.
     - Not built yet (the logic): case_realign_after_clock_loss in signoff/pending.
   * - S4
     - The read-clock path is shared by the nine pins of a byte, but a bench with one pin loads it with one pin's slicers and deserialiser.
     - medium
     - The rck_receiver, delay line and bias DAC are shared by the byte, and phase_select and clock_trim are per pin. The lane loads every delay-line tap with this pin's phase_select and the other eight pins' phase_select inputs over 150 um of byte route (50 fF a tap), and the RTL will carry nine sets of phase and trim codes.
     - Lane bench (circuits/lane_read.spice), deck dll_open_loop (taps loaded with 57 fF) and deck clock_trim (per-pin load).
   * - S5
     - With no read clock the AC-coupled inverter rests at its trip point, so supply noise or crosstalk could make edges on ck_in and let lock be declared.
     - medium
     - The activity detector accepts ck_in only while several successive counts of divided ck_in against clk_core match 1 GHz within a narrow tolerance.
     - Deck rck_no_clock at typical, pin at VDD with 5 mV of 100 MHz supply ripple and 3 mV steps on the pin: no edge on ck_in in 200 ns. The detector rule is held as case_clock_activity_frequency in signoff/pending until the logic exists.
