* Byte loads on the shared clock nets

* Eight more clock_trim bias loads
* Each clock_trim holds four starved stages (45/0.3 pmos, 18/0.3 nmos), so 32 more stages hang on vbn and vbp.
* Half of them rest with the input low and half with it high, which averages the starving devices' gate load over an edge.
.subckt byte_trim_load vbn vbp vdd vss
xlow_pstarve low_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.3 ad=13.05 as=13.05 pd=90.58 ps=90.58 m=16
xlow_pswitch low_out vss low_sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16
xlow_nswitch low_out vss low_sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xlow_nstarve low_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=16
xhigh_pstarve high_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.3 ad=13.05 as=13.05 pd=90.58 ps=90.58 m=16
xhigh_pswitch high_out vdd high_sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16
xhigh_nswitch high_out vdd high_sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xhigh_nstarve high_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=16

* Bias route across the byte
cw_vbn vbn vss 100f $ 500 um, 0.2 fF/um
cw_vbp vbp vss 100f $ 500 um, 0.2 fF/um
.ends byte_trim_load

* Eight more phase_select inputs on one tap
* The replica inverter is eight of phase_select's minimum tap buffer, and its output carries the buffers' mux loads.
.subckt byte_tap_load tap vdd vss
xpbuffer out tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78 m=8
xnbuffer out tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
cmux out vss 40f $ four pass gates and wiring on each buffer, 5 fF

* Byte route
cw_tap tap vss 30f $ 150 um, 0.2 fF/um
.ends byte_tap_load
