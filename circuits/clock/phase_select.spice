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

* Restoring tristate inverter, drives out while en is high
* The enable devices sit next to the output, so a deselected input does not couple onto the shared node.
.subckt phase_select_tristate in out en enb vdd vss
xmpin pm in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ stacked, twice the single inverter
xmpen out enb pm vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmnen out en nm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnin nm in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt phase_select_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static decode, minimum speed
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* One decoded select line for both muxes
.subckt phase_select_decode a b c en enb vdd vss
xnand a b c enb vdd vss phase_select_nand3
xinv enb en vdd vss phase_select_inv wn=0.84 wp=2.2
.ends

* Tap splitter into a true and a complement of equal delay
* The complement takes a pass gate where the true path has its first inverter, and the quarter-size cross-coupled pair pulls the two crossings together.
.subckt phase_select_split tap same inverse vdd vss
xbuffer tap tap_b vdd vss phase_select_inv wn=0.42 wp=1.1
xfirst tap_b first vdd vss phase_select_inv wn=0.64 wp=1.66 $ sized with xpass for equal same and inverse delay at typical (deck phase_select)
xdrive_inverse first inverse vdd vss phase_select_inv wn=1.68 wp=4.4
xpass tap_b passed vdd vss vdd vss phase_select_tg wn=0.84 wp=2.52
xdrive_same passed same vdd vss phase_select_inv wn=1.68 wp=4.4
xcross_a same inverse vdd vss phase_select_inv wn=0.42 wp=1.1
xcross_b inverse same vdd vss phase_select_inv wn=0.42 wp=1.1
cw_same same vss 4f $ 20 um to both muxes, 0.2 fF/um
cw_inverse inverse vss 4f $ 20 um to both muxes, 0.2 fF/um
.ends

* Restoring 8:1 mux
.subckt phase_select_mux in0 in1 in2 in3 in4 in5 in6 in7 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 out vdd vss
xslot0 in0 shared en0 enb0 vdd vss phase_select_tristate
xslot1 in1 shared en1 enb1 vdd vss phase_select_tristate
xslot2 in2 shared en2 enb2 vdd vss phase_select_tristate
xslot3 in3 shared en3 enb3 vdd vss phase_select_tristate
xslot4 in4 shared en4 enb4 vdd vss phase_select_tristate
xslot5 in5 shared en5 enb5 vdd vss phase_select_tristate
xslot6 in6 shared en6 enb6 vdd vss phase_select_tristate
xslot7 in7 shared en7 enb7 vdd vss phase_select_tristate
xrestore shared out vdd vss phase_select_inv wn=0.84 wp=2.2
cw_shared shared vss 3f $ 15 um across the eight slots, 0.2 fF/um
.ends

.subckt phase_select ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd vss

* Split every tap
* A tap's own phase is its same output and the phase four steps on is its inverse.
xsplit0 ckd0 phase0 phase4 vdd vss phase_select_split
xsplit225 ckd225 phase5 phase1 vdd vss phase_select_split
xsplit90 ckd90 phase2 phase6 vdd vss phase_select_split
xsplit315 ckd315 phase7 phase3 vdd vss phase_select_split

* Decode selection
xsel0_inv sel0 sel0_b vdd vss phase_select_inv
xsel1_inv sel1 sel1_b vdd vss phase_select_inv
xsel2_inv sel2 sel2_b vdd vss phase_select_inv
xdecode0 sel2_b sel1_b sel0_b en0 enb0 vdd vss phase_select_decode
xdecode1 sel2_b sel1_b sel0 en1 enb1 vdd vss phase_select_decode
xdecode2 sel2_b sel1 sel0_b en2 enb2 vdd vss phase_select_decode
xdecode3 sel2_b sel1 sel0 en3 enb3 vdd vss phase_select_decode
xdecode4 sel2 sel1_b sel0_b en4 enb4 vdd vss phase_select_decode
xdecode5 sel2 sel1_b sel0 en5 enb5 vdd vss phase_select_decode
xdecode6 sel2 sel1 sel0_b en6 enb6 vdd vss phase_select_decode
xdecode7 sel2 sel1 sel0 en7 enb7 vdd vss phase_select_decode

* Select phase p and phase p + 4
* The two muxes are identical and share the decode, so every phase signal carries one slot of each.
xmux_lead phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 lead vdd vss phase_select_mux
xmux_lag phase4 phase5 phase6 phase7 phase0 phase1 phase2 phase3 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 lag vdd vss phase_select_mux

* Retime enable
* The ckn enable changes just after lead rises and the ckp enable half a cycle later, each while its own clock is low.
* Both flops keep their state through a runt on the ungated clocks, because ck_en is held low while sel changes.
xenable_n ck_en enable_n lead lag vdd vss phase_select_dff
xenable_p enable_n enable_p lag lead vdd vss phase_select_dff

* Gate and drive
xgate_p lead enable_p ckp_b vdd vss phase_select_nand
xgate_n lag enable_n ckn_b vdd vss phase_select_nand
xdrive_p ckp_b ckp vdd vss phase_select_inv wn=2 wp=5.2 $ drives the trim's first starved stage, about 30 fF
xdrive_n ckn_b ckn vdd vss phase_select_inv wn=2 wp=5.2

* Wire loads
cw_lead lead vss 2f $ 10 um, 0.2 fF/um
cw_lag lag vss 2f $ 10 um, 0.2 fF/um
cw_ckp ckp vss 4f $ 20 um to the trim, 0.2 fF/um
cw_ckn ckn vss 4f $ 20 um to the trim, 0.2 fF/um

.ends
