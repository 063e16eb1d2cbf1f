============
Design notes
============

Each note is a design failure met while the lane was built, with its cause and the fix. Figures name the deck or bench and the corner that showed them. Circuit figures come from schematics, the model's from schematic block runs, and the logic's from RTL simulation.

First cut
=========

Sizing tables
-------------

Starved reference stage
   The first reference stage (inverter 1/2 um, starving devices 4/8 um at L 0.5) could not reach 125 ps into 20 fF within 200 uA and sat at 206 to 250 ps, because the starving PMOS needed about 1.5 V of gate drive. The stage became an inverter of 2/4 um with starving devices of 8/0.25 and 24/0.25 um, and the current range of the table goes to 560 uA.

Delay accuracy
   Delays read 2 to 4 % long against a 1 ps step with ngspice's default truncation-error setting. The delay decks use ``.options trtol=1``, which costs no run time.

Edge search
   The 20 % point of an output was searched for only after the input's 50 % point, which failed where a lightly loaded output starts to move first. The search now runs back from the output's own midpoint.

Channel
-------

Series and shunt loss split
   Skin loss in the series branch alone and dielectric loss in the shunt branch alone gave a complex Z0 near 61 ohm at 1 GHz for 8 dB in 0.4 ns, so one lossless line could not carry the delay. The loss is split so that R/L equals G/C at every frequency, which keeps Z0 at 50 ohm.

R-L fit below the band
   Poles from 1 MHz to 200 GHz with no constant term left the resistance 5 % low at 1 GHz and 58 % low at 10 MHz. The poles start at 10 MHz and a constant R-L cell with a 1 MHz corner carries the DC resistance, with its own shunt branch so that the ladder's DC resistance is the line's 1 ohm.

Clock source duty cycle
   A kit clkbuf_4 behind a 50 ps source edge gave a high time 13 to 25 ps long. The clock source uses a clkinv_2 and clkinv_4 pair behind a 10 ps edge and is within 7 ps at every corner.

Transmitter
-----------

Serialiser duty distortion
   The first output mux used transmission gates with a complement clock made by an inverter, 76 ps late, and gave 45 ps of duty distortion. It was replaced by a clocked-inverter mux with its own output inverter and a complement clock through a matched pass gate (3.5 ps at typical, run tx tx_serializer).

Serialiser setup at slow
   One bit was wrong at slow at every reset release time, because the 250 MHz capture clock came from a minimum inverter driving eight flip-flops. The capture clock now has its own 3.78/1.89 um buffer.

Predriver against the real legs
   The predriver was first sized for estimated leg loads. The real pull-up legs use low-threshold PMOS about three times wider than estimated, and gave 121 to 175 ps gate edges at slow. Every finger driver was resized, and the worst edge is 99 ps at slow (run tx tx_predriver).

Driver legs and pad
-------------------

Pull-up linearity
   A pull-up leg of standard PMOS at L 0.15 with 150 ohm of poly was 12.9 to 13.4 % non-linear from VDD/2 to VDD at fast, because the FET carries half the leg there and its resistance rises 35 % over the swing. More poly pushed the slow code past 60. The fingers are now low-threshold PMOS at L 0.35 with 137 ohm of poly (9.3 % at fast, run legs leg_codes), at twice the gate capacitance.

Pull-up code range
   With 156 ohm of poly the slow code reached 63, because the FET is a small share of the leg at slow and the code is very sensitive there. The poly was cut to 137 ohm (code 57 at slow).

Largest step at code 0
   The first always-on finger left a 3.03 % step at code 0 at fast. The always-on finger was widened to 23.5 units.

Pad capacitance, open
   The legs add 201 fF on the pad against a budget of 150 fF, two thirds of it PMOS gate-drain overlap. The PMOS width is set by linearity, so the miss stands in ``signoff/pending``.

Receiver
--------

StrongARM first sizing
   An input pair of 4/0.3 um with a 4 um tail gave 286 ps clock to q at slow and 381 ps to resolve at 0.8 V. The tail and the pair went to 8/0.15 um, and the SR latch got an inverter on each input that clears the opposite node, so it no longer fights the losing output's dip to 0.9 V (185 ps at slow, run slicer strongarm).

StrongARM precharge
   With 0.84 um precharge devices the outputs reached only 1.67 V after 450 ps at slow, and the slicer repeated its last decision at 10 mV. The precharge devices are sized with the latch, and the bench checks the precharge level.

Kick-back dummies
   Dummy devices on the inputs were tried against kick-back, but their charge arrived 25 ps ahead of the pair's and made the kick larger and two-sided. They were removed.

Shared thresholds
   Two slicers firing together pulled the data node down 14 mV through 25 ohm while the threshold stayed on its capacitor, and 8 of 46 bits were wrong at 10 mV overdrive. A 51 ohm series resistor on each threshold output puts the kick on both inputs alike (0 of 46, run slicer dfe_select).

Ladder leakage
   A 3.6 uA string was bowed by up to 3 mV by switch leakage. The string was changed to 100 kohm at 18 uA.

Subcircuit port limit
   A selector subcircuit of 138 ports lost its supply, because ngspice 45 with ``.param vdd`` defined turns the ``vdd`` port of a very long port line into a new floating node without an error. The ladder was rebuilt as a hierarchy with at most 44 nodes a line, and the lane is written as top-level fragments rather than one subcircuit.

Receive clocking and deserialiser
---------------------------------

Deserialiser word flip-flop
   The first word flip-flop passed its master node to a static slave through a pass gate, and charge sharing with the held slave overwrote the master, so every q read 0. The slave is now a clocked inverter with a keeper (0 of 96 bits wrong at every corner, deck rx_deserializer).

Deserialiser dividers while gated
   The divider flip-flops took their complement clock from the other clock input. While the clocks are gated, CK and CKB are both high, so those flip-flops went transparent. They now make their complement with local inverters. The shortest ck250_rx pulse around a gated phase change rose from 610 to 690 ps, and the rest of its cause is not found yet (deck r6_runt).

Phase select skew
   The first phase select had 34 ps of skew between true and inverted phases, because PMOS devices at twice the NMOS width made slow rising edges over about ten stages. Wider PMOS and pass-gate PMOS bring it to 8.3 ps at typical, still over 3 ps, because the pass-gate edges into the true and complement splitter remain slow. A restoring tristate-inverter mux is the next step.

