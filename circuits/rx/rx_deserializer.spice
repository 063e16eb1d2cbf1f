* RX 1:8 deserialiser

* Clocked inverter, drives out while en is high
.subckt rx_deserializer_cinv in out en enb vdd vss wn=0.42 wp=0.84
xmp1 pm in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ stacked pair at 2x n width for even edges
xmp2 out enb pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ clock device next to the output against charge sharing
xmn2 out en nm vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum width, one gate of clock load
xmn1 nm in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum width
.ends

.subckt rx_deserializer_inv in out vdd vss wn=0.42 wp=0.84
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2x n width for equal rise and fall
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum width unless the load needs more
.ends

.subckt rx_deserializer_tg a b en enb vdd vss
xmn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, drives one gate
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, drives one gate
.ends

.subckt rx_deserializer_nand a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ parallel pull-up, one gate load
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ parallel pull-up, one gate load
xmna y a nm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair at 1.5x minimum
xmnb nm b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair at 1.5x minimum
.ends

.subckt rx_deserializer_nor a b y vdd vss
xmpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ series pair at 3x minimum
xmpb y b pm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ series pair at 3x minimum
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends

* Dynamic C2MOS flop, captures d on the rising edge of c
.subckt rx_deserializer_dff d q c cb vdd vss
xmaster d m cb c vdd vss rx_deserializer_cinv
xslave m q c cb vdd vss rx_deserializer_cinv
.ends

* Word flop with a static slave, so q holds for the whole word
.subckt rx_deserializer_wff d q c cb vdd vss
xmaster d m cb c vdd vss rx_deserializer_cinv
xslave m q c cb vdd vss rx_deserializer_cinv
xsense q qb vdd vss rx_deserializer_inv
xhold qb q cb c vdd vss rx_deserializer_cinv
.ends

* Static flop, q set high while rst_n is low
* The master holds the set state too, so a release while the slave is transparent waits for the next rising edge of c.
.subckt rx_deserializer_sff d q c cb rst_n vdd vss
xrst_inv rst_n rst vdd vss rx_deserializer_inv
xpass1 d m cb c vdd vss rx_deserializer_tg
xgate1 m rst mb vdd vss rx_deserializer_nor
xhold1 mb m c cb vdd vss rx_deserializer_cinv
xpass2 mb s c cb vdd vss rx_deserializer_tg
xgate2 s rst_n q vdd vss rx_deserializer_nand
xhold2 q s cb c vdd vss rx_deserializer_cinv
.ends

.subckt rx_deserializer d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss

* Invert clocks locally for the static flops
* The static flops take their complement from a local inverter, not from the other clock input, because ck and ckb are both high while the clocks are gated and would make every flop transparent.
xck_inv ck ck_local_b vdd vss rx_deserializer_inv
xckb_inv ckb ckb_local_b vdd vss rx_deserializer_inv

* Synchronise reset release to ckb
* Two flops give the first one a CKB period to settle, and the release reaches the divider half a cycle before its next ck edge.
xreset1 vss reset_first ckb ckb_local_b rst_n vdd vss rx_deserializer_sff
xreset2 reset_first reset_hold ckb ckb_local_b rst_n vdd vss rx_deserializer_sff
xreset_inv reset_hold divider_rst_n vdd vss rx_deserializer_inv

* Divide by four on ck
* A two-stage Johnson counter gives 250 MHz at 50 % duty with every edge timed by ck.
xcount1 count2_b count1 ck ck_local_b divider_rst_n vdd vss rx_deserializer_sff
xcount2 count1 count2 ck ck_local_b divider_rst_n vdd vss rx_deserializer_sff
xcount2_inv count2 count2_b vdd vss rx_deserializer_inv

* Retime word clock on ckb
xretime count1 count1_late ckb ckb_local_b divider_rst_n vdd vss rx_deserializer_sff

* Buffer word clocks
xword_even_b count1 word_even_b vdd vss rx_deserializer_inv
xword_even word_even_b word_even vdd vss rx_deserializer_inv
xword_odd_b count1_late word_odd_b vdd vss rx_deserializer_inv
xword_odd word_odd_b word_odd vdd vss rx_deserializer_inv

* Drive ck250_rx
xck250 word_odd ck250_rx vdd vss rx_deserializer_inv wn=0.84 wp=1.68

* Capture and shift even bits on ckb
xeven0 d_even even0 ckb ck vdd vss rx_deserializer_dff
xeven1 even0 even1 ckb ck vdd vss rx_deserializer_dff
xeven2 even1 even2 ckb ck vdd vss rx_deserializer_dff
xeven3 even2 even3 ckb ck vdd vss rx_deserializer_dff

* Capture and shift odd bits on ck
xodd0 d_odd odd0 ck ckb vdd vss rx_deserializer_dff
xodd1 odd0 odd1 ck ckb vdd vss rx_deserializer_dff
xodd2 odd1 odd2 ck ckb vdd vss rx_deserializer_dff
xodd3 odd2 odd3 ck ckb vdd vss rx_deserializer_dff

* Load the word
* Even bits load on the ck-timed word clock and odd bits half a cycle later, each in the middle of its chain's stable window.
xq0 even3 q0 word_even word_even_b vdd vss rx_deserializer_wff
xq1 odd3 q1 word_odd word_odd_b vdd vss rx_deserializer_wff
xq2 even2 q2 word_even word_even_b vdd vss rx_deserializer_wff
xq3 odd2 q3 word_odd word_odd_b vdd vss rx_deserializer_wff
xq4 even1 q4 word_even word_even_b vdd vss rx_deserializer_wff
xq5 odd1 q5 word_odd word_odd_b vdd vss rx_deserializer_wff
xq6 even0 q6 word_even word_even_b vdd vss rx_deserializer_wff
xq7 odd0 q7 word_odd word_odd_b vdd vss rx_deserializer_wff

* Wire loads
cw_ck ck vss 6f $ 30 um across the flops, 0.2 fF/um
cw_ckb ckb vss 6f $ 30 um across the flops, 0.2 fF/um
cw_word_even word_even vss 3f $ 15 um, 0.2 fF/um
cw_word_even_b word_even_b vss 3f $ 15 um, 0.2 fF/um
cw_word_odd word_odd vss 3f $ 15 um, 0.2 fF/um
cw_word_odd_b word_odd_b vss 3f $ 15 um, 0.2 fF/um
cw_ck250_rx ck250_rx vss 10f $ 50 um to the gearbox, 0.2 fF/um
cw_q0 q0 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q1 q1 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q2 q2 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q3 q3 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q4 q4 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q5 q5 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q6 q6 vss 4f $ 20 um to the gearbox, 0.2 fF/um
cw_q7 q7 vss 4f $ 20 um to the gearbox, 0.2 fF/um

.ends
