* StrongARM slicer

.subckt strongarm inp inn clk outp outn vdd vss

* tail switch
xm_tail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps 10 mV resolve at 0.8 V common mode near 200 ps at slow

* input pair
xm_in_p node_n inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6.4 mV pair sigma from 1.2 um2 (kit vth0 mismatch), 120 uA at 0.8 V (gmid nfet_01v8 W=4 L=0.15 slow)
xm_in_n node_p inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6.4 mV pair sigma from 1.2 um2 (kit vth0 mismatch), 120 uA at 0.8 V (gmid nfet_01v8 W=4 L=0.15 slow)

* cross-coupled NMOS
xm_latch_nn outn outp node_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at 20 fF per side
xm_latch_np outp outn node_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at 20 fF per side

* cross-coupled PMOS
xm_latch_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output
xm_latch_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output

* precharge
xm_pre_outn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ full precharge within 460 ps at slow
xm_pre_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ full precharge within 460 ps at slow
xm_pre_node_n node_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ full precharge within 460 ps at slow
xm_pre_node_p node_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ full precharge within 460 ps at slow

.ends strongarm