Trim load switches
   NMOS-only load switches dropped the trim capacitors out of the upper half of the swing and gave only 75 to 104 ps of range with shrinking steps. The switches are full pass gates now.

Trim range in one stage
   One starved stage could not swing within half a period at high codes and lost its edge at code 15. The range is spread over two equal starved stages.

Trim monotonicity
   Putting the top bit on the first stage alone was not monotonic from code 7 to 8, because the rising and falling starved currents differ. Both stages carry the same binary bank.

Trim bench edges
   Edges measured next to a change of trim code gave a false 20 ps spacing error. The bench moves the clock phase so that edges fall mid-window.

Read clock and DLL
------------------

Delay line range
   Small starved stages into the 57 fF tap load gave 157 ps at 1.3 mA and could not reach 94 ps at slow. The input switches went to 6.5/19 um and the starving devices to 24/60 um at L 0.3. The shortest stage at slow is still 105.3 ps, a 19 % margin against 25 %, and stands in ``signoff/pending``.

Rise and fall
   With slow input edges each stage trips where the opposite switch lets go, and the first sizing gave 11.7 ps rise minus fall at typical. The switch ratio and the bias mirror bring it to -1.3 ps at typical, but -12 ps at slow and +8 ps at fast remain open until a rise-and-fall balance trim is added.

First stage
   Fed by the receiver's sharp edge, the matched first stage had no trip-point lag and put CKD0's duty 7.4 ps off. Its starving PMOS is 53.5 um instead of 60 um (taps within 2.1 ps at typical, run dll dll_open_loop).

DAC reference
   A resistor into a diode moved 25 % over the corners and spread the lock codes 2.2 to 1. It was replaced by a beta multiplier with start-up (8.97 to 9.36 uA over the corners).

DAC DNL
   Narrow bit devices gave 1.4 to 1.9 LSB steps at the powers of two. The two lowest bits are stacks of the bit-2 device and the wide bits were trimmed at typical. DNL near lock is 0.65 LSB at slow, still open.

DAC settling
   The shared gate node of the bit sources was kicked when bits switched off and left the output 17 to 36 LSB off 30 ns after a jump. Current steering into a dump cascode and bias diodes at a tenth of the starving devices cut that to 5 to 26 LSB after a full-scale jump, which is still open.

Receiver duty
   The first receiver was 130 ps off in duty with a weak slicer. The pair's output is now rounded into a near-triangle, the slicer is larger and the coupling time constant is 3.8 ns. The remaining error follows the slicer's trip point with the corner (13.7 ps at slow, run dll r5_rck_duty) and stays open.

Lane bench
----------

Operating point of the whole lane
   The operating point of the first lane deck had not converged after ten minutes. The cause was the floating ground below. The runs were first powered up from zero supplies, which ran into the bias DAC's start-up below, and now start from the operating point with every supply up.

Floating ground
   The first lane decks tied the blocks' ``vss`` to nothing, so the whole write path floated and the transmitter never switched (63 of 127 bits wrong). The decks tie ``vss`` to ground through a 0 V source.

Parse time
   One lane subcircuit of 3,861 transistors took six minutes to expand in ngspice. The lane is simulated as a write run and a read run side by side, each with the blocks that its burst uses.

Threshold ladder cost
   The read run costs about 14 s of CPU a nanosecond, and a third of its transistors are the ladder's three selectors, which are static in a burst. A smaller selector would shorten every lane run.

Bias DAC start-up
   With the supplies ramped from zero, the bias DAC's unit node charges about 6 pF of bit-source gates from 9 uA, and vbn was still at 50 mV after 60 ns, so the delay line never ran. The lane now starts from the operating point with every supply up, which converges in about four minutes once the ground is tied.

Slow read after the slicers
   At slow with the typical codes the slicer input is open by 325 mV at the sampling instants, and the thresholds decide every bit right there, but 15 of 127 bits come out of the deserialiser wrong. The fault lies in the receive timing between the slicers and the deserialiser and is not isolated yet.

Fast read phase
   The clock path is shorter at fast, so the typical phase puts CK 404 ps after the data edge, near the next edge, and 19 bits are wrong. Read training per corner closes this.

Second cut
==========

These notes come from the repairs of the first cut and from the blocks added with them (ZQ replica, DLL detectors, model and logic).

Transmitter
-----------

Crowbar in the predriver
   Break-before-make set by sizing alone tracked badly over the corners, because the release and turn-on paths have different stack heights. Each leg is now interlocked, so the order is structural. The cost is latency, with the pad falling 334 to 531 ps after din, and a pull-up that turns on 114 to 204 ps after the pull-down lets go (deck tx_predriver at fast and slow).

Serialiser complement clock
   The complement pass gate carries the falling edge through its NFET and the rising edge through its PMOS, so the two must be sized separately. A 0.42 um NFET left ckc's falling edge 27 ps late at slow and 0.63 um left it 10 ps early, and 0.55/1.26 um was kept. The 26.8 ps of duty distortion left at fast is duty rather than skew, because both odd-slot edge classes move together, and 8.1 ps of it is already on the bench's ck1g (deck tx_serializer, fast).

Serialiser load
   The wide release PMOS of the pull-up enable put about 70 fF on din, and the serialiser's duty distortion at slow rose to 45 to 55 ps. A two-inverter buffer at the predriver's input brings the load back to about 16 fF with its route (deck tx_serializer, slow).

Pull-up leg resistors
   res_xhigh_po segments cost the least pad capacitance, but the kit model's body resistance goes negative for large Newton steps, and the serialiser deck at slow found an operating point at -244 V on the leg nodes. res_high_po models 0.4 fF of poly capacitance a segment, which made 407 fF of legs. The leg uses res_generic_po, which has no capacitance model, so it carries an explicit 6.7 fF estimate for its poly.

Serialiser reset deck
   The deck released reset 3.8 to 7.3 ns after power-up, before the ck250 reset flip-flops had seen two edges, so its early copies never saw a reset. The deck now holds reset until 15.8 to 19.3 ns.

ZQ and driver legs
------------------

Kick-back through the swap
   A systematic error that does not flip with the swap is not cancelled, and the two comparator sources differ (the 120 ohm pin against a 4.8 kohm divider). Hold capacitors after the swap supply the evaluation charge, and a matching 4.8 kohm segment in the node path equalises the recharge. With 25 mV forced in either sign the codes are then those of the nominal run (zq bench, typical).

