* Clock phase selector

.subckt phase_select_inv in out vdd vss wn=0.42 wp=1.1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2.6x n width centres the threshold for equal rise and fall (delay table inv)
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized per instance for its load
.ends

.subckt phase_select_tg a b en enb vdd vss wn=0.42 wp=1.26
xmn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ n and p in 1:3 so both edges pass alike
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ n and p in 1:3 so both edges pass alike
.ends

* Clocked inverter, drives out while en is high
.subckt phase_select_cinv in out en enb vdd vss
xmp1 pm in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
xmp2 out enb pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
xmn2 out en nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
xmn1 nm in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
.ends

* Static flop, captures d on the rising edge of c
.subckt phase_select_dff d q c cb vdd vss
xpass1 d m cb c vdd vss phase_select_tg wn=0.42 wp=0.42
xsense1 m mb vdd vss phase_select_inv
xhold1 mb m c cb vdd vss phase_select_cinv
xpass2 mb s c cb vdd vss phase_select_tg wn=0.42 wp=0.42
xsense2 s q vdd vss phase_select_inv
xhold2 q s cb c vdd vss phase_select_cinv
.ends

.subckt phase_select_nand a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up matched to the series pull-down
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up matched to the series pull-down
xmna y a nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock input next to the output for the fast edge
xmnb nm b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable input, static while the clock runs
.ends

.subckt phase_select ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd vss

* Decode selection
* The tap index is sel1 sel0 and the output is inverted when sel0 differs from sel2.
xsel0_inv sel0 sel0_b vdd vss phase_select_inv
xsel1_inv sel1 sel1_b vdd vss phase_select_inv
xsel2_inv sel2 sel2_b vdd vss phase_select_inv
xflip_0 sel0 flip_raw sel2_b sel2 vdd vss phase_select_tg
xflip_1 sel0_b flip_raw sel2 sel2_b vdd vss phase_select_tg
xflip_inv flip_raw flip_b vdd vss phase_select_inv
xflip_buf flip_b flip vdd vss phase_select_inv

* Buffer taps
* One minimum inverter on each tap keeps the delay-line load the same for every selection.
xtap0 ckd0 tap0_b vdd vss phase_select_inv
xtap225 ckd225 tap225_b vdd vss phase_select_inv
xtap90 ckd90 tap90_b vdd vss phase_select_inv
xtap315 ckd315 tap315_b vdd vss phase_select_inv

* Select tap
xpick_a0 tap0_b pair_a sel0_b sel0 vdd vss phase_select_tg wn=0.64 wp=1.92
xpick_a1 tap225_b pair_a sel0 sel0_b vdd vss phase_select_tg wn=0.64 wp=1.92
xpick_b0 tap90_b pair_b sel0_b sel0 vdd vss phase_select_tg wn=0.64 wp=1.92
xpick_b1 tap315_b pair_b sel0 sel0_b vdd vss phase_select_tg wn=0.64 wp=1.92
xpick_0 pair_a picked_b sel1_b sel1 vdd vss phase_select_tg wn=0.64 wp=1.92
xpick_1 pair_b picked_b sel1 sel1_b vdd vss phase_select_tg wn=0.64 wp=1.92
* Set the n width of this inverter to balance the slow pass-gate edges, so a tap's rising and falling edges leave with equal delay.
xpicked picked_b picked vdd vss phase_select_inv wn=0.68 wp=1.66

* Split into true and complement
* The complement path uses a pass gate in place of the first inverter, and the cross-coupled pair pulls the two crossings together.
xsplit_a picked split_a vdd vss phase_select_inv wn=0.64 wp=1.66
xsplit_true split_a true vdd vss phase_select_inv wn=0.64 wp=1.66
xsplit_pass picked split_b vdd vss vdd vss phase_select_tg wn=0.64 wp=1.92
xsplit_comp split_b comp vdd vss phase_select_inv wn=0.64 wp=1.66
xcross_tc true comp vdd vss phase_select_inv wn=0.64 wp=1.66
xcross_ct comp true vdd vss phase_select_inv wn=0.64 wp=1.66

* Swap for inverted phases
xswap_p0 comp lead_b flip_b flip vdd vss phase_select_tg wn=0.64 wp=1.92
xswap_p1 true lead_b flip flip_b vdd vss phase_select_tg wn=0.64 wp=1.92
xswap_n0 true lag_b flip_b flip vdd vss phase_select_tg wn=0.64 wp=1.92
xswap_n1 comp lag_b flip flip_b vdd vss phase_select_tg wn=0.64 wp=1.92
xlead lead_b lead vdd vss phase_select_inv wn=0.64 wp=1.66
xlag lag_b lag vdd vss phase_select_inv wn=0.64 wp=1.66

* Retime enable
* The ckn enable changes just after lead rises and the ckp enable half a cycle later, each while its own clock is low.
* Both flops keep their state through a runt on the ungated clocks, because ck_en is held low while sel changes.
xenable_n ck_en enable_n lead lag vdd vss phase_select_dff
xenable_p enable_n enable_p lag lead vdd vss phase_select_dff

* Gate and drive
xgate_p lead enable_p ckp_b vdd vss phase_select_nand
xgate_n lag enable_n ckn_b vdd vss phase_select_nand
xdrive_p ckp_b ckp vdd vss phase_select_inv wn=1 wp=2.6
xdrive_n ckn_b ckn vdd vss phase_select_inv wn=1 wp=2.6

* Wire loads
cw_picked picked vss 2f $ 10 um, 0.2 fF/um
cw_ckp ckp vss 4f $ 20 um to the trim, 0.2 fF/um
cw_ckn ckn vss 4f $ 20 um to the trim, 0.2 fF/um

.ends
