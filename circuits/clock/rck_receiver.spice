* Read-clock receiver

.subckt rck_receiver rck vref_ck en ck_in vdd vss

* Enable
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Tail bias
xmbsw bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the reference when disabled
xrbias bias_top tail_gate vss sky130_fd_pr__res_high_po_0p35 l=22 $ about 24 kohm, 31 uA at typical
xmbdiode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/8 of the tail
xmboff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds the tail off

* Differential pair
xmtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 250 uA at typical, 180 to 350 uA over the corners
xmin pair_n rck tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12.5 at 125 uA (gmid nfet_01v8 W=4 L=0.15 typical)
xmref pair_p vref_ck tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the rck side
xrloadn vdd pair_n sky130_fd_pr__res_generic_po w=1 l=80 $ about 3.6 kohm, 0.9 V swing at dc
xrloadp vdd pair_p sky130_fd_pr__res_generic_po w=1 l=80 $ about 3.6 kohm, 0.9 V swing at dc

* Output shaping
* Round the pair output into a near-triangle, because the slicer below can only undo a duty error on slow edges.
xcshapen pair_n vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 63 fF, tau 230 ps with the load
xcshapep pair_p vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 63 fF, tau 230 ps with the load

* AC coupling
* Slice the rounded pair output at its own average, so the pin's threshold error no longer sets the duty.
xccouple pair_p slice sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, 10x the inverter input
xrfeedback slice_out slice vss sky130_fd_pr__res_high_po_0p35 l=40 $ 39 kohm, 3.8 ns with the coupling cap
xmsp slice_out slice vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.8 as=1.8 pd=12.98 ps=12.98 $ trip point at half supply, sets the output duty
xmsn slice_out slice vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Restoring stages
xmr1p restore1 slice_out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 1
xmr1n restore1 slice_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Park output low when disabled
xmgpa gated restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand, fanout 3
xmgpb gated en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgna gated restore1 gated_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked, twice the width
xmgnb gated_mid en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output driver
xmop ck_in gated vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 fF first delay stage, 60 ps (delay table inv, Wn 4, 50 fF, typical)
xmon ck_in gated vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Routes
cw_ck_in ck_in vss 10f $ 50 um to the delay line, 0.2 fF/um
cw_vref_ck vref_ck vss 20f $ 100 um from the ladder, 0.2 fF/um
.ends rck_receiver