Copy of the pull-up
   The pull-down is compared with a copy of the pull-up at the same code on an inner node, because the 240 ohm reference stays on the pin. Mismatch between the copy and the pin leg passes straight into the pull-down code, which spreads from 18 to 43 over 30 samples (zq bench with mismatch, typical).

Table precision and cost
   A 0.1 ns step cap cost 483 CPU-s a corner, and reltol 1e-3 put 6 of 128 decision-table entries wrong, some 10 codes from the crossing. The bench runs with tmax 20 ns, reltol 1e-4 and trapezoidal integration with KLU, which gives the same 60 decisions as gear at 29 % less CPU.

Mean of codes
   The logic averages the two crossing codes, but the present leg's steps are uneven under mismatch, so the code mean can sit 2.3 % from the voltage mean, which is the offset-free crossing (sample 23 of the zq mismatch run at typical). This is why zq_mismatch misses 1.5 % in 3 of 30 samples. A leg with better-matched segments is needed.

Receiver
--------

Slicer offset
   With a 2/1 um latch the worst of 30 mismatch samples was 34.8 mV at typical, because the input pair runs at high overdrive at 0.75 VDD and the latch's own mismatch reaches the input. An 8/4 um latch gave 22.0 mV but lost the 10 mV decision at 1.35 and 1.6 V. A pair of 8/0.18 um with a 4/2 um latch gives 23.0 mV and passes deck strongarm at every common mode and corner, at the cost of about 20 % more input capacitance and 298 ps to resolve at 0.8 V at slow (slicer bench, typical).

Kick-back in the slicer deck
   A first slicer deck fed the threshold through a ladder-like tap and read -8.3 mV with no mismatch, because the kick-back stayed on the threshold's capacitor. The deck now drives both inputs through 25 ohm, so it measures the slicer's own offset.

Ladder selectors
   Every tap of the three selectors lies between 0.47 and 0.97 VDD, so a single PMOS passes any of them. A 3-to-8 NAND decode and PMOS trees bring each selector from 422 to 220 transistors, with an INL of 0.017 LSB and 1.42 mV of kick-back left after 500 ps at slow_cold (deck vref_ladder). The ladder is ratiometric, so its top tap is 1.657 V at 1.71 V and the range reaches 1.7 V only from 1.76 V of supply.

Ladder kick-back at the crossed corners
   With four 1.8 pF decoupling capacitors on each threshold, 2.21 mV of kick-back was left 500 ps after a slicer edge at fast_hot and 2.25 mV at slow_lowrc, over 2 mV. At slow the first cut's ladder gives the same figure as the new one in the same deck, so the resized slicer's larger kick sets it, not the lighter selectors. A fifth capacitor on each threshold brings them to 1.82 and 1.87 mV (deck vref_ladder).

Deserialiser reset release
   The static flop's master forced the released state during reset while its slave forced the set state, so a release with the clock high passed straight through the transparent slave. Both latches now hold the set state, the flop leaves reset only at a rising clock edge, and two such flops on CKB synchronise rx_rst_n (deck rx_deserializer, 8 of 8 release points framed alike).

Read clock and DLL
------------------

Receiver slice bias
   The first cut held the slice node at the slicer output's own average, so the slicer cut the pair's triangle at its trip point and ck_in's duty moved with the corner. The slice node is now biased through 10 kohm from a replica inverter closed through an equal resistor, and the trim is the difference of two steered currents from one PMOS mirror, with code 32 balanced at DC (1.41 mV a code at typical).

Receiver width bins
   Binary current sources drawn as single wide devices gave 103 nA for one unit, 249 nA for 16 and 462 nA for 32 at typical, because the 0.42 um device falls in another model bin. Every source and the mirror diode are now 1 um fingers, and the slicer and restoring stage are finger copies of the replica, since a quarter-scale replica put the trip point tens of millivolts away and gave 70 ps of duty error.

Receiver enable
   PMOS headers for the enable degenerated the slicer's pull-up and made its rising output 30 to 50 ps slower than its falling one. NMOS footers replaced them, and the disabled receiver draws 0.007 to 0.030 uA (deck rck_receiver).

Receiver trim step
   With the first cut's shaping capacitors the triangle's slope was set by tail current over capacitance, and the trim step went from 0.7 ps at fast to 1.6 ps at slow. Without them the slope comes from the channel's edge times the pair's gain, and the mean step runs from 0.89 to 1.44 ps. The steps at the carries and the upper codes at slow still fall outside 0.8 to 1.5 ps, partly because a code change settles with a time constant near 2 ns (deck rck_receiver).

Timestep failure in the receiver sweep
   The 650 ns duty sweep stopped at 530 ns with "timestep too small" at slow and fast, where six duty pulses share a breakpoint. ``.options minbreak=1p`` in the deck cleared it.

phase_select splitter
   Phase p takes the same output of a tap and phase p+4 the inverse output, so their edges pass through different sequences of pull-ups, pull-downs and a pass gate. The two delays agree at typical but part by 60 ps at slow and 34 ps at fast (deck phase_select). A tried AC-coupled tap input worked in a short deck but gave 21.8 ps of skew at typical in the full deck and was withdrawn. Complement taps from the line or a splitter with the same device sequence on both outputs would be needed.

clock_trim current at slow
   The first cut's trim switches, not its starving devices, set the current at slow, so the range grew with the corner and the upper codes compressed (steps from 24 down to 8 ps). With starving devices and switches both at three quarters of the present line stage the range is 186 to 193 ps and the steps 10.5 to 16.2 ps. Last buffers about 1.6 times larger cut the CK to CKB error from the deserialiser's unequal loads to 3.9 ps at slow (deck clock_trim).

Duty loops in the chain
   With three shaping stages ahead of CKD0, the balance trim moves CKD225 as well as CKD0. In the chain deck at typical the balance went from 16 to 23 after the receiver trim had nulled CKD225, and the odd phases ended 16 to 23 ps off, which gives 23.4 ps of CK to CKB error. A single pass of the two loops is therefore not enough on the present line, and the pairing of the loops must be checked again.

Rise minus fall of a line stage
   Current injected into vbn and vbp showed that a 10 % change of one starving current moves a stage's rise minus fall by only 1 to 2 ps, while a 30 % change of the PMOS switch width moves it 12 to 15 ps. The stage is limited by its switches, so its rise minus fall is mostly the trip point's offset from VDD/2 times the input slope. The PMOS switch went from 25 to 20 um, which moved rise minus fall at slow from -12.6 to -2.4 ps (deck dll_characterise).

