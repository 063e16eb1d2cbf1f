* ZQ replica and comparator

* inverter
.subckt zq_replica_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
.ends zq_replica_inv

* NAND2
.subckt zq_replica_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static finger gate
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static finger gate
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
.ends zq_replica_nand2

* NOR2
.subckt zq_replica_nor2 a b y vdd vss
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xpa y a m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static finger gate
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static finger gate
.ends zq_replica_nor2

* transmission gate
* The NMOS is low-threshold, because at slow_cold a standard pair sits near both thresholds at VDD/2.
* VDD/2 then reached its hold capacitor 343 ns after en instead of 74 ns (run lvt).
.subckt zq_replica_tgate a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ width of the delay table's tgate, 6.8 kohm at VDD/2 at slow even with a standard NMOS
xp a en_b b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ twice the NMOS, as in the table
.ends zq_replica_tgate

.subckt zq_replica zq pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 step swap strobe en decision vdd vss

* Routes from the logic
cw_pu0 pu_code0 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pu1 pu_code1 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pu2 pu_code2 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pu3 pu_code3 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pu4 pu_code4 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pu5 pu_code5 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pd0 pd_code0 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pd1 pd_code1 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pd2 pd_code2 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pd3 pd_code3 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pd4 pd_code4 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_pd5 pd_code5 vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_step step vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_swap swap vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_strobe strobe vss 30f $ 300 um from the sequencer, 0.1 fF/um
cw_en en vss 30f $ 300 um from the sequencer, 0.1 fF/um

* Step, swap and enable in both senses
xstep_b step step_b vdd vss zq_replica_inv wn=0.84 wp=1.68 $ two switches, a gate and the next inverter
xstep_t step_b step_t vdd vss zq_replica_inv wn=0.84 wp=1.68 $ two switches and a gate
xen_b en en_b vdd vss zq_replica_inv wn=1.68 wp=3.36 $ divider header, about 200 fF
xen_t en_b en_t vdd vss zq_replica_inv
xswap_b swap swap_b vdd vss zq_replica_inv wn=0.84 wp=1.68 $ four switches
xswap_t swap_b swap_t vdd vss zq_replica_inv wn=0.84 wp=1.68 $ four switches

* Pull-up replica on the ZQ pin, on while enabled and step is low
* Finger gates are low for on, as the predriver drives them in the lane.
xpin_g0 en_t step_b pin_g0 vdd vss zq_replica_nand2 $ always-on finger, about 50 fF
xpin_on pin_g0 pin_on vdd vss zq_replica_inv
xpin_g1 pu_code0 pin_on pin_g1 vdd vss zq_replica_nand2
xpin_g2 pu_code1 pin_on pin_g2 vdd vss zq_replica_nand2
xpin_g3 pu_code2 pin_on pin_g3 vdd vss zq_replica_nand2
xpin_g4 pu_code3 pin_on pin_g4 vdd vss zq_replica_nand2
xpin_g5 pu_code4 pin_on pin_g5 vdd vss zq_replica_nand2
xpin_g6 pu_code5 pin_on pin_g6 vdd vss zq_replica_nand2
xpullup_pin zq pin_g0 pin_g1 pin_g2 pin_g3 pin_g4 pin_g5 pin_g6 vdd vss odt_pullup_leg
cw_zq zq vss 20f $ 200 um from the ZQ pad, 0.1 fF/um

* Pull-up copy and pull-down replica on the inner node, on while enabled and step is high
* The copy takes the pull-up code just found, so the pull-down is matched to it and not to the pin.
xcopy_g0 en_t step_t copy_g0 vdd vss zq_replica_nand2 $ always-on finger, about 50 fF
xcopy_on copy_g0 copy_on vdd vss zq_replica_inv
xcopy_g1 pu_code0 copy_on copy_g1 vdd vss zq_replica_nand2
xcopy_g2 pu_code1 copy_on copy_g2 vdd vss zq_replica_nand2
xcopy_g3 pu_code2 copy_on copy_g3 vdd vss zq_replica_nand2
xcopy_g4 pu_code3 copy_on copy_g4 vdd vss zq_replica_nand2
xcopy_g5 pu_code4 copy_on copy_g5 vdd vss zq_replica_nand2
xcopy_g6 pu_code5 copy_on copy_g6 vdd vss zq_replica_nand2
xpullup_copy inner copy_g0 copy_g1 copy_g2 copy_g3 copy_g4 copy_g5 copy_g6 vdd vss odt_pullup_leg

