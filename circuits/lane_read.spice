* Lane read path
* The deck names the nets, so the blocks meet on top-level nodes.

* DQ predriver in ODT mode
* The serialiser idles in a read, so its output is held low.
xpre vss drv_en odt_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 odt_leg_en0 odt_leg_en1 odt_leg_en2 odt_leg_en3 odt_leg_en4
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6 pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6 pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6
+ pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6 pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6 pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd_tx vss tx_predriver

* DQ legs and pad
xpd dq_core pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6 pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6 pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6 vdd_drv vss tx_pulldown
xpu dq_core pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6 pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6 pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd_drv vss odt_pullup
xpad_dq dq dq_core vdd_drv vss pad_esd
cw_dq_core dq_core vss 10f $ 50 um from the legs to the slicers

* thresholds
xladder sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6 vth_hi vth_lo vref_ck vdd_rx vss vref_ladder
cw_vth_hi vth_hi vss 8f $ 40 um to the four slicers
cw_vth_lo vth_lo vss 8f $ 40 um to the four slicers
cw_vref_ck vref_ck vss 20f $ 100 um to the clock receiver

* slicers and latches
xsa_eh dq_core vth_hi ck sa_eh_p sa_eh_n vdd_rx vss strongarm
xsa_el dq_core vth_lo ck sa_el_p sa_el_n vdd_rx vss strongarm
xsa_oh dq_core vth_hi ckb sa_oh_p sa_oh_n vdd_rx vss strongarm
xsa_ol dq_core vth_lo ckb sa_ol_p sa_ol_n vdd_rx vss strongarm
xsr_eh sa_eh_n sa_eh_p e_hi e_hi_b vdd_rx vss sr_latch
xsr_el sa_el_n sa_el_p e_lo e_lo_b vdd_rx vss sr_latch
xsr_oh sa_oh_n sa_oh_p o_hi o_hi_b vdd_rx vss sr_latch
xsr_ol sa_ol_n sa_ol_p o_lo o_lo_b vdd_rx vss sr_latch

* loop-unrolled DFE and deserialiser
xdfe e_hi e_lo o_hi o_lo d_even d_odd vdd_rx vss dfe_select
xdes d_even d_odd ck ckb rx_rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd_rx vss rx_deserializer

* read-clock pin and its one-leg termination
* The pin carries the same five pull-up and five pull-down legs as DQ, so both pads load their channels alike.
* Only the first pull-up leg is driven, by its own enable cell; the other legs are tied off.
xpad_rck rck rck_core vdd_rckterm vss pad_esd
xrck_term rck_en pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 rck_pug0_0 rck_pug0_1 rck_pug0_2 rck_pug0_3
+ rck_pug0_4 rck_pug0_5 rck_pug0_6 vdd_rckterm vss rck_term_enable
xrck_pd rck_core
+ vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ vdd_rckterm vss tx_pulldown
xrck_pu rck_core
+ rck_pug0_0 rck_pug0_1 rck_pug0_2 rck_pug0_3 rck_pug0_4 rck_pug0_5 rck_pug0_6
+ vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm
+ vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm
+ vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm
+ vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm vdd_rckterm
+ vdd_rckterm vss odt_pullup

* read-clock receiver and DLL
xrck rck_core vref_ck rck_en rck_duty0 rck_duty1 rck_duty2 rck_duty3 rck_duty4 rck_duty5 ck_in vdd_rck vss rck_receiver
xdac dll_code0 dll_code1 dll_code2 dll_code3 dll_code4 dll_code5 dll_code6 dll_code7 dll_code8 vbn vbp vdd_clk vss dll_bias_dac
xdll ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd_clk vss dll_delay_line

* DLL detectors on the taps, strobes parked during a burst
xphase_detector ckd0 ckd90 ckd225 ckd315 detector_swap detector_strobe phase_up vdd_det vss dll_phase_detector
xduty_detector ckd0 ckd225 duty_tap_sel detector_swap detector_strobe duty_high vdd_det vss dll_duty_detector
xduty_load90 ckd90 vdd_det vss dll_duty_detector_load
xduty_load315 ckd315 vdd_det vss dll_duty_detector_load

* the other eight pins of the byte on the taps and the bias
* The loads run from their own supply, so this pin is charged for driving them but not for the other pins' buffers.
xbyte_ckd0 ckd0 vdd_byte vss byte_tap_load
xbyte_ckd90 ckd90 vdd_byte vss byte_tap_load
xbyte_ckd225 ckd225 vdd_byte vss byte_tap_load
xbyte_ckd315 ckd315 vdd_byte vss byte_tap_load
xbyte_bias vbn vbp vdd_byte vss byte_trim_load

* phase select and trim of this pin
xsel ckd0 ckd90 ckd225 ckd315 phase0 phase1 phase2 ck_en ckp ckn vdd_clk vss phase_select
xtrim ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd_clk vss clock_trim
