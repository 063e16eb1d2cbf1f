* 8:1 TSPC serialiser

* positive-edge TSPC flip-flop
.subckt tx_serializer_dff d ck q qb vdd vss
* sample input while clock is low
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, series pair against one nfet
xp2 n1 ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, series pair
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet

* precharge and evaluate
xp3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 1 GHz period at slow
xn2 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge keeps the stage 3 glitch short
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xn2

* output stage and buffer
xp4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn4 qb n2 c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack keeps the glitch off q
xn5 c ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack
xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet
.ends tx_serializer_dff

* TSPC flip-flop sampling d and r
.subckt tx_serializer_dffr d r ck q qb vdd vss
* merge the synchronous reset into stage 1
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xp1r a r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xp2 n1 ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn1 n1 d e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x min
xn1r e r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x min

* precharge and evaluate
xp3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 1 GHz period at slow
xn2 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge keeps the stage 3 glitch short
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xn2

* output stage and buffer
xp4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn4 qb n2 c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack keeps the glitch off q
xn5 c ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack
xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet
.ends tx_serializer_dffr

* TSPC flip-flop with synchronous set, q = d or s
.subckt tx_serializer_dffs d s ck q qb vdd vss
* merge the set into stage 1
xp1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x min
xp1s a s a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x min
xp2 n1 ck a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x min
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet
xn1s n1 s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet

* precharge and evaluate
xp3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 1 GHz period at slow
xn2 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge keeps the stage 3 glitch short
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xn2

* output stage and buffer
xp4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn4 qb n2 c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack keeps the glitch off q
xn5 c ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack
xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet
.ends tx_serializer_dffs

* minimum inverter
.subckt tx_serializer_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet
.ends tx_serializer_inv

* transmission-gate mux, inverted output
.subckt tx_serializer_mux a b s sb yb vdd vss
xna a sb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, 1 Gb/s at most
xpa a s m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb b s m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpb b sb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xp yb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min
xn yb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nfet
.ends tx_serializer_mux

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck250 rst_n dout vdd vss

* buffer the 1 GHz clock, both phases
xck1p ckx ck1g vdd vdd sky130_fd_pr__pfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14 $ 2.6x the nfet, balances ckc duty between slow and fast
xck1n ckx ck1g vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives ckt stage, pass gate and ckc load
xck2p ckt ckx vdd vdd sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.8207 as=0.8207 pd=6.24 ps=6.24 $ 2.25x the nfet, balances ckt duty between slow and fast
xck2n ckt ckx vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ five flip-flops and the output mux

* pass ckx through an always-on gate for the complement
* A full-size gate leads ckt by 40 to 70 ps, so this one is small and a cross-coupled pair pulls the two crossings together.
xck3n ckx vdd ckc vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ passes the falling edge, 0.42 um left it 27 ps late and 0.63 um 10 ps early at slow
xck3p ckx vss ckc vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ passes the rising edge, sized with the nfet so both ckc edges meet ckt at slow

* hold ckt and ckc in antiphase
xlatch1p ckc ckt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a fifth of the ckt driver, pulls the crossings together without slowing the edges
xlatch1n ckc ckt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the pfet
xlatch2p ckt ckc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xlatch1p
xlatch2n ckt ckc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xlatch1n

* clock routes
cw_ckt ckt vss 4f $ 20 um route, 0.2 fF/um
cw_ckc ckc vss 4f $ 20 um route, 0.2 fF/um

* buffer ck250 for the reset flip-flops
xw1 ck250 cwx vdd vss tx_serializer_inv
xw2 cwx cwt vdd vss tx_serializer_inv

* retime reset on ck250, then on the falling 1 GHz edge
* The third flip-flop samples half a ck1g period after the ck250 edge that moved r2,
* so it never races the divider's rising-edge flip-flops.
xr1 rst_n cwt r1 r1b vdd vss tx_serializer_dff
xr2 r1 cwt r2 r2b vdd vss tx_serializer_dff
xr3 r2 ckc run runb vdd vss tx_serializer_dff

* divide by two and by four
* Reset holds q1 high and q0 low, so c250 rises 2 ns after every ck250 edge,
* in the middle of the d valid window, whatever the release time.
xq0 q0b run ckt q0 q0x vdd vss tx_serializer_dffr
xq0i q0 q0b vdd vss tx_serializer_inv
xt1 q1 q1b q0 q0b t1 vdd vss tx_serializer_mux
xq1 t1 run ckt q1b q1x vdd vss tx_serializer_dffr
xq1ip q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five mux selects and the word clock stage
xq1in q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of the pfet

* buffer the word clock for eight flip-flops
xc1p c250 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ about 45 fF, slew near 100 ps at slow (delay table inv)
xc1n c250 q1 vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ half of the pfet
cw_c250 c250 vss 4f $ 20 um route, 0.2 fF/um

* capture the word on the divided 250 MHz clock
xw0 d0 c250 w0 w0b vdd vss tx_serializer_dff
xw1r d1 c250 w1 w1b vdd vss tx_serializer_dff
xw2r d2 c250 w2 w2b vdd vss tx_serializer_dff
xw3 d3 c250 w3 w3b vdd vss tx_serializer_dff
xw4 d4 c250 w4 w4b vdd vss tx_serializer_dff
xw5 d5 c250 w5 w5b vdd vss tx_serializer_dff
xw6 d6 c250 w6 w6b vdd vss tx_serializer_dff
xw7 d7 c250 w7 w7b vdd vss tx_serializer_dff

* select 8:4 on the 250 MHz phase
xm0 w0 w4 q1 q1b x0b vdd vss tx_serializer_mux
xm2 w2 w6 q1 q1b x2b vdd vss tx_serializer_mux
xm1 w1 w5 q1 q1b x1b vdd vss tx_serializer_mux
xm3 w3 w7 q1 q1b x3b vdd vss tx_serializer_mux

* select 4:2 on the 500 MHz phase
xma x0b x2b q0 q0b ain vdd vss tx_serializer_mux
xmb x1b x3b q0 q0b bin vdd vss tx_serializer_mux

* hold the output high until the first word arrives
* run is delayed by 2 ckt cycles, so the first free samples of ar and br are bits 0 and 1 of the first word captured after reset.
xh1 run ckt h1 h1b vdd vss tx_serializer_dff
xh2 h1 ckt h2 h2b vdd vss tx_serializer_dff

* retime both halves on the 1 GHz clock
xra ain h2b ckt ar arb vdd vss tx_serializer_dffs
xrb bin h2b ckt br brb vdd vss tx_serializer_dffs
xrn br ckc bn bnb vdd vss tx_serializer_dff

* half-rate mux, even bit while ck1g is low
xpa1 pa ar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, drives the output inverter
xpa2 m ckt pa vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair
xna2 m ckc na vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair
xna1 na ar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair

* odd bit while ck1g is high
xpb1 pb bn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same as the even path
xpb2 m ckc pb vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ same as the even path
xnb2 m ckt nb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the even path
xnb1 nb bn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the even path

* drive the predriver input
xo1p dout m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 20 fF of predriver buffer and route
xo1n dout m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ less than half of the pfet
cw_dout dout vss 10f $ 50 um route to the predriver, 0.2 fF/um

.ends tx_serializer
