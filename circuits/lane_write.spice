* Lane write path
* The deck names the nets, so the blocks meet on top-level nodes.

* serialiser and predriver
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck250 tx_rst_n dout vdd_tx vss tx_serializer
xpre dout drv_en odt_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 odt_leg_en0 odt_leg_en1 odt_leg_en2 odt_leg_en3 odt_leg_en4
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6 pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6 pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6
+ pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6 pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6 pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd_tx vss tx_predriver

* DQ legs and pad
xpd dq_core pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6 pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6 pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6 vdd_drv vss tx_pulldown
xpu dq_core pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6 pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6 pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd_drv vss odt_pullup
xpad_dq dq dq_core vdd_drv vss pad_esd
cw_dq_core dq_core vss 10f $ 50 um from the legs to the slicers

* slicer inputs on the pad
* The receive clocks are parked low in a write, so the slicers load dq_core with their input gates alone.
xsa_eh dq_core vth_idle vss sa_eh_p sa_eh_n vdd_rx vss strongarm
xsa_el dq_core vth_idle vss sa_el_p sa_el_n vdd_rx vss strongarm
xsa_oh dq_core vth_idle vss sa_oh_p sa_oh_n vdd_rx vss strongarm
xsa_ol dq_core vth_idle vss sa_ol_p sa_ol_n vdd_rx vss strongarm