Balance trim
   NMOS fingers alone moved the mean stage delay by 36 ps at slow and 66 ps at fast over the trim range. Combined with PMOS fingers that move the other way, the mean moves 8.2 ps at slow and 27 ps at fast, still more than 0.5 ps a step at typical and fast. Unit fingers placed with ``m`` keep the bits binary, because narrow fingers of different widths put a 3.5 ps jump at the top bit.

Duty errors passed down the line
   A stage's 10 to 90 % transition is about three times its delay, so an edge starts before the previous one has settled, and a duty error at CKD0 comes out larger and of alternating sign at each later tap. Stage 2 therefore reads 1.5 to 3 ps off stages 1 and 3 unless every tap's duty is near zero. Three faster inverting sub-stages per stage cannot reach 94 ps at slow in this kit, since a fan-out-1 inverter alone takes 43 ps there.

Edge shaping ahead of the line
   The matched first stage's output slope differed from the line's own slope, which left stage 1's rise minus fall 3.7 ps off the others at slow. A single shaping stage would invert CKD0 against ck_in and cancel the balance trim in CKD0's duty, so two were added.

Sign of the balance trim at CKD0
   With the first shaping stage unloaded, CKD0's high time fell as the balance code rose (-0.64 ps a code at typical), against the interface. A 22 fF load on its output and a 16 um PMOS switch give +0.46, +0.13 and +1.19 ps a code at typical, slow and fast (deck dll_characterise). The model's open-loop runs on the same cells still read -0.43 and -0.64 ps a code at typical and slow, so the sign is not settled.

Swing at the low codes
   The taps lose their swing once the stage delay passes about 160 ps at 1 GHz. A base current of 6 x 28 um lost the swing at fast, 8 x 28 um left only 12.5 % of range at slow, and 7 x 28 um is kept. The range at code 0 then misses 25 % at typical and slow (22.8 and 19.9 %, deck dll_open_loop).

DAC settling
   The slow tail came from two weak bias nodes, the cascode bias, kicked 130 mV by the 100 um cascode's gate, and the unit bias, with a 27 ns time constant into 5.5 pF of bit gates. The cascode bias now carries 45 uA and the unit bias 90 uA, a bleeder keeps the dump cascode on, and the decoupling is 0.13 pF, which leaves 0.13 to 0.29 LSB after 30 ns (deck dll_open_loop).

DAC DNL
   The stacked low bits delivered 3 to 9 % less than the wide bits, which put 0.67 LSB at every major transition at slow. Bits 0, 1 and 2 were widened by 9, 7.5 and 3 %, and the worst step is 0.27 LSB at slow and 0.37 LSB at fast.

Bias reference at the crossed corners
   The beta multiplier's current follows its resistor, so at slow_lowrc and fast_hot the base current alone makes stages of 123.2 and 118.5 ps and the DLL cannot lock, while at slow_cold and fast_highrc the lowest codes lose their swing (deck dll_characterise). This needs a reference that tracks the line or a coarse range bit, and is not fixed.

Step cap of the DLL decks
   ``.tran 2p`` capped ngspice's step at 2 ps. A 5 ps cap moves the measured delays by less than 0.1 ps and cut dll_open_loop from 124.1 to 37.6 CPU-s on one and the same circuit at typical.

Phase detector null
   One XOR cell a side nulled 4.3 ps long at typical, because the splitter's complement lags its true output by 3 to 9 ps and the cell's inputs differ. Each side now averages four identical branches that use every tap on both inputs. A wider XOR stack, splitters and drive inverters brought slow from 0.64 to 0.24 degrees (deck dll_phase_detector).

Duty detector null
   A complement made by one more inverter carries that inverter's rise minus fall as duty, and a null tuned at typical moved beyond 4 ps at slow and fast. The tap is now averaged directly against a half-supply divider through the same filter, which removes every threshold but leaves 1.5, 2.9 and 1.0 ps at typical, slow and fast (deck dll_duty_detector). The rest seems to come from the tap edges' shapes through the switch's junction capacitance, and the row stays open.

Detector filters at start-up
   At the operating point the taps stand still, and the receiver's coupling takes a few nanoseconds to centre, so the filters were pushed by tens of millivolts before the first strobe. The dll bench holds both sides of each filter at a common level until 6 ns and lets them run 14 ns before each swapped pair. Holding the expected difference instead made the decisions follow the bench's estimate, which was 13 mV off at slow.

Balance loop on its rail
   In the dll runs the CKD0 loop ran to balance 31 at typical and slow, so no lock was declared, and at slow the eight phases were up to 7.35 degrees off with the phase pairs bracketing code 192 (dll bench, slow). A higher balance code shortened CKD0's high time on the delay line of those runs, which is the opposite of the trim's intended sense.

Open-loop estimates in the dll bench
   The bench refits a linear view of the line after every run and steers each open loop toward its estimate. With the duties moving 20 to 80 ps over the open-loop codes, the fits jumped by up to 20 trim codes between runs at fast, and the receiver trim wandered from 43 to 63 and back. Each outward step is now limited to 16 codes for the phase loop and 4 for the duty loops. Run r10_code0 then showed the phase loop crawling one code a run behind a stale estimate, so the step now doubles once past the estimate. The tests cover both changes, and no corner run has used them yet.

Duty decisions in the dll bench
   With both sides of the duty filter started at a common level, the duty pairs contradicted the taps (CKD225 at -12.7 ps read as high, CKD0 at +5.2 ps read as low, run dll_typical_final, typical). Each filter section has a time constant near 29 ns, so the two-section filter reaches only about 12 % of its final difference in the 14 ns before a pair, and start-up disturbances decide. Starting the tap side at the predicted duty did not cure it, because the decision then follows the prediction (run dll_typical_last). A settle of about 60 ns for the duty pairs, at about 90 CPU-s more a run, is the fix still to be run.

Forced offset in the dll bench
   With 25 mV forced on both detectors, every raw decision took one value and no crossing was bracketed in five decision runs (runs r1_plus25 and r1_minus25, typical). The filters carry only about 38 % of their final difference 14 ns after release, so 25 mV spans about 13 codes each way. Longer settling or more decision runs would cure it, at a CPU cost the bench cannot carry now.

Model
-----

