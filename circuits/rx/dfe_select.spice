* Loop-unrolled DFE select

.subckt dfe_select e_hi e_lo o_hi o_lo d_even d_odd vdd vss

* even mux, select d_odd
xm_even_hi_n mux_even d_odd e_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 67 ps into 5 fF at slow (delay table tgate)
xm_even_hi_p mux_even d_odd_b e_hi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for an even switch
xm_even_lo_n mux_even d_odd_b e_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 67 ps into 5 fF at slow (delay table tgate)
xm_even_lo_p mux_even d_odd e_lo vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for an even switch

* even output buffer
xm_even_inv1_n d_even_b mux_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 56 ps at fan-out 2, slow (delay table inv)
xm_even_inv1_p d_even_b mux_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 56 ps at fan-out 2, slow (delay table inv)
xm_even_inv2_n d_even d_even_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 84 ps into 10 fF at slow, route, flip-flop and the other mux (delay table inv)
xm_even_inv2_p d_even d_even_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 84 ps into 10 fF at slow, route, flip-flop and the other mux (delay table inv)

* odd mux, select d_even
xm_odd_hi_n mux_odd d_even o_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 67 ps into 5 fF at slow (delay table tgate)
xm_odd_hi_p mux_odd d_even_b o_hi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for an even switch
xm_odd_lo_n mux_odd d_even_b o_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 67 ps into 5 fF at slow (delay table tgate)
xm_odd_lo_p mux_odd d_even o_lo vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for an even switch

* odd output buffer
xm_odd_inv1_n d_odd_b mux_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 56 ps at fan-out 2, slow (delay table inv)
xm_odd_inv1_p d_odd_b mux_odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 56 ps at fan-out 2, slow (delay table inv)
xm_odd_inv2_n d_odd d_odd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 84 ps into 10 fF at slow, route, flip-flop and the other mux (delay table inv)
xm_odd_inv2_p d_odd d_odd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 84 ps into 10 fF at slow, route, flip-flop and the other mux (delay table inv)

* cross routes between the two halves and to the deserialiser
cw_d_even d_even vss 6f $ 30 um route, 0.2 fF/um
cw_d_odd d_odd vss 6f $ 30 um route, 0.2 fF/um

.ends dfe_select
