Design notes
============

Each note is a design failure met while the first cut of the lane was built, with its cause and the fix. Figures name the run in ``build/runs/`` that showed them, and every one comes from schematics.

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