Step superposition
   Superposed rising and falling step responses drifted by 12 mV a pair of transitions, because each step was cut while the channel's skin-effect tail still moved. The model carries the bulk in the mean step and fades the rise and fall asymmetry out between 1.5 and 3 ns after each edge, with 12 ns runs a step.

Receiver settling
   In the first chain runs the receiver's coupling node took tens of nanoseconds to settle, and the duty moved 5 to 7 ps a nanosecond. The receiver is run alone for 41 ns into an unbiased delay line, and the chain run supplies only the delays from ck_in's edges onward.

Write deck at slow
   Gmin stepping settled the channel's lossless line on a wrong solution, with the pad at 3.0 V above a 1.71 V rail, and the write eye read 5 mV. A ``.nodeset`` of the pin and the channel at the idle level fixes it, and every step response is now checked to lie inside the rails.

Trim edges after a code change
   The first CK edge after a trim change came up to 90 ps early while the switched loads charged. The slots are 3 ns and only each slot's last edge is kept.

Cost of the trim run
   The deserialiser took 60 % of the trim run's CPU, so the trim run uses lumped 60 fF loads, since it takes only differences. Lumping the chain run's loads as well saved nothing (12.8 plus 21 CPU-s against 34 CPU-s at typical) and was reverted.

Logic
-----

Checker width
   The checker's scan returned 27 bits for a 28-bit result, so the oldest history bit was lost and every setting failed with one to four errors. The bench's comparison of every setting with the plant found it (logic bench).

Previous setting's bits
   The slip window gives out the previous word at slip 0, so the old setting's last bits arrive one word later than the deserialiser and FIFO alone suggest, 80 ns after release. Counting starts at 176 ns (case pipeline_latency).

Sweep without a clock
   A sweep that lost its read clock kept running and would have reported a window measured without data. The sequencer now aborts the sweep when lock drops and starts a new one after relock (case clock_stop_and_return).

Duty pair on opposite rails
   A duty pair whose crossings sat on opposite rails had its mean mid-range, so a rule on the mean alone accepted it. Either crossing on a rail now fails the trim, and the same rule holds for ZQ (case saturating_rails).

Clock at the wrong frequency
   A clock at the wrong frequency let the loops reach four reversals while the activity detector withheld lock, and the DLL then waited with no failure. The time-out now runs until a lock is declared (case irregular_clock).

Centring in time
   One span for all phases centred 26.8 ps off on a model plant whose phase steps ranged from 110 to 144 ps, so each phase has its own span register. Centring by setting index still missed by up to a whole trim step when the window held an even number of settings (15.6 to 18.3 ps). Training now probes both window edges at the setting of any phase nearest each edge and picks the setting nearest the centre in time, from phase-delay and trim-delay registers (worst 13.3 ps against 15.0 ps, case eye_through_phase_step).

Wander in tracking
   In tracking, a loop drives its swap-0 crossing code for one slot and its swap-1 code for the next, and holds their mean for the other four slots. With a wide offset band the DLL code moves by half the band a third of the time, which the read path sees as phase wander.

Lane bench
----------

Operating point of the read run
   The bias DAC's switched fingers leave floating source nodes, and the read run's operating point fell through gmin and source stepping into a transient operating point. 1 Tohm from every node to ground converges it in about 470 iterations. The read clock is held at its mean level until 1 ns, and the burst starts at 14 ns, after vbn and vbp have settled to about 1 ps of CK movement (lane bench, typical).

Step control of the read run
   With the detectors and the byte loads, the truncation error and not the cap set the step of the gear runs. Trapezoidal integration with trtol 20 halves the timepoints (5,369 against 10,541) with height, width, instant and energy inside their stated tolerances (read run, typical).

CK to CKB in the lane
   With the trained codes CKB follows CK by 505.0, 483.5 and about 475 ps at typical, slow and fast. Every bit is now sampled at its own edge, so this spacing reaches the read eye, and the eye centre lies 15 to 30 ps from the sampling instant (lane bench).

Third cut
=========

These notes come from the work that made the DLL lock on its own detectors and from the ZQ and clock-path repairs that went with it.

DLL
---

Balance trim in the bias DAC
   PMOS and NMOS diode fingers in the DAC moved the starving currents in opposite directions, but a 10 % change of one starving current moves a stage's rise minus fall by only 1 to 2 ps, because the stage is limited by its switches. The trim spanned +1.5 to -5.4 ps at slow against plus and minus 16 ps, its sign at CKD0 changed between decks, and the CKD0 loop ran to its rail in every dll run. The balance bits now enter the delay line, and the DAC keeps only its code.

Switch fingers for the trip point
   Binary PMOS and NMOS switch fingers behind enable switches nearly doubled each stage's input gate load. The stage delay at code 90 went from 125 to 160 ps and the taps lost their swing at code 0 (deck dll_characterise, typical), so the trim was built from currents instead.

Balance current on the stage output
   Each stage carries one PMOS source and one NMOS sink on its output, fed from a sign-and-magnitude reference in the line whose units mirror vbn and vbp, so the trim in ps is nearly the same at every code and corner and the output load does not change with the code. A per-stage switch on the output moved rise minus fall by 11 ps at the 15 to 16 transition with no current, because an NMOS pass switch only conducts below VDD less its threshold. The span is now +24.5/-17.3, +16.3/-23.3 and +33.0/-17.2 ps at typical, slow and fast, with steps of at most 1.93 ps and CKD0's high time rising 0.86 to 1.46 ps a code (deck dll_characterise).

Mean delay of the trim
   The sink side moves the mean stage delay two to eight times as much as the source side, because the falling edge is the more current-sensitive. The sink gain was cut to 1.35 times its diode and the PMOS switch to 20.2 um, which holds the mean within 0.50 ps a code (deck dll_characterise).

Stage spread from vbn
   Successive stages kick vbn through the starving NMOS gate-drain overlap with alternating sign, so odd and even stages ran at slightly different currents and stage 2 sat 2.5 ps off in rise minus fall at fast. A 5 pF capacitor on vbn inside the line brings the spread to 0.85 ps at balance 16. It slowed the DAC's settling to 4.7 LSB at slow, so the DAC's copy mirror and NMOS diode were doubled (0.38 LSB after 30 ns).

Start-up of the DAC reference at slow_cold
   At slow_cold the beta multiplier stayed at a low-current point for codes with bit 6 set, so the DAC was not monotonic. The start-up kick device's turn-off transistor needed more gate voltage than the shorted loop gives at -40 C. A low-threshold device turns it off, and the reference reaches its normal point at all seven corners (deck dll_open_loop).

