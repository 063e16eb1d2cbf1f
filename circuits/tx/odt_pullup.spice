* ODT and driver pull-up legs

.subckt odt_pullup_leg pad g0 g1 g2 g3 g4 g5 g6 vdd vss

* Every finger carries its own poly segment, so each code adds a fixed share of conductance at every corner.
* The segments share one width and scale in length only, so their ratios hold over process and temperature.
* Bits 5 and 6 take parallel copies of the bit-4 segment, because shorter poly mismatches too much for the ZQ residual.
* Junctions count shared diffusion, with int((nf+1)/2) drain and int((nf+2)/2) source strips of 0.29 um.

* Always-on branch
xm0 d0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=29.64 l=0.15 nf=38 ad=4.298 as=4.524 pd=40.66 ps=42.8 $ 38 units, holds the code-0 step at 2.6 %
xr0 d0 pad sky130_fd_pr__res_generic_po w=0.4 l=1.905 $ 56 % of each branch at typical, keeps the leg within 10 % of linear at every corner

* Binary branches
xm1 d1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 nf=1 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ 1 unit, about 6.9 kohm at VDD/2 typical (leg_codes deck)
xr1 d1 pad sky130_fd_pr__res_generic_po w=0.4 l=72.4 $ 8.7 kohm unit segment
xm2 d2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 nf=2 ad=0.2262 as=0.4524 pd=2.14 ps=4.28 $ 2 units
xr2 d2 pad sky130_fd_pr__res_generic_po w=0.4 l=36.2 $ length scaled by 1/2
xm3 d3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.12 l=0.15 nf=4 ad=0.4524 as=0.6786 pd=4.28 ps=6.42 $ 4 units
xr3 d3 pad sky130_fd_pr__res_generic_po w=0.4 l=18.1 $ length scaled by 1/4
xm4 d4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.24 l=0.15 nf=8 ad=0.9048 as=1.131 pd=8.56 ps=10.7 $ 8 units
xr4 d4 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ length scaled by 1/8
xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=12.48 l=0.15 nf=16 ad=1.81 as=2.036 pd=17.12 ps=19.26 $ 16 units
xr5a d5 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ two bit-4 segments, so the top steps match under mismatch
xr5b d5 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ second copy
xm6 d6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=24.96 l=0.15 nf=32 ad=3.619 as=3.845 pd=34.24 ps=36.38 $ 32 units
xr6a d6 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ four bit-4 segments, a 0.9 um2 segment spread the 31 to 32 step by 14 % over 30 samples
xr6b d6 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ second copy
xr6c d6 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ third copy
xr6d d6 pad sky130_fd_pr__res_generic_po w=0.4 l=9.05 $ fourth copy

* Poly segments over field oxide
cw_poly pad vss 9.2f $ 87 um2 of poly in 11 segments with end caps, 0.106 fF/um2

* Gate routes
cw_g0 g0 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g1 g1 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g2 g2 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g3 g3 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g4 g4 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g5 g5 vss 3f $ 30 um from the predriver, 0.1 fF/um
cw_g6 g6 vss 3f $ 30 um from the predriver, 0.1 fF/um

.ends odt_pullup_leg

.subckt odt_pullup pad
+ pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6
+ pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6
+ pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6
+ pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6
+ pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6
+ vdd vss

* Five legs
xleg0 pad pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 vdd vss odt_pullup_leg
xleg1 pad pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6 vdd vss odt_pullup_leg
xleg2 pad pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 vdd vss odt_pullup_leg
xleg3 pad pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6 vdd vss odt_pullup_leg
xleg4 pad pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd vss odt_pullup_leg

.ends odt_pullup
