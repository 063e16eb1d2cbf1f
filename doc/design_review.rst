Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below was shown with a failing case, the plan was changed, and the table names the test or run that covers it. The first transistor cut and the change to the duty loops that followed it were reviewed afterwards, and their findings are in the last section. Figures name the run that made them and say whether they come from the schematic, an extracted layout, the model or the RTL. A finding whose figure still misses its limit is marked "open, listed in signoff/pending", and a run that was not made is marked "not run" with its reason.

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
     - Deck dll_detector_residual on the extracted detector (signoff/dll.toml, CI run): the swapped pair leaves 0.023, 0.383 and 0.360 degrees at typical, slow and fast against 0.3, open at slow and fast, listed in signoff/pending (dll:spec:phase_detector_residual). Deck dll_open_loop, extracted line and DAC: DAC step near lock 0.276, 0.184 and 0.365 ps. A 20-sample mismatch run at typical (schematic) gives a stage sigma of 0.59 ps on the mean delay and 0.98 and 0.99 ps on the falling and rising edges against 0.8 ps, open, listed in signoff/pending (dll_stage_mismatch). The dll bench on the extracted delay line, DAC and detector (CI run) locks at typical, slow and fast with every phase within 2.44, 1.54 and 2.97 degrees. With 25 mV forced on each detector strongarm in either sign (make dll-offset, typical) the bench does not lock in 20 decision runs, because the duty detector's band under that offset passes the balance range, open, listed in signoff/pending (dll_offset_lock). None of the 10 mismatch samples at typical locks in the CI run (0.80 to 4.17 degrees at the codes left), because the strongarm's kick-back sets the decisions, open, listed in signoff/pending.
   * - R2
     - Training that centres in (phase, trim) index order samples up to 90 ps early at slow, where the trim spans about two phase steps.
     - high
     - Training measures the trim span of one phase step and sweeps only those codes in each phase.
     - Logic bench case eye_through_phase_step (RTL, synthetic slow plant, nine pin skews across one phase step): with the trim at 1.04, 2 and 2.4 phase steps, 27 of 27 centres lie within half a step plus 5 ps, worst 13.3 ps against 15.0 ps, and no sweep check disagrees with the plant. Centring is now made in time from the phase-delay and trim-delay registers (see S2).
   * - R3
     - The model had no clock-path insertion delay, so its sampling instant could be 0.5 to 1.3 UI off on transistors.
     - high
     - The model places its sampling instant from a transistor table of pad-to-decision delay for every phase and trim code.
     - Lane bench with trained codes (schematic lane against the model): the model's sampling instant minus the lane's is -16.1, -41.4 and -33.5 ps at typical, slow and fast, well inside 0.5 UI. The runs through signoff sim on the final cells read -13.6, -73.3 and -52.4 ps, with the slow eye still 0.711 UI wide.
   * - R4
     - One ohm is 1.78 mV at the ZQ comparator, so a 25 mV offset is 14 ohm, and a 5-bit code cannot span the corners.
     - high
     - Always-on finger plus six binary fingers, three spare codes at both ends, successive approximation with swapped pairs.
     - Zq bench (schematic): pull-down 47.66, 48.10 and 48.09 ohm and ODT 48.39, 48.70 and 48.98 ohm at typical, slow and fast, with the pull-down now taking the stronger code on a tie. With 25 mV forced on the comparator in either sign (make zq-offset, typical) the codes stay at 27 and 28. Deck leg_codes.py: every leg reaches 240 ohm with codes to spare at all seven corners. The 30-sample zq_mismatch run at typical reads 1.30 % in its worst sample against 1.5 %, after the pull-up leg's top bits were drawn as copies of the bit-4 segment.
   * - R5
     - The clock's mid-level moves with its termination, and a slope of 1.4 mV/ps turns 18 mV into 27 ps of duty error.
     - medium
     - AC-coupled self-biased inverter on the pair's small-swing output, ck_in duty error at most 3 ps.
     - Deck rck_receiver (schematic): ck_in's duty error at trim code 32 is 2.35, 1.43 and 19.5 ps at typical, slow and fast, and the trim reaches at least 28 ps each way at every corner. Deck r5_rck_duty (schematic): worst 12.39, 7.97 and 28.84 ps over 223 to 257 ohm and vref_ck plus and minus 8 mV at typical, slow and fast, each inside the trim's reach with 25.3, 34.2 and 0.6 ps to spare. The open-loop figure misses 3 ps, open, listed in signoff/pending (rck_duty). The duty loop on CKD225 trims the error out.
   * - R6
     - Changing the phase selection while CK runs makes a runt pulse on a quarter to a half of the changes.
     - medium
     - ck_en retimed on the clock inside phase_select, training gates the clocks and holds the deserialiser in reset around a change.
     - Deck r6_runt (schematic, typical, regenerated for the present DAC and byte load): with ck_en gated around each of thirteen changes the shortest pulse is 480 ps on CK and CKB against 400 ps, and ck250_rx's is 1.085 ns. One ungated change gave 475 ps, where the first cut made a 180 ps runt. At slow the gated changes give 405 ps on CK and 420 ps on CKB, close to the limit because phase_select's paths part by about 60 ps there, and fast was not run. Logic bench (RTL): every training change gates ck_en and holds the deserialiser and FIFO in reset, in every training case.
   * - R7
     - d_even is valid for only about 1 UI, so capture on the wrong clock fails setup at slow or reads the next bit at fast.
     - medium
     - d_even is captured on CKB and d_odd on CK, CK to d valid at most 400 ps at slow.
     - Deck dfe_select with the resized strongarm (schematic): CK to d_even valid 279, 379 and 215 ps at typical, slow and fast, hold after the capture edge 333 ps at fast, no bit errors. At slow_cold it is 427 ps, still 73 ps ahead of the CKB capture edge. Deck r7_rx_path with the ladder's own thresholds (schematic): 0 of 96 bits wrong at 10 mV overdrive at typical, slow and fast.
   * - R8
     - A DLL lock is about ten times the lane's transient, and the CPU plan missed the zq bench and the faults.
     - medium
     - The dll bench starts near lock, long searches are make targets, every bench is bounded by count.
     - Lane bench with trained codes: write run 124, 145 and 129 CPU-s and read run 268, 300 and 365 CPU-s at typical, slow and fast. The dll bench takes 194 and 125 to 196 CPU-s a run at typical and slow, and 369 to 446 CPU-s at fast, against 240 CPU-s booked (dll_bench_cpu in signoff/pending). A zq sample costs 16 to 25 CPU-s against 30. The full DLL search from reset was not run.
   * - R9
     - A read clock terminated by 48 ohm costs 8.4 pJ/bit charged to one pin, so the stretch energy row is out of reach by construction.
     - medium
     - The read-clock pin is terminated by one 240 ohm leg, with its receiver reference near 1.05 V.
     - Lane bench with trained codes at typical (schematic): the 240 ohm read-clock leg costs 2.81 pJ/bit and the total is 17.62 pJ/bit, inside the 22 pJ/bit stretch.
   * - R10
     - A zero-current bias code starves the line, the late taps lose their swing and the detector sees a false balance.
     - high
     - A base current keeps at least half the lowest lock current at code 0, lock is declared only with ck_in toggling and the code off its limits.
     - Deck dll_open_loop (schematic): code 0 carries 0.69 to 0.70 of the lock current, every tap swings to within 0.015 V and 0.992 VDD at typical and slow, and within 0.043 V and 0.975 VDD at fast. Logic bench cases saturating_rails and read_clock_absent (RTL): lock_fail on the safe codes with no wrap, 29.5 us after reset without a clock. The dll bench started at code 0 (run r10_code0, typical, schematic): the swapped pair says raise and every tap swings 0.98 of the supply, so code 0 gives no false lock. At the crossed corners slow_cold and fast_highrc the lowest codes still lose their swing (deck dll_characterise), see the datasheet.
   * - R11
     - The PRBS7 recurrence holds for all zeros, so a dead receive path passes every training setting.
     - medium
     - A check needs 127 compared bits and no run longer than PRBS7 allows, and training fails when every setting passes.
     - Logic bench case stuck_pin_and_no_data (RTL): a pin stuck low fails alone (pin_fail 0x008), every pin stuck high fails all (0x1ff), an eye open over the whole UI fails all, and read_ready stays low.
   * - R12
     - A wrapping counter steps from its top to 0 and reports success, and tracking after a lost clock walks into the R10 trap.
     - medium
     - Saturating counters, failure on a rail with safe codes, a clock-activity detector that drops lock.
     - Logic bench cases saturating_rails, read_clock_absent and clock_stop_and_return (RTL): every code saturates, a rail ends in lock_fail or duty_fail on the safe codes (256, 32, 16), and lock drops 195 ns after the clock stops.
   * - R13
     - Synchronous resets in the stopped clk_rx domain never act, the passing windows 500 ps apart swap even and odd bits, and DBI-DC during training turns PRBS into ones.
     - medium
     - Asynchronous assert and synchronous release in clk_rx, bit-slip alignment after training, DBI forced off, ODT leg enables of their own.
     - Reset test (RTL): 0 of 41 outputs unknown, with clk_rx stopped and with the clocks running. The planted fault tests/faults/logic_fifo_sync_reset.patch leaves rx_valid unknown and is caught. Bring-up: all nine pins read the known word after bit-slip, and DBI-DC is off in every training cycle. The lane carries odt_leg_en apart from leg_en (both 31 in the trained runs), and a write with fewer legs followed by a read was not run.
   * - R14
     - A reset released from clk_tx moves by half a 1 GHz period between fast and slow, so the serialiser's bit order can flip.
     - medium
     - The release is retimed inside tx_serializer against ck250.
     - Deck tx_serializer_reset (schematic): eight release times across a 250 MHz period give the same bit order at typical, slow and fast (8 of 8 each), with at most 0.02 ps of latency spread.
   * - R15
     - A leg's resistance at a fixed code rises about 22 % from -40 to 105 C, which leaves 44 to 52 ohm if ZQ runs only at start.
     - medium
     - Periodic ZQ while the pin is idle, new codes applied between bursts.
     - Zq bench calibrated at slow_cold and measured at slow (run r15_drift, schematic): the pull-down moves 24.5 % (48.96 to 60.98 ohm) and ODT 5.0 %, so ZQ must repeat within about 18 C of die heating. Logic bench case periodic_zq (RTL): no comparison during a burst and new codes held until it ends. The run has no make target yet.
   * - R16
     - A bench that exits non-zero for a design failure cannot catch a planted fault.
     - medium
     - Benches print failing figures for design failures and exit non-zero only for broken simulations or inputs.
     - The lane, zq, slicer, model and logic benches print failing figures and exit non-zero only for a broken run. Fault tests/faults/slicer_input_width.patch fails the slicer row in 5 of 6 samples (worst 52.0 mV, schematic), and fault tests/faults/logic_fifo_sync_reset.patch fails logic_reset (1 unknown output, RTL).
   * - R17
     - The first stage sees the receiver's sharp edge and runs faster than the starved stages, giving 7.8 to 10.6 degrees at exact lock.
     - high
     - A matched starved stage ahead of the line makes CKD0.
     - Two edge-shaping stages now sit ahead of stage 0 (see C5). Deck dll_open_loop (schematic, 50 % clock, exact lock): worst tap error -3.95, -5.79 and +6.20 ps at typical, slow and fast before the duty loops. The dll bench feeds the line from the real receiver and measures all eight phases at its final codes (schematic): 3.95, 7.35 and 10.71 degrees worst at typical, slow and fast, with no lock declared (see R1).
   * - R18
     - The receive pipeline is about 68 ns, longer than a 127-bit check, so each training check counts the previous setting's bits.
     - high
     - After each change the check waits for the pipeline latency plus seven bits.
     - Logic bench case pipeline_latency (RTL): settings alternate pass and fail and 0 of 96 results disagree with the plant. The previous setting's last bits arrive 80 ns after release, and counting starts at 176 ns.
   * - R19
     - A model eye with offset and noise removed reads 29 % below the transistors, so the agreement row fails by construction.
     - high
     - The agreement row uses the lane's deterministic eye definition, and the stated impairments go into the statistical eye and the timing margin.
     - Lane bench with trained codes: model_eye_error_pct is 1.36, 0.64 and 2.83 % at typical, slow and fast (model at the lane's own CK and CKB instants against the schematic lane), limit 20 %. The runs through signoff sim on the final cells read 1.43, 0.49 and 2.69 %.
   * - R20
     - Neighbouring phases may lie 152.8 ps apart, so a 130 ps trim leaves gaps, and a slow trim step reaches the 20 ps limit.
     - medium
     - The trim driver is a current-starved stage biased from the DLL, range at least 155 ps and step at most 20 ps at every corner.
     - Deck clock_trim with the byte's trim load on vbn and vbp (schematic): range 192.8, 185.8 and 191.4 ps and largest step 15.6, 14.7 and 16.2 ps at typical, slow and fast, so the slow step now meets 20 ps.
   * - R21
     - Without the DRAM's termination supply in the write burst, 4.2 pJ/bit disappears from the energy figure.
     - medium
     - The lane bench integrates the DRAM model's drive source over the write burst.
     - Lane bench with trained codes at typical (schematic): the DRAM's termination over the write burst is 4.06 pJ/bit of the 254 bits.

Late findings
-------------

Three further points came with the late reports and are held the same way. The flow must time setup with both slow sky130hd libraries and hold with both fast ones. The logic synthesises in Yosys (41,930 generic cells, 5,866 flip-flops), but the OpenROAD flow was not run, so the four timing rows stay open, listed in signoff/pending. The threshold kick-back must recover within 500 ps, because the even and odd slicers share vth_hi and vth_lo. Deck vref_ladder on the lighter selectors (schematic) reads 1.68, 1.95 and 1.87 mV at typical, slow and fast after 500 ps. At fast_hot and slow_lowrc it read 2.21 and 2.25 mV, and a fifth decoupling capacitor on each threshold brings them to 1.82 and 1.87 mV. The crossed corners are worse than the locked ones for the leg resistance and the trim range. Deck leg_codes.py now passes every check at all four crossed corners, and the standard-threshold pull-up fingers leak 0.35 uA at fast_hot instead of 127 uA. The DLL cannot lock at fast_hot and slow_lowrc, where code 0 already gives 118.5 and 123.2 ps a stage (deck dll_characterise, schematic), because the bias reference follows the resistor corner. This is open, listed in signoff/pending, and the datasheet gives every block at the crossed corners.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, with no simulation, gave five more cases. Each case that holds for the plan is kept here with its fix.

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
     - Logic bench case offset_inside_band (RTL): with plus and minus 20 mV at ZQ, 4 ps at the phase detector and 2.5 ps at the duty detector, every code ends within its tolerance of the offset-free crossing. Zq bench with 25 mV forced in either sign (schematic, typical): codes 27 and 27, as with no offset.
   * - S2
     - With a 155 ps trim and 125 ps phase steps an edge is seen from two phases only inside a 30 ps overlap, so a trim span measured from data edges can fail on a good eye or halve the sweep.
     - high
     - Training takes the trim span of one phase step from the clock_trim delay table at the locked DLL code, and the logic bench moves the eye through a whole phase step.
     - Logic bench case eye_through_phase_step (RTL): the span and delay registers equal the table, and the eye moved through one phase step is centred within its limit at 1.04, 2 and 2.4 phase steps (worst 13.3 ps against 15.0 ps).
   * - S3
     - After a read-clock stop and return the DLL relocks, but the deserialiser's dividers resume at an arbitrary count, so the old bit-slip gives shifted words and no error is reported.
     - medium
     - Read-ready drops when the clock is lost, and after relock the deserialiser and FIFO are reset and training and word alignment run again.
     - Logic bench case clock_stop_and_return (RTL): lock drops 195 ns after the clock stops, and after it returns the lane relocks, resets the deserialisers, trains and realigns. A second loss in the middle of a sweep aborts it.
   * - S4
     - The read-clock path is shared by the nine pins of a byte, but a bench with one pin loads it with one pin's slicers and deserialiser.
     - medium
     - The rck_receiver, delay line and bias DAC are shared by the byte, and phase_select and clock_trim are per pin. The lane loads every delay-line tap with this pin's phase_select and the other eight pins' phase_select inputs over 150 um of byte route (50 fF a tap), and the RTL will carry nine sets of phase and trim codes.
     - The lane read run and decks dll_open_loop and dll_characterise place byte_tap_load on every tap and byte_trim_load on vbn and vbp. The RTL carries nine sets of phase and trim codes.
   * - S5
     - With no read clock the AC-coupled inverter rests at its trip point, so supply noise or crosstalk could make edges on ck_in and let lock be declared.
     - medium
     - The activity detector accepts ck_in only while several successive counts of divided ck_in against clk_core match 1 GHz within a narrow tolerance.
     - Logic bench case irregular_clock (RTL): 950 MHz, 1.02 GHz and a clock in 3 us bursts are never accepted, and 1.004 GHz is accepted after 15.8 us. Deck rck_no_clock (schematic): no edge on ck_in in 200 ns at typical, slow, fast and the four crossed corners with 5 mV of supply ripple and 3 mV steps on the pin, and ck_in rests high.

Review of the first transistor cut and of the duty-loop change
--------------------------------------------------------------

The first cut was read block by block, with short decks at slow and typical, and the change to the duty loops that followed was read once against the requirement and the plan. The findings are named C for the clock path, D for the receive data path, B for the benches and their measurement code, T for the transmit path, P for simulation cost, A for the duty-loop change and W for the written documents.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The receiver's slice node was held at its own output's average, so the triangle was cut at the trip point and ck_in's duty moved with the corner (-14.2 ps at slow).
     - high
     - The slice node is biased from a shorted replica of the slicing inverter, and a signed 6-bit steered-current trim sets ck_in's duty.
     - Deck rck_receiver (schematic): duty error at code 32 of 2.35, 1.43 and 19.5 ps at typical, slow and fast, monotonic trim with a mean step of 1.19, 1.44 and 0.89 ps. The steps at the carries fall outside 0.8 to 1.5 ps, and r5_rck_duty reads 5.52 ps at typical against 3 ps, open, listed in signoff/pending (rck_duty).
   * - C2
     - The phase detector is blind to duty, so the complement phases stayed 22.8 ps off at 180 degrees at slow after an ideal lock.
     - high
     - Two duty loops, the receiver trim on CKD225 and the balance trim on CKD0, with the dll_duty_detector deciding both.
     - Logic bench case duty_opposite_signs (RTL): both loops end off their rails, with CKD225 within 0.7 ps and CKD0 within 1.5 ps. The balance trim now sits in the delay line as a signed output current in every stage, with CKD0's high time rising 0.86 to 1.58 ps a code at every corner and CKD225 moving less than 0.2 ps a code (deck dll_characterise). In the dll bench (schematic) the two duty loops leave CKD225 within 0.75 and 1.93 ps and CKD0 within 3.22 and 1.95 ps of T/2 at typical and slow, and every complement phase within 2.44 degrees. The duty detector nulls a tap's mean voltage, which lies 4 to 6.5 ps from its crossing, open, listed in signoff/pending (dll_duty_null).
   * - C3
     - phase_select had 35.6 ps of skew between selections, and ckp and ckn were up to 36 ps apart at slow.
     - high
     - phase_select is rebuilt with every tap buffered and split into matched same and inverse outputs, and two identical restoring 8:1 tristate muxes for phase p and p+4.
     - Deck phase_select on the real delay line (schematic): skew 4.35, 64.4 and 37.4 ps and ckp to ckn error 2.88, 68.3 and 40.3 ps at typical, slow and fast. The splitter's first inverter decides on the tap's slow edge and its trip point moves with the corner. A 2.4/7.95 um first inverter with a 2.5/6.5 um cross pair gave 0.51, 2.91 and 2.85 ps of skew in a trial, but loads every tap with about seven times the gate for each of the byte's nine pins and draws 740 uA more, so it is not in the cell, open, listed in signoff/pending. In the lane (schematic, trained codes) CKB follows CK by 505.0, 483.5 and about 475 ps.
   * - C4
     - CK to CKB spacing from the receiver to the trim was 27 to 57 ps off at slow, and no bench saw it, because each block deck was fed by ideal clocks.
     - high
     - Deck chain runs the receiver, DAC, delay line, phase_select and clock_trim with their real neighbours at every corner and phase, with the trims set as the duty loops would leave them.
     - Deck chain (schematic): 23.4, 72.3 and 42.1 ps of CK to CKB error at typical, slow and fast at the worst of eight phases against 5 ps. At typical it sits mostly on the odd phases, because a single pass of the duty loops leaves the odd taps 16 to 23 ps off, and slow and fast add phase_select's spread. The deck now solves both duty trims together, and with the trial splitter of C3 and a 7.2 fF balance capacitor in clock_trim it read 13.64, 12.67 and 14.44 ps, the rest being the taps' duty after duty runs that start before the receiver has settled. Open, listed in signoff/pending. In the lane (schematic, trained codes) CKB follows CK by 505.0, 483.5 and about 475 ps.
   * - C5
     - The first stage's 11 % weaker PMOS was tuned at typical on an ideal edge and left 8.6 ps of CKD0 duty at slow.
     - medium
     - The weaker stage is gone. Two starved edge-shaping stages sit ahead of stage 0, so every tap stage sees a starved edge and the count of stages up to CKD0 stays odd.
     - Deck dll_characterise (schematic): stage spread of rise minus fall 1.07, 0.51 and 2.96 ps at balance 16 at typical, slow and fast, with CKD0's duty within 4.3 ps of 50 % at code 16. The spread at fast misses 1.5 ps (see A5).
   * - C6
     - vbn and vbp were loaded by one clock_trim instead of the byte's nine.
     - medium
     - byte_trim_load (32 starved trim stages and 500 um of route) on vbn and vbp and byte_tap_load on every tap, in every DLL deck and the lane.
     - Deck dll_open_loop (schematic): the DAC settles to 0.13, 0.29 and 0.04 LSB 30 ns after a jump from code 511 at typical, slow and fast. The replica is static, so it carries the trims' gate load but not their edge kick. It still models the first cut's trim stage, which is smaller than the present clock_trim's, so the load is understated.
   * - D1
     - Deck r7_rx_path drove the slicers from ideal threshold sources, so it missed the ladder's own kick-back.
     - medium
     - The deck takes vth_hi and vth_lo from the ladder with its routes, and the ideal case is kept as a sensitivity deck.
     - Deck r7_rx_path (schematic): 0 of 96 bits wrong at 10 mV overdrive with the ladder's thresholds at typical, slow and fast, and 0 of 96 at typical with ideal sources, where the first cut read 44 of 96.
   * - D2
     - The deserialiser's reset release passed straight through a transparent slave, so its framing depended on the release time.
     - high
     - Both latches of the static flop hold the set state during reset, so it leaves reset only at a rising clock edge, and two such flops on CKB synchronise the release.
     - Deck rx_deserializer with a release sweep (schematic): eight release points over one CKB period give the same framing and 0 of 96 bits wrong at typical, slow and fast. The first cut's cell in the same deck framed 3 of 8 alike.
   * - D3
     - The datasheet gave the threshold ladder as a third of the read run's transistors.
     - low
     - The figure is corrected, and the selectors are lighter.
     - Transistor count of the read run: the first cut held 1,266 ladder transistors of 2,820 (45 %), and the present run holds 660 of 2,383 (28 %). Deck vref_ladder (schematic): 7.03 mV step at typical and INL of 0.017 LSB at slow_cold.
   * - D4
     - The strongarm's comment on input-pair mismatch was doubted.
     - low
     - The comment's 6.4 mV was right, because the kit scales the matching constant by 1.48 at L 0.15. The comments now give 5.5 mV for the 8/0.18 pair and cite the runs that set each size.
     - A 40-seed run of the pair (schematic) gave 7.2 mV at the old size. Slicer bench, 30 samples (schematic): worst offset 22.97, 21.72 and 21.09 mV at typical, slow and fast against 25 mV.
   * - B1
     - The lane took the read eye at the first CK edge plus a multiple of the mean spacing, so it missed CK to CKB skew.
     - high
     - Every bit is decided at its own CK or CKB rising edge, and the width is scanned as one offset common to every instant.
     - Test test_read_figures_sample_at_the_real_ckb_edges: with CKB 100 ps late the figures are 240 mV and 0.675 UI, where the old method read 400 mV.
   * - B2
     - The lane's figure code had no tests.
     - high
     - tests/test_lane.py runs the read, write and energy figures on synthetic waves with known answers.
     - Replacing CKB by CK fails 8 tests, flipping h1 fails 2, dropping the 1 in (1 + ratio) fails 1 and doubling the DRAM's energy line fails 1.
   * - B3
     - The lane's codes were not range-checked, an unknown corner fell back silently, and the codes were not printed.
     - medium
     - The bench rejects a missing, non-integer or out-of-range code and an unknown corner, exits 2 on them, and prints every code and status bit.
     - Lane bench output (lane.code_NAME and lane.training_NAME) and tests/test_lane.py.
   * - B4
     - bits_checked was a constant, so bits that never arrived were not counted.
     - medium
     - The alignment returns the number of bits that arrived and were compared, and a missing bit stays an error.
     - Test test_align_counts_bits_that_never_arrive: words that stop after the sixth give fewer than 127 compared bits and at least as many errors as missing bits.
   * - B5
     - .ci/run installed only the Python packages.
     - medium
     - .ci/run installs the Debian packages it uses when they are missing (make, patch, python3, pip, ngspice, iverilog) and the Python packages of requirements.txt (cocotb added). It checks for ngspice 45 or newer, Icarus Verilog 12 or newer, the PDK and signoff, and prints the CPU time of the whole run at its end.
     - The CI run of this change, on a clean clone with an empty HOME: 327 tests passed, signoff run ended SIGNOFF OPEN with every failing item on the pending list and the three faults caught, 32 minutes of wall time and 202.2 CPU-minutes.
   * - B6
     - The lane bench's docstring claimed a ramp from zero supplies, and its eye widths were not defined.
     - low
     - The docstring is corrected. The read width is where the h1-corrected eye is open by 50 mV, and the write eye is given both at 50 mV and at the DRAM's threshold.
     - Lane bench output, see T3.
   * - T1
     - The predriver turned a leg's pull-down on 72 to 116 ps before its pull-up had let go.
     - high
     - Each leg is interlocked: the pull-down enable waits for the always-on pull-up gate, and the pull-up enable waits for the pull-down enable.
     - Deck tx_predriver (schematic): pull-up release to pull-down on 74.7, 98.9 and 56.0 ps at typical, slow and fast (first cut -116.5 and -135.9 ps), and pad fall minus rise -3.5, +6.7 and -12.0 ps.
   * - T2
     - The serialiser's ckt and ckc were skewed and its edges spread by 51 to 67 ps.
     - high
     - Smaller complement pass gate, a cross-coupled pair between ckt and ckc, an input buffer in the predriver that cuts the serialiser's load to about 16 fF.
     - Deck tx_serializer with the real predriver and legs (schematic): all-edge spread 32.2, 41.8 and 35.4 ps and dout duty distortion 12.1, 12.8 and 26.8 ps at typical, slow and fast. Fast misses 15 ps, open, listed in signoff/pending.
   * - T3
     - The write eye width was taken at zero opening.
     - medium
     - The lane gives the write eye open by 50 mV and the window at the DRAM's 0.75 VDD threshold, each with every instant moved by one offset.
     - Lane bench with trained codes (schematic): 0.648, 0.598 and 0.668 UI open by 50 mV and 0.634, 0.587 and 0.601 UI at the threshold at typical, slow and fast.
   * - T4
     - The serialiser's output was not reset, so a stale bit left the pin after reset.
     - medium
     - The output flip-flops are set during reset and held for two ckt cycles, so dout stays high until bit 0 of the first captured word.
     - Deck tx_serializer_reset (schematic): dout stays at 1799, 1709 and 1889 mV or more through reset, and at all eight release points its first falling edge is bit 0 of the first word within 3.3, 3.6 and 7.3 ps.
   * - T5
     - The pull-up leg kept only 2.2 % of resistance beyond its range at slow.
     - high
     - Seven segmented branches, each a standard-threshold finger with its own poly segment, so every code adds a fixed share of conductance at every corner.
     - Deck leg_codes.py at all seven corners (schematic): 0 failed checks, at least 18.2 % of resistance beyond the range at slow, largest step 2.65 %.
   * - T6
     - The pull-down leg moved 25 % at a fixed code over temperature.
     - medium
     - Periodic ZQ while the pin is idle, with its interval in the zq_interval register and new codes applied between bursts.
     - Run r15_drift (schematic): the pull-down moves 24.5 % from slow_cold to slow, so ZQ must repeat within about 18 C. Logic bench case periodic_zq (RTL).
   * - P1
     - The read run took 1,330 to 1,510 CPU-s.
     - high
     - Lighter ladder selectors and a 26-transistor read-clock termination enable (2,383 transistors with the new detectors and byte loads, against about 2,820 without them), a start from the running operating point, a shorter lead-in and tail, and trapezoidal integration with trtol 20 and a 20 ps cap.
     - Lane bench in the CI run of this change: read run 327, 306 and 414 CPU-s and write run 161, 155 and 165 CPU-s at typical, slow and fast, within 450 and 200 CPU-s at typical. By hand, with trained codes: read run 268, 300 and 365 CPU-s. On one read deck at typical the chosen control took 259 CPU-s against 428 CPU-s for gear with a 10 ps cap, and height, width, sampling instant and energy agreed within 2.2 mV, 0.0003 UI, 1.6 ps and 0.1 %.
   * - A1
     - The balance loop could not move the tap it was paired with, so at slow its code ran to its rail.
     - high
     - The receiver's trim nulls CKD225, and the balance trim nulls CKD0.
     - Logic bench case duty_opposite_signs (RTL): codes 19 and 8, 45 and 22, off the rails. In the dll bench (schematic) the balance loop ends at 21 and 18 at typical and slow with lock, and the model bench's typical plant gives CKD0 +1.15 ps a balance code, so training ends with no duty_fail there.
   * - A2
     - The balance trim moved the DLL's lock point by about 50 codes at slow.
     - high
     - The balance trim is a signed current on every stage's output, fed from a reference in the delay line that mirrors the stage bias, and the first shaping stage's load cancels its share at CKD225.
     - Deck dll_characterise (schematic): the mean stage delay moves at most 0.48, 0.43 and 0.50 ps a balance code at typical, slow and fast, and in the dll bench one balance code moved the loop's effective stage by -0.02, -0.23 and +0.15 ps at typical, slow and fast after the first shaping stage was resized.
   * - A3
     - One RC section left the duty detector 6 to 12 times over its budget.
     - medium
     - Two RC sections, and the deck moves the strobe over four phases of the read clock.
     - Deck dll_duty_detector (schematic): residual 0.19, 0.22 and 0.19 ps at typical, slow and fast and 0.16 to 0.25 ps at the four crossed corners, with a first RC section on every tap and the selector behind them.
   * - A4
     - The dll bench's CPU time was booked at 5 minutes a run against at least 27.
     - high
     - The bench starts from short open-loop runs and closes the loops only long enough to bracket each crossing, and the CPU plan is rebooked.
     - The dll bench holds each filter at its own gate average from the same run, averages over one period from 5 ns and settles 1 ns before each pair: on the extracted cells in the CI run it took 217, 178 and 228 CPU-s at typical, slow and fast and 187 to 208 CPU-s a mismatch sample, against 240, and the whole CI run 127.7 CPU-minutes. A later run of the same code went over the booking, open, listed in signoff/pending (ci_cpu).
   * - A5
     - Stage-to-stage spread and a 5-bit receiver trim were out of reach of the trims.
     - medium
     - Spread bounded at 1.5 ps with every tap equally loaded, and a 6-bit receiver trim.
     - Deck dll_characterise (schematic): spread 0.16, 0.60 and 1.07 ps at balance 16 at typical, slow and fast, 0.75 ps at fast near the loops' null, but up to 3.25 ps at fast for balance codes above 24, open, listed in signoff/pending (dll_stage_spread). The receiver trim reaches at least 28 ps each way (deck rck_receiver).
   * - W1
     - The README had the DLL locking at every corner, and the ZQ impedances no pad voltage.
     - medium
     - The slow_cold phase error is written as failing; ZQ rows name V/I at VDD/2.
     - README, datasheet, signoff/pending (dll_balance_span); no run.