Selector load on the duty detector
   With the tap selector on the tap itself, switching the selection from CKD225 to CKD0 made CKD0 11 ps later and CKD225's duty 12 ps shorter, because the selected tap alone drove the selector's node and resistor. The sequencer toggles tap_sel in tracking, so each tap's timing depended on the selection. Every tap now carries its own first RC section and the selector sits behind them, and the dummy load on CKD90 and CKD315 is the same section with an open switch. The taps move by at most 0.6 ps at a selection change, and the detector's residual in its block deck fell from 1.5, 2.9 and 1.0 ps to 0.19, 0.22 and 0.19 ps at typical, slow and fast.

Filter starts in the dll bench
   Filters started from the bench's linear fit made the decisions follow the fit, and filters started at a common level needed 60 ns or more to build their difference. Each filter is now held at the average of its own gate outputs over two periods of the same run and released two periods before its pair, so no estimate enters a decision. A check at the typical lock codes with 80 ns of free settling agreed with 1 of 4 pairs, each disagreement within one code of its crossing, because the taps still drift by about 1 mV of filter view at 13 ns.

What the duty detector nulls
   The detector averages the tap, so it nulls the tap's mean voltage and not its half-supply crossing. On the line's slow edges the two differ by 4 to 6.5 ps, and at the typical lock the detector sees CKD0 at +0.3 ps while its crossing duty is -3.2 ps. This is the largest term left at the complement phases (270 and 315 degrees at -2.4 degrees, dll bench, typical).

Loop coupling
   The trims move each other's views and the phase view. At slow one balance code moves the phase detector's view by about two DAC codes (about 0.8 ps of stage mean against 0.5 ps), and at fast one balance code moves CKD225's view more than a receiver trim code does, so the two duty loops undo each other's brackets and the bench does not lock at fast. The bench brackets one knob a run with the others at a home point.

Numerics of the decision runs
   Trapezoidal integration with trtol 20 and a 20 ps cap took 26 CPU-s against 44 for gear at 10 ps on the same decision run, and moved the phase errors by at most 0.3 degrees. At fast the operating point failed in every decision run until each node got 1 Tohm to ground, as in the lane bench, because the DAC's open fingers float.

Records of attempts on the DLL lock at fast and on the mismatch samples
   Every run is the dll bench on schematics, at fast unless named. (1) Home point moved on a joint estimate and knobs changed together (run b13_fast): the decision runs' operating point failed until every node got 1 Tohm to ground. (2) One knob bracketed a run with 7 and then 12 decision runs allowed (runs c2_fast and c4_fast): no lock, 2.69 degrees at the codes left, because one balance code moved CKD225's view more than a receiver trim code. (3) The first shaping stage resized so that the balance trim leaves CKD225 alone (CKD225 0.00 ps a balance code at fast, deck dll_characterise): the bench locked at 2.15 degrees in one run (fast1) and ran out of its 10 decision runs in the next (fast2, 6.0 degrees at the codes left), because the receiver's ck_in differs by about 8 ps between operating points found by source stepping and the others and then drifts during the run. Two mismatch samples at typical did not lock in any of these versions (1.57 and 1.21 degrees, then 209 and 186 CPU-s without lock), because the strongarm offsets widen each duty loop's band to about 40 mV of filter view.

ZQ
--

Cost of the zq bench
   The decision table simulated all 64 codes in both swap positions for each step, and the pad deck held two full copies of the legs, whose netlist expansion alone took 15 s. The bench now places a window of codes within 30 mV of the reference from an operating-point sweep, simulates only those codes and the codes the search can visit, and measures both pad modes on one copy. A sample costs 16 to 25 CPU-s instead of 59, with the same codes and ohms at the three corners and the first three samples.

Ties in the swapped search
   A swapped pair of searches bounds the crossing to one code interval, so a tie cannot be resolved from the decisions. With both ties rounded down the pull-down inherited the pull-up's weak code and reached +3.26 % at fast. The pull-down now takes the stronger code on a tie, which bounds the compound error to one step.

Mismatch of the pull-up leg
   The zq_mismatch residual came from the pull-up leg's top branch, a 0.9 um2 res_generic_po segment whose 31 to 32 step spread from -8.2 to +6.3 % over the samples. Bits 5 and 6 are now two and four copies of the bit-4 segment, and the worst of 30 samples is 1.30 % (zq bench, typical). The extra poly adds 12.5 fF on the pad.

Replica enable
   Gating only the pin leg left a 3.7 mA path through the copy and the pull-down replica, so both leg groups take the enable. The divider is switched at its head, because a foot switch let VDD/2 float to VDD and the comparator inputs were still 66 mV apart 400 ns after the enable at slow_cold. Even then the select and swap gates sat near threshold at slow_cold and took 343 ns to settle, and low-threshold NMOS in those gates bring it to 74 ns, inside the 128 ns before the first strobe.

Clock path
----------

Splitter trip point in phase_select
   The splitter's first inverter decides on the tap's slow edge, and its trip point moves with the corner, which alone put the same and inverse paths 64 ps apart at slow and 40 ps at fast. A 2.4/7.95 um first inverter with minimum pass devices and a 2.5/6.5 um cross-coupled pair brings the skew to 0.51, 2.91 and 2.85 ps (deck phase_select). It loads every tap with about seven times the gate of the present input for each of the byte's nine pins and draws 740 uA more, so the cell keeps its present splitter until the taps are buffered once for the byte.

CK against CKB in clock_trim
   The deserialiser hangs one more flip-flop on CKB than on CK, which put CK to CKB 3.5 ps off in the clock_trim deck. A 7.2 fF capacitor on CK balances it (0.2 to 1.0 ps).

Duty trims in the chain deck
   Each duty trim moves the other loop's tap by 55 to 80 % of its own, so one pass of each left about half the error. The chain deck now solves both trims together from four measured slopes.

Model
-----