xpd_b0 pd_code0 pd_b0 vdd vss zq_replica_inv
xpd_b1 pd_code1 pd_b1 vdd vss zq_replica_inv
xpd_b2 pd_code2 pd_b2 vdd vss zq_replica_inv
xpd_b3 pd_code3 pd_b3 vdd vss zq_replica_inv
xpd_b4 pd_code4 pd_b4 vdd vss zq_replica_inv
xpd_b5 pd_code5 pd_b5 vdd vss zq_replica_inv
xdown_g0 copy_g0 down_g0 vdd vss zq_replica_inv wn=0.84 wp=1.68 $ always-on finger, about 10 fF
xdown_g1 pd_b0 copy_g0 down_g1 vdd vss zq_replica_nor2
xdown_g2 pd_b1 copy_g0 down_g2 vdd vss zq_replica_nor2
xdown_g3 pd_b2 copy_g0 down_g3 vdd vss zq_replica_nor2
xdown_g4 pd_b3 copy_g0 down_g4 vdd vss zq_replica_nor2
xdown_g5 pd_b4 copy_g0 down_g5 vdd vss zq_replica_nor2
xdown_g6 pd_b5 copy_g0 down_g6 vdd vss zq_replica_nor2
xpulldown inner down_g0 down_g1 down_g2 down_g3 down_g4 down_g5 down_g6 vss tx_pulldown_leg
cw_inner inner vss 5f $ 50 um between the two legs, 0.1 fF/um

* VDD/2 reference, cut at its head while disabled
* Each half is 940 um2 of res_high_po, so mismatch moves the reference by 0.5 mV sigma, 0.3 ohm of the 240 ohm match.
* The cut goes at the top, so VDD/2 falls to VSS with the pin while disabled and both comparator inputs rise alike after en.
xhead head en_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ 27 ohm on at typical, its spread moves VDD/2 at most 0.4 mV at the crossed corners (run foot/h120)
xref_top1 head ref_top vss sky130_fd_pr__res_high_po w=5.73 l=81.52 $ 4.8 kohm less the header, VDD/2 within 0.05 mV at typical, slow and fast
xref_top2 ref_top ref vss sky130_fd_pr__res_high_po w=5.73 l=82 $ 4.8 kohm segment
xref_bottom1 ref ref_bottom vss sky130_fd_pr__res_high_po w=5.73 l=82 $ 4.8 kohm segment
xref_bottom2 ref_bottom vss vss sky130_fd_pr__res_high_po w=5.73 l=82 $ 4.8 kohm segment

* Compared node
* A series segment gives the node the divider's own 4.8 kohm source, so the comparator's kick-back disturbs both inputs alike.
xseries_zq zq zq_far vss sky130_fd_pr__res_high_po w=5.73 l=82 $ matches the divider's Thevenin resistance
xseries_inner inner inner_far vss sky130_fd_pr__res_high_po w=5.73 l=82 $ matches the divider's Thevenin resistance
xselect_zq zq_far node step_b step_t vdd vss zq_replica_tgate
xselect_inner inner_far node step_t step_b vdd vss zq_replica_tgate
cw_node node vss 10f $ 100 um to the comparator, 0.1 fF/um

* Reference path with the same switches as the node
xselect_ref ref ref_sel vdd vss vdd vss zq_replica_tgate
xselect_dummy ref ref_sel vss vdd vdd vss zq_replica_tgate
cw_ref_sel ref_sel vss 10f $ 100 um to the comparator, 0.1 fF/um

* Input swap, node on inp while swap is low
xswap_node_p node comp_p swap_b swap_t vdd vss zq_replica_tgate
xswap_ref_p ref_sel comp_p swap_t swap_b vdd vss zq_replica_tgate
xswap_ref_n ref_sel comp_n swap_b swap_t vdd vss zq_replica_tgate
xswap_node_n node comp_n swap_t swap_b vdd vss zq_replica_tgate

* Hold capacitors
* The strongarm draws its kick-back from these rather than through the switches, so the two sources need not match during evaluation.
xhold_p comp_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, a 7 mV common-mode dip at the clock edge at typical
xhold_n comp_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, a 7 mV common-mode dip at the clock edge at typical

* Strobe buffer
xstrobe_b strobe strobe_b vdd vss zq_replica_inv wn=0.42 wp=0.84
xstrobe_t strobe_b clock vdd vss zq_replica_inv wn=1.68 wp=3.36 $ tail and precharge gates, about 25 fF

* Comparator and latch
xcomparator comp_p comp_n clock out_p out_n vdd vss strongarm
xlatch out_n out_p held held_b vdd vss sr_latch

* Decision buffer
xdecision_b held decision_b vdd vss zq_replica_inv
xdecision_t decision_b decision vdd vss zq_replica_inv wn=0.84 wp=1.68 $ 300 um back to the sequencer
cw_decision decision vss 30f $ 300 um to the sequencer, 0.1 fF/um

.ends zq_replica
