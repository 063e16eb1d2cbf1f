* StrongARM slicer

.subckt strongarm inp inn clk outp outn vdd vss

* tail switch
xm_tail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ resolves 10 mV at 1.35 V common mode in 83 ps at slow (deck strongarm)

* input pair
* The kit's vth0 constant of 3.36 mV um gives 2.8 mV a device at 8/0.18, and the model scales delvto by 1.39 at this L and W, so the pair's sigma is 5.5 mV.
* At L = 0.15 the same width gave 6.4 mV and a worst of 25.8 mV in 30 samples (bench slicer), so L is 0.18.
xm_in_p node_n inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5.5 mV pair sigma, worst of 30 samples 23.0 mV at typical (bench slicer)
xm_in_n node_p inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm_in_p

* cross-coupled NMOS
xm_latch_nn outn outp node_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at 2 um the latch's own mismatch took the worst sample to 34.8 mV (bench slicer)
xm_latch_np outp outn node_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_latch_nn

* cross-coupled PMOS
* Wider latch devices (8 and 4 um) let the losing output fall to ground at 10 mV at slow (deck strongarm), so the latch stops here.
xm_latch_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing output, half the NMOS width
xm_latch_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm_latch_pn

* precharge
xm_pre_outn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ outputs at 1.705 V of 1.71 V before the next edge at slow (deck strongarm)
xm_pre_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ matches xm_pre_outn
xm_pre_node_n node_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inner nodes carry less capacitance than the outputs
xm_pre_node_p node_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xm_pre_node_n

.ends strongarm