Duty detector sections in the model's open-loop runs
   The model's open-loop DLL runs last 5 ns from an operating point with the taps at the rails, so the duty detector's 100 kohm tap sections start at a rail and pull their taps for the whole run. At fast this makes stage 3 read 101 ps against 135 to 149 ps for the others, the plant puts 125 ps at DAC code 7, and the lane runs its DLL there while the dll bench locks near code 91 (CI run). Starting the sections at half the supply gave code 90 at fast with the model's sampling instant 5.1 ps from the lane's. At slow, however, the same change left the plant's CKD225 duty 46 ps long at receiver code 32, training set the receiver trim to 6, and the lane read 29 of 127 bits wrong with a 0.556 UI eye (CI trial run, slow). The change is therefore not in the model bench until the model's receiver and chain runs agree with the dll bench on CKD225's duty.

Fourth cut: the drawn DLL
=========================

These notes come from drawing the delay line, bias DAC and phase detector (layout/dll.py) and from simulating the lane, model and dll benches on their extracted netlists. Extracted figures are capacitance-only extractions by signoff; the decks named are block decks unless a bench is named.

Layout
------

Device lines in the extraction
   Magic extracts one device for every drawn finger, so the first drawing gave 378 device lines for the delay line's 84 schematic devices and 210 for the DAC's 85, and deck dll_open_loop took 247 CPU-s at typical against 41 on the schematic. The starving devices are now four fingers each (7.755 um NMOS, 19.5 um PMOS), drawn ABBA in pairs with dummies at the row ends, and the DAC's diode, base and upper-bit array use 14.65 to 15.18 um fingers. The netlists fell to 254 and 164 lines and the deck to 122 CPU-s.

Finger width and the fast range
   The finger width moves the line's speed through the kit's width bins. At fast, PMOS fingers of 19.5, 9.75 and 6.5 um gave range margins of 25.0, 22.4 and 20.3 % (runs r2/l1f3, p8f3, p12f3), so the 19.5 um finger was kept, which also shares a bin with the DAC's vbp diode fingers.

Latch-up distance and implants
   Magic's LU.2 failed on the delay line once the taller NMOS row put the switches more than 15 um from a ground tap, so tap strips sit between the starving rows. KLayout's npc.2 failed where a dummy's NPC ended 0.015 um short of the row's gate bar, so the dummy NPC now reaches 0.8 um inward.

Gate contact on the DAC array
   In the palindrome order of bits 5 to 8 the centre column is bit 5's drain, and the array's gate contact landed on it, which LVS showed as s5 shorted to nunit. The contact moved to the neighbouring ground column.

Range at slow
   The extracted line gives 21.1 % of range at slow against 25 % (deck dll_line_range, 98.7 ps at code 511), because the taps carry 11.3 fF of wiring that the schematic did not have (without it, 27.4 %). Over codes 128 to 511 the extracted stage follows 75.6 ps + 19,040 ps uA / I, and the stage is then limited by its switches in series with the starving devices, so more DAC current helps little. Three attempts, each on scaled copies of the extracted netlists (runs named r2/..._slow and r2/..._fast): DAC units 1.15 times with code 0 kept, 21.0 % at slow and a 0.40 ps step at fast; bit 8 at 2.2 times, 23.3 %; switches 1.3 times, 22.8 % with CKD315 losing its edges at fast code 0; switches 1.15 times with the first, 23.2 % at slow and 15.5 % at fast. A stage with less intrinsic delay, or a shared tap buffer that takes the byte's load off the line, is the next step.

Phase detector
--------------

Complement path on the drawn routes
   On the first drawing the extracted detector never changed its decision, because each splitter's complement output came through an always-on pass gate that could not swing about 50 fF of route at 1 GHz (0.2 to 1.4 V), so the XOR pulses did not finish and both filters sat near ground. Each tap now feeds one input inverter, the true path takes the pass gate and the complement a middle inverter, and both end in equal 7.56/19.8 um output inverters. Every complement net swings rail to rail at the three corners.

Splitter order
   With the splitters at the outer end of each side, the leading tap's splitter lay further out and its middle nets were longer, which put 4 to 9 ps between the two taps of a side and a 0.59 degree null at typical. The residual follows the delay of the leading tap's splitter less the trailing one's, averaged over the four edges, because a common delay of the two taps of one side does not cancel. The output inverters, pass gates, middle inverters and inputs now sit next to the mixers in mirrored order, so each tap's nets have the same length.

Coupling to the complement
   The XOR input tracks ran beside their own complements, with 7 to 10 fF between them. The channel order a_t b_t a_c b_c brings that to 0.5 to 1.4 fF, and the comparator and latch share slots with the mixer nets, which took the channel from 41 to 31 slots.

Mixer resistors
   Eight 200 um res_high_po mixer resistors set half the cell's height. res_xhigh_po at l = 27.1 um gives the same 200, 231 and 171 kohm at typical, slow and fast, and the cell fell from 28,403 to 15,270 um2.

Residual at slow
   The extracted detector nulls 1.31 ps long at slow (0.47 degrees against 0.3; 0.16 and 0.20 at typical and fast, deck dll_detector_residual), where the schematic gives 0.02. The splitter delays explain 0.24 ps of it, and moving every filter coupling to ground changed nothing (run var/nofc_slow). Three attempts: the compact channel with balanced splitter order, 0.45 degrees; the output inverters doubled, 0.47; the filter couplings grounded, 0.47. The next candidate is the rise against fall of the mix nets, which carry about 18 fF of channel route each and widen one side's pulses against the other's.

Coupling onto the sense nodes
   In the dll bench the redrawn detector's swapped pair did not bracket, while its schematic locked at every corner. The sense_p track ran beside a late-side drive track and took 6.0 fF from a net that swings rail to rail at 2 GHz, which moved sense_p by tens of mV behind the swap switch for a few hundred ps after each drive edge. The offset then depended on where the strobe fell, and at two of four strobe phases no crossing lay within 2 ps (pair deck, bench strobe timing, typical). Both sense tracks now run between grounded shields, and the largest coupling to a drive net is 0.5 fF.

Comparator clock beside one output
   The comparator's clock track ran beside decide_p only (7.1 against 1.8 fF on decide_n), which left a band of plus and minus 1.75 ps with every sense coupling grounded. The comparator pairs now sit between empty slots and the clock track beside neither decide net. A strongarm mirrored about its tail made it worse and was not kept.

Swap buffers and sense capacitors
   The minimum swap buffers took 1.15 ns to turn the switches over through about 42 fF of swap route, and now take 0.44 ns at 1.26/3.3 um. A capacitor on each sense node damps kick-back and coupled edges but shares its charge with the other filter at the swap. With 76 fF the crossed crossing moved out to 1.75 ps and fast did not lock, so each sense node carries 20 fF with 3 um swap switches.

