* ODT and driver pull-up legs

.subckt odt_pullup_leg pad g0 g1 g2 g3 g4 g5 g6 vdd vss

* Pad segment
xr drain pad sky130_fd_pr__res_generic_po w=4 l=11.21 $ 137 ohm, 57 % of the leg, keeps the fast corner within 10 % of linear

* Always-on finger
* Use low-threshold fingers at their minimum L of 0.35 um. A standard PMOS leg departs 13 % from linear between VDD/2 and VDD at the fast corner, and the extra overdrive brings that under 10 %.
xm0 drain g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27.03 l=0.35 nf=23 ad=4.0898 as=4.0898 pd=35.165 ps=35.165 $ 23.5 units of 1.15 um, holds the code-0 step under 3 %

* Binary fingers
* Junctions count shared diffusion, with int((nf+1)/2) drain and int((nf+2)/2) source strips of 0.29 um.
xm1 drain g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ 1 unit, 4.5 kohm um at 20 mV typical
xm2 drain g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76 $ 2 units
xm3 drain g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=0.35 nf=4 ad=0.667 as=1.0005 pd=5.76 ps=8.64 $ 4 units
xm4 drain g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=8 ad=1.334 as=1.6675 pd=11.52 ps=14.4 $ 8 units
xm5 drain g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.4 l=0.35 nf=16 ad=2.668 as=3.0015 pd=23.04 ps=25.92 $ 16 units
xm6 drain g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36.8 l=0.35 nf=32 ad=5.336 as=5.6695 pd=46.08 ps=48.96 $ 32 units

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
