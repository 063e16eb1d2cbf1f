* Driver leg predriver

* sized inverter
.subckt tx_predriver_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
.ends tx_predriver_inv

* NAND2, input a switches next to the output
.subckt tx_predriver_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ same as xpa
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair
.ends tx_predriver_nand2

* NOR2, input a switches next to the output
.subckt tx_predriver_nor2 a b y vdd vss wn=0.42 wp=1.68
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair
xpa y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ holds a code-off finger low
.ends tx_predriver_nor2

* NAND3, input a switches next to the output
.subckt tx_predriver_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ same as xpa
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ same as xpa
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of three
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of three
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of three
.ends tx_predriver_nand3

* one leg, seven fingers each way
.subckt tx_predriver_leg din dinb drv_en odt_en leg_en odt_leg_en
+ pdcb0 pdcb1 pdcb2 pdcb3 pdcb4 pdcb5 puc0 puc1 puc2 puc3 puc4 puc5
+ pdg0 pdg1 pdg2 pdg3 pdg4 pdg5 pdg6 pug0 pug1 pug2 pug3 pug4 pug5 pug6 vdd vss

* static enables
xenb drv_en leg_en enb vdd vss tx_predriver_nand2 wn=0.42 wp=0.42 $ static
xen enb en vdd vss tx_predriver_inv $ static
xodt odt_en odt_leg_en odtb vdd vss tx_predriver_nand2 wn=0.42 wp=0.42 $ static

* pull-down leg enable, low while the leg sinks
* The always-on pull-up gate is an input, so the leg sinks only once the pull-up has let go.
xdn pug0 dinb en dnb vdd vss tx_predriver_nand3 wn=5.04 wp=4.41 $ stack of three, about 35 fF of finger drivers, sinks fast enough to match the release path
cw_dnb dnb vss 4f $ 20 um along the leg's drivers, 0.2 fF/um

* pull-down finger gates
xpd0 dnb pdg0 vdd vss tx_predriver_inv wn=1.26 wp=2.1 $ always-on finger, about 13 fF with route
xpd1 dnb pdcb0 pdg1 vdd vss tx_predriver_nor2 wn=0.63 wp=2.1 $ about 6 fF, long-channel finger
xpd2 dnb pdcb1 pdg2 vdd vss tx_predriver_nor2 wn=0.63 wp=2.1 $ about 5 fF
xpd3 dnb pdcb2 pdg3 vdd vss tx_predriver_nor2 wn=0.63 wp=2.1 $ about 4 fF
xpd4 dnb pdcb3 pdg4 vdd vss tx_predriver_nor2 wn=0.63 wp=2.1 $ about 5 fF
xpd5 dnb pdcb4 pdg5 vdd vss tx_predriver_nor2 wn=0.84 wp=2.52 $ about 7 fF
xpd6 dnb pdcb5 pdg6 vdd vss tx_predriver_nor2 wn=1.26 wp=3.78 $ largest code finger, about 11 fF

* pull-up leg enable, low while the leg drives high
* The pull-down enable is an input, so the pull-up turns on only after the pull-down has let go.
xupa dnb din en upb vdd vss tx_predriver_nand3 wn=2.52 wp=5.04 $ wide PMOS releases the pull-up fast, stack of three turns it on late
cw_upb upb vss 2f $ 10 um to the second stage, 0.2 fF/um

* driver or ODT turns the pull-up on
xupn upb odtb up vdd vss tx_predriver_nand2 wn=10.08 wp=5.04 $ about 65 fF of finger drivers, wide NMOS pair for a fast release
cw_up up vss 4f $ 20 um along the leg's drivers, 0.2 fF/um

* pull-up finger gates, low turns a finger on
xpu0 up pug0 vdd vss tx_predriver_inv wn=3.15 wp=8.82 $ always-on finger, about 50 fF
xpu1 up puc0 pug1 vdd vss tx_predriver_nand2 wn=0.84 wp=0.84 $ about 5 fF, sized for the 100 ps edge limit at slow
xpu2 up puc1 pug2 vdd vss tx_predriver_nand2 wn=0.84 wp=0.84 $ about 6 fF
xpu3 up puc2 pug3 vdd vss tx_predriver_nand2 wn=0.84 wp=1.26 $ about 8 fF
xpu4 up puc3 pug4 vdd vss tx_predriver_nand2 wn=1.68 wp=2.1 $ about 14 fF
xpu5 up puc4 pug5 vdd vss tx_predriver_nand2 wn=2.52 wp=3.15 $ about 25 fF
xpu6 up puc5 pug6 vdd vss tx_predriver_nand2 wn=3.78 wp=5.04 $ largest code finger, about 45 fF
.ends tx_predriver_leg

.subckt tx_predriver din drv_en odt_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 leg_en0 leg_en1 leg_en2 leg_en3 leg_en4
+ odt_leg_en0 odt_leg_en1 odt_leg_en2 odt_leg_en3 odt_leg_en4
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6
+ pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6
+ pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6
+ pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6
+ pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6
+ pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd vss

* buffer the data
xbuf1 din dinx vdd vss tx_predriver_inv wn=1.26 wp=2.52 $ about 6 fF on the serialiser output
xbuf2 dinx dint vdd vss tx_predriver_inv wn=3.78 wp=7.56 $ five NAND3 inputs and the delay chain, about 75 fF with route
cw_dint dint vss 6f $ 30 um across the five legs, 0.2 fF/um

* delay and invert the data for all pull-down legs
* Three stages match the pull-up's release path, so the pad's rising and falling edges leave together.
xdin1 dint din1 vdd vss tx_predriver_inv wn=0.84 wp=1.68 $ taper into the delay chain
xdin2 din1 din2 vdd vss tx_predriver_inv wn=1.68 wp=3.36 $ taper
xdin3 din2 dinb vdd vss tx_predriver_inv wn=3.78 wp=7.56 $ five NAND3 inputs, about 80 fF with route
cw_dinb dinb vss 6f $ 30 um across the five legs, 0.2 fF/um

* invert the pull-down code bits
xc0 pd_code0 pdcb0 vdd vss tx_predriver_inv $ static
xc1 pd_code1 pdcb1 vdd vss tx_predriver_inv $ static
xc2 pd_code2 pdcb2 vdd vss tx_predriver_inv $ static
xc3 pd_code3 pdcb3 vdd vss tx_predriver_inv $ static
xc4 pd_code4 pdcb4 vdd vss tx_predriver_inv $ static
xc5 pd_code5 pdcb5 vdd vss tx_predriver_inv $ static

* five legs
xleg0 dint dinb drv_en odt_en leg_en0 odt_leg_en0 pdcb0 pdcb1 pdcb2 pdcb3 pdcb4 pdcb5
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 vdd vss tx_predriver_leg
xleg1 dint dinb drv_en odt_en leg_en1 odt_leg_en1 pdcb0 pdcb1 pdcb2 pdcb3 pdcb4 pdcb5
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6 vdd vss tx_predriver_leg
xleg2 dint dinb drv_en odt_en leg_en2 odt_leg_en2 pdcb0 pdcb1 pdcb2 pdcb3 pdcb4 pdcb5
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 vdd vss tx_predriver_leg
xleg3 dint dinb drv_en odt_en leg_en3 odt_leg_en3 pdcb0 pdcb1 pdcb2 pdcb3 pdcb4 pdcb5
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6 vdd vss tx_predriver_leg
xleg4 dint dinb drv_en odt_en leg_en4 odt_leg_en4 pdcb0 pdcb1 pdcb2 pdcb3 pdcb4 pdcb5
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6 pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd vss tx_predriver_leg

.ends tx_predriver