Decision time at slow
   At slow the phase filters sit at 0.81 to 0.90 V, where the strongarm's input pair is barely on, and up settles 1.1 to 1.3 ns after the strobe. The dll bench read it at 0.9 ns, half way through the latch, and did not lock. The logic samples at the end of a 16 ns strobe, so the bench now reads 1.9 ns after the strobe rises.

Residual after the channel change
   With the shielded channel the detector nulls within 0.02 degrees at typical but 0.38 at slow and 0.36 at fast (deck dll_detector_residual, 0.16, 0.47 and 0.20 before). The records of attempts on the slow residual are above. The fast figure moved with the channel and was not yet worked on.

Old residual deck
   Deck dll_phase_detector printed a residual of 0 when the detector was stuck, because both searches then ran to opposite ends of their span, and it set .ic on inner nets that the drawn cell does not label. Deck dll_detector_residual starts the taps so that both filters leave the same rail, needs no inner nets, and prints 180 degrees when no crossing is found. The old deck was removed.

Bias DAC on the drawn array
   On the extracted DAC bit 5 did not track the narrow low bits over the corners: the step from code 31 to 32 was 1.50 LSB at slow (worst DNL 0.502 LSB against 0.5, deck dll_dac_dnl) and the carry into 192 0.68 LSB at fast. Bits 0 to 4 are now 0.25 % wider, chosen from a linear fit of the steps, which takes about 0.09 LSB off every carry at a multiple of 32 and gives 0.17, 0.40 and 0.40 LSB at typical, slow and fast.

dll bench on the drawn cells
----------------------------

Filter drive nets in a flat cell
   The bench started each phase filter at the average of its drive nets, named through the schematic's branch subcircuits. In the flat extracted cell those names do not exist, so ngspice made new floating nodes and the filters were held near 0 V. The bench now walks the netlist to the four poly resistors on each filter node and averages their far ends.

Operating point at fast
   Gmin and source stepping failed in every run at fast, and ngspice's fallback left the bias DAC unstarted (vbn 0.635 V against 0.899 V), so the line started inside the decisions and ck_in drifted. A bench switch ties ck_in high for the operating point and opens at 0.25 ns, and the operating point converges by dynamic gmin stepping in 1.6 s.

Start-up of the bias lines and the receiver
   The first edges kick vbn and vbp by a few mV, which moved the stage delay 0.6 ps over 5 ns, so bench switches hold both lines at their operating-point level until 2.5 ns. The receiver's coupling capacitor starts off its switching charge, and the best length of the read clock's first high part is 0.375 of a period at typical, 0.575 at slow and 0.25 at fast. At slow ck_in still moves 1.2 ps within a run.

Dummy load sections
   The duty detector's dummy loads on CKD90 and CKD315 started at a rail and drifted 124 mV in a run, because only the real detector's sections were held. They are now held at their own tap's average too.

Search steps
   A loop whose crossing was estimated half a code away still doubled its step, and one whose estimate sat just behind its last decision jumped four codes, and neither locked in 10 runs. A loop now steps to its estimate while it lies ahead and doubles only after a decision that contradicts it.

Swap on the drawn detector
   The drawn detector's swap buffers turn the switches over about 1.5 ns after the swap input, so with a 0.8 ns lead the crossed strobe saw the straight inputs. The swap now rises 1.9 ns ahead of the crossed strobe. The logic leaves 128 ns between strobes.

Cost of a run
   The extracted detector made a decision run about 17 % dearer, and fast reached 248 CPU-s. Averaging over one period from 5 ns and a 1 ns settle before each pair, with this pin's phase select and trim placed as the byte's load replicas, bring every run under 240 CPU-s.

Decisions under mismatch
   On the mismatch samples the decisions follow the strongarm's kick-back, not the filters. When the strobe rises both sense nodes fall about 150 mV behind the swap switches, and a 56 mV difference collapses to 3.5 mV within 0.15 ns (sample 1, probe s1probe). The swapped pair cannot cancel an error that depends on the swap. Three attempts on the search, all at typical (one-sided offset bands, a wider home step), left every sample without lock.

Lane and model on the drawn cells
---------------------------------

Lock at fast on a misshapen line
   At fast the open-loop run at DAC code 0 kept its swing, but its duty error grew down the line to 363 ps at CKD315, so the stage delay read from the taps came out shorter than at code 128, the plant never reached 125 ps and training reported lock_fail. A run with a tap more than T/8 off in duty now counts as dead, and below the slowest working code the table follows the stage current's slope.

Receiver trim at slow on the plant
   The plant put CKD225 47 ps long at receiver code 32 and its null at code 2.4, so training reported duty_fail, while the lane's own taps put the null near code 7.5. The plant had taken the line's share of the duty from the chain run, whose receiver starts unsettled. It now takes it from the open-loop run nearest the lock, and gives CKD0's law at receiver code 32 with its slope against the receiver code. Training at slow sets the receiver to 7 to 9 without duty_fail.

Clock path delay and the tap duty
   At slow the phase select's delay follows the tap duty, so the chain run, which met the clock path with CKD0 71 ps short, put the model's instant 135 ps from the lane's and 5 bits were read wrong. The chain run is now driven from a source at the duty and balance that training reaches, and the instants agree within 31 ps.

Sampling clock spacing at slow
   On the first drawn cells the slow read lost 21 bits after open slicers at phase 3, where CKB followed CK by 413 ps. On the later cells training picks phase 0 and every bit is read, but CKB still follows CK by 556 ps against 513 ps at typical. This is the phase_select skew of the chain_spacing row on the extracted line's edges.

Cost of the extracted DLL in the model runs
   The extracted netlists tripled the open-loop runs and quadrupled the receiver runs, which carry the line as their load, and characterisation rose from 144 to 204 CPU-s at typical. Receiver runs of 25 ns give the same edges within 0.05 ps as 41 ns, trim slots of 2 ns the same trim delays within 0.03 ps, and the chain run is source-driven and 5.5 ns long, so characterisation is back to 113 to 157 CPU-s a corner. KLU printed an overflow on the way to one operating point at fast and is now used in the trim run only.

Detector energy in a read burst
   The redrawn detector's splitters and mixers run on the taps while its strobe is parked, and their larger output inverters raised the detector supply from 1.37 to 3.01 pJ/bit at typical in the lane bench.
