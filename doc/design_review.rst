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
     - LEG_CODES
   * - R5
     - The clock's mid-level moves with its termination, and a slope of 1.4 mV/ps turns 18 mV into 27 ps of duty error.
     - medium
     - AC-coupled self-biased inverter on the pair's small-swing output, ck_in duty error at most 3 ps.
     - R5_RUN
   * - R6
     - Changing the phase selection while CK runs makes a runt pulse on a quarter to a half of the changes.
     - medium
     - ck_en retimed on the clock inside phase_select, training gates the clocks and holds the deserialiser in reset around a change.
     - R6_RUN
   * - R7
     - d_even is valid for only about 1 UI, so capture on the wrong clock fails setup at slow or reads the next bit at fast.
     - medium
     - d_even is captured on CKB and d_odd on CK, CK to d valid at most 400 ps at slow.
     - R7_RUN
   * - R8
     - A DLL lock is about ten times the lane's transient, and the CPU plan missed the zq bench and the faults.
     - medium
     - The dll bench starts near lock, long searches are make targets, every bench is bounded by count.
     - CPU_RUN
   * - R9
     - A read clock terminated by 48 ohm costs 8.4 pJ/bit charged to one pin, so the stretch energy row is out of reach by construction.
     - medium
     - The read-clock pin is terminated by one 240 ohm leg, with its receiver reference near 1.05 V.
     - R9_RUN
   * - R10
     - A zero-current bias code starves the line, the late taps lose their swing and the detector sees a false balance.
     - high
     - A base current keeps at least half the lowest lock current at code 0, lock is declared only with ck_in toggling and the code off its limits.
     - R10_RUN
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
     - ODT leg enables: R13_RUN. Reset test and logic-bench cases: not run yet (the logic is not built).
   * - R14
     - A reset released from clk_tx moves by half a 1 GHz period between fast and slow, so the serialiser's bit order can flip.
     - medium
     - The release is retimed inside tx_serializer against ck250.
     - R14_RUN
   * - R15
     - A leg's resistance at a fixed code rises about 22 % from -40 to 105 C, which leaves 44 to 52 ohm if ZQ runs only at start.
     - medium
     - Periodic ZQ while the pin is idle, new codes applied between bursts.
     - make target calibrating cold and measuring hot: not run yet (ZQ is not built).
   * - R16
     - A bench that exits non-zero for a design failure cannot catch a planted fault.
     - medium
     - Benches print failing figures for design failures and exit non-zero only for broken simulations or inputs.
     - R16_RUN
   * - R17
     - The first stage sees the receiver's sharp edge and runs faster than the starved stages, giving 7.8 to 10.6 degrees at exact lock.
     - high
     - A matched starved stage ahead of the line makes CKD0.
     - R17_RUN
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
     - R20_RUN
   * - R21
     - Without the DRAM's termination supply in the write burst, 4.2 pJ/bit disappears from the energy figure.
     - medium
     - The lane bench integrates the DRAM model's drive source over the write burst.
     - R21_RUN
