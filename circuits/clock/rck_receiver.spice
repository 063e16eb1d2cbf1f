* Read-clock receiver

.subckt rck_receiver rck vref_ck en duty0 duty1 duty2 duty3 duty4 duty5 ck_in vdd vss

* Enable
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Tail bias
xmbsw bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the reference when disabled
xrbias bias_top tail_gate vss sky130_fd_pr__res_high_po_0p35 l=22 $ about 24 kohm, 31 uA at typical
xmbdiode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/8 of the tail
xmboff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds the tail off

* Differential pair
xmtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 287 uA at typical, 209 at slow, 381 at fast (deck rck_receiver)
xmin pair_n rck tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12.5 at 125 uA (gmid nfet_01v8 W=4 L=0.15 typical)
xmref pair_p vref_ck tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the rck side
xrloadn vdd pair_n vss sky130_fd_pr__res_high_po_0p69 l=7.8 $ 4.1 kohm at typical, the bias resistor's type, so swing and trim offset scale alike
xrloadp vdd pair_p vss sky130_fd_pr__res_high_po_0p69 l=7.8 $ matched to xrloadn

* Balance the pair
xcdummy pair_n vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, what the coupling cap and slicer put on pair_p

* Slice bias replica
* The replica inverter is closed through a resistor equal to the slice resistor, so its output sits one trim offset below the trip point. The trim then depends only on the difference of two steered currents of the same mirror.
xmrp rep_out rep_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ one finger of the slicer, since the kit's width bins move the trip point of a scaled copy
xmrn rep_out rep_in rep_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one finger of the slicer
xmrf rep_foot en vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ footer at 4x the nmos, lets the replica float high when disabled
xrrep rep_out rep_in vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm, matches xrslice
xcrep rep_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the bias against the slice node's kick

* AC coupling
xccouple pair_p slice sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, 7x the slicer input
xrslice rep_out slice vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm, 1 ns with the coupling cap, so the slice settles within a few clock periods

* Slicer
xmsp slice_out slice vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 nf=2 ad=0.9 as=1.8 pd=6.78 ps=13.56 $ trip point near half supply
xmsn slice_out slice slice_foot vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 $ two replica fingers
xmsf slice_foot en vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 nf=2 ad=0.99 as=1.97 pd=7.38 ps=14.76 $ footer, two replica footers

* Duty trim reference
xmtref trim_ref tail_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16.2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 0.4 uA, sized for a 1.15 ps duty step at typical (deck rck_receiver)
xmtdiode trim_ref trim_ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=6 ad=0.87 as=1.16 pd=9 ps=12 $ 6 units, so a unit carries 1/6 of the reference

* Duty trim bits
xtrimbit0 duty0 trim_ref trim_in rep_in vdd vss rck_receiver_trim_bit units=1
xtrimbit1 duty1 trim_ref trim_in rep_in vdd vss rck_receiver_trim_bit units=2
xtrimbit2 duty2 trim_ref trim_in rep_in vdd vss rck_receiver_trim_bit units=4
xtrimbit3 duty3 trim_ref trim_in rep_in vdd vss rck_receiver_trim_bit units=8
xtrimbit4 duty4 trim_ref trim_in rep_in vdd vss rck_receiver_trim_bit units=16
xtrimbit5 duty5 trim_ref trim_in rep_in vdd vss rck_receiver_trim_bit units=32

* Isolate the slice node
* Feed the trim current through a resistor, because the set bits' drain capacitance would otherwise load the slice node by code.
* Keep trim_in free of added capacitance, so a new code settles within a few nanoseconds.
xrtrim trim_in slice vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm, no dc drop at the slice

* Centre the trim
* One unit always goes to the replica, so code 32 puts equal currents on both sides and leaves the slice at the trip point.
xmtfix rep_in trim_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit

* Restoring stage
* Copy the slicer here, so this stage cuts the slicer's soft output at the same trip point.
xmr1p restore1 slice_out vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ one slicer finger, a light load on the soft slicer output
xmr1n restore1 slice_out restore_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr1f restore_foot en vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ footer, as the replica's

* Park output low when disabled
xmgpa gated restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand, fanout 3
xmgpb gated en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgna gated restore1 gated_mid vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.6 as=0.6 pd=4.7 ps=4.7 $ stacked, sized with the driver for the least code-32 duty error at typical
xmgnb gated_mid en vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.6 as=0.6 pd=4.7 ps=4.7

* Output driver
xmop ck_in gated vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 fF first delay stage, 60 ps (delay table inv, Wn 4, 50 fF, typical)
xmon ck_in gated vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Routes
cw_ck_in ck_in vss 10f $ 50 um to the delay line, 0.2 fF/um
cw_vref_ck vref_ck vss 20f $ 100 um from the ladder, 0.2 fF/um
cw_slice slice vss 2f $ 10 um from the coupling cap, 0.2 fF/um
.ends rck_receiver

* One binary bit of the duty trim
* The bit's current goes to the slice node when the bit is set and to the replica otherwise, so the total stays constant.
.subckt rck_receiver_trim_bit bit ref slice replica vdd vss units=1
xminv bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xminvn bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsource drain ref vdd vdd sky130_fd_pr__pfet_01v8 w={units} l=4 nf={units} ad={0.145 * units + 0.145} as={0.145 * units + 0.145} pd={1.29 * units + 1.29} ps={1.29 * units + 1.29} $ unit fingers of 1 um, since the kit's narrow-width bins break a ratio of widths
xmto_slice slice bit_b drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xmto_replica replica bit drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
.ends rck_receiver_trim_bit
