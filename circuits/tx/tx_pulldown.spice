* Driver pull-down legs

.subckt tx_pulldown_leg pad g0 g1 g2 g3 g4 g5 g6 vss

* Pad segment
xr pad drain sky130_fd_pr__res_generic_po w=4 l=1.96 $ 24 ohm, kept small so the FET spread alone sets the code range

* Always-on finger
xm0 drain g0 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 nf=10 ad=0.8526 as=1.0231 pd=8.78 ps=10.536 $ 42 units of 0.14 um, holds the code-0 step under 3 %

* Binary fingers
* A unit of 0.14 um is below the minimum width, so the two smallest fingers are 0.42 um wide with a longer L fitted at 0.75 V.
* Junctions count shared diffusion, with int((nf+1)/2) drain and int((nf+2)/2) source strips of 0.29 um.
xm1 drain g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit, a quarter of xm3
xm2 drain g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units, half of xm3
xm3 drain g3 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 4 units, 2.1 kohm um at VDD/2 (gmid nfet_01v8 L=0.15 typical)
xm4 drain g4 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=2 ad=0.1624 as=0.3248 pd=1.7 ps=3.4 $ 8 units
xm5 drain g5 vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 nf=4 ad=0.3248 as=0.4872 pd=3.4 ps=5.1 $ 16 units
xm6 drain g6 vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 nf=8 ad=0.6496 as=0.812 pd=6.8 ps=8.5 $ 32 units

* Gate routes
cw_g0 g0 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g1 g1 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g2 g2 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g3 g3 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g4 g4 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g5 g5 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g6 g6 vss 3f $ 30 um from the predriver, 0.1 fF/um

.ends tx_pulldown_leg

.subckt tx_pulldown pad
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6
+ pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6
+ pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6
+ pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6
+ pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6
+ vdd vss

* Five legs
xleg0 pad pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 vss tx_pulldown_leg
xleg1 pad pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6 vss tx_pulldown_leg
xleg2 pad pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 vss tx_pulldown_leg
xleg3 pad pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6 vss tx_pulldown_leg
xleg4 pad pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6 vss tx_pulldown_leg

.ends tx_pulldown
