* Sampling clock trim

.subckt clock_trim_inv in out vdd vss wn=0.42 wp=1.1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2.6x n width centres the threshold (delay table inv)
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ tapered by about 3 a stage toward the clock load (delay table inv)
.ends

* Starved inverter with the DLL bias
* The starving devices are three quarters of a delay-line stage at the same length, so the trim current follows the DLL bias.
* Scale the switches from the line stage as well, because narrow switches set the current at slow, which stretched the range and compressed the upper codes.
.subckt clock_trim_starved in out vbn vbp vdd vss
xmp_starve sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=58.5 l=0.3 ad=16.97 as=16.97 pd=117.58 ps=117.58 $ three quarters of the line stage, 78/0.3
xmp_switch out in sp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three quarters of the line stage's switch, so the starving device sets the current at slow
xmn_switch out in sn vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ three quarters of the line stage's switch
xmn_starve sn vbn vss vss sky130_fd_pr__nfet_01v8 w=23.25 l=0.3 ad=6.74 as=6.74 pd=47.08 ps=47.08 $ three quarters of the line stage, 31/0.3
.ends

* Switched load on a full pass gate
* An NMOS switch alone would leave the load out of the upper half of the swing.
.subckt clock_trim_load node on on_b vss vdd wn=0.42 cw=1 cl=1
xswn node on load vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ scaled with the load so every bit has the same RC (delay table tgate ron)
xswp node on_b load vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ 2x n width as in the tgate table
xcap load vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl} $ 2 fF/um2 on (w + 0.15) x (l + 0.15)
.ends

* Four binary loads on one node
.subckt clock_trim_bank node trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss
xload0 node trim0 trim0_b vss vdd clock_trim_load wn=0.42 cw=1 cl=1 $ 2.6 fF, the smallest MIM, about 6 ps at the locked bias
xload1 node trim1 trim1_b vss vdd clock_trim_load wn=0.84 cw=1 cl=2.15 $ 5.3 fF, two units
xload2 node trim2 trim2_b vss vdd clock_trim_load wn=1.68 cw=2.15 cl=2.15 $ 10.6 fF, four units
xload3 node trim3 trim3_b vss vdd clock_trim_load wn=3.36 cw=2.15 cl=4.45 $ 21.2 fF, eight units
.ends

* One trimmed clock path
* Two equal starved stages share the range, so neither node needs more than half a period to swing, and each stays monotonic on its own.
.subckt clock_trim_path in vbn vbp trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b out vdd vss

* Trim stages
xfirst in first vbn vbp vdd vss clock_trim_starved
xfirst_bank first trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss clock_trim_bank
xsecond first second vbn vbp vdd vss clock_trim_starved
xsecond_bank second trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss clock_trim_bank

* Sampling clock buffers
* Size the last stage well above the clock load, so the deserialiser's unequal ck and ckb loads move the spacing little.
xbuffer1 second stage1 vdd vss clock_trim_inv
xbuffer2 stage1 stage2 vdd vss clock_trim_inv wn=1.5 wp=3.9
xbuffer3 stage2 out vdd vss clock_trim_inv wn=5 wp=13

.ends

.subckt clock_trim ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd vss

* Invert trim bits
xtrim0_inv trim0 trim0_b vdd vss clock_trim_inv
xtrim1_inv trim1 trim1_b vdd vss clock_trim_inv
xtrim2_inv trim2 trim2_b vdd vss clock_trim_inv
xtrim3_inv trim3 trim3_b vdd vss clock_trim_inv

* Trim both clocks alike
* CK and CKB rise through the same devices, so their spacing keeps the ckp to ckn spacing.
xpath_p ckp vbn vbp trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b ck vdd vss clock_trim_path
xpath_n ckn vbn vbp trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b ckb vdd vss clock_trim_path

* Balance the clock loads
* The deserialiser clocks three static flops on ckb and two on ck, which left CKB 3.3 to 4 ps late; this capacitor stands in for the missing flop on ck.
xbalance ck vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 7.2 fF, leaves 0.17 and 0.24 ps at typical and slow (run trim_balance)

* Wire loads
cw_ck ck vss 10f $ 50 um to the slicers and deserialiser, 0.2 fF/um
cw_ckb ckb vss 10f $ 50 um to the slicers and deserialiser, 0.2 fF/um
cw_trim0 trim0 vss 4f $ 20 um from the register block, 0.2 fF/um
cw_trim1 trim1 vss 4f $ 20 um from the register block, 0.2 fF/um
cw_trim2 trim2 vss 4f $ 20 um from the register block, 0.2 fF/um
cw_trim3 trim3 vss 4f $ 20 um from the register block, 0.2 fF/um

.ends
