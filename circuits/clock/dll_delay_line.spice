* DLL delay line

* Current-starved inverter with balance current
* The balance current sources sit on the output, so the stage's switches and input load do not change with the code.
.subckt dll_delay_line_stage in out vbn vbp vtp vtn vdd vss wp=20.2
xmps p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=0.3 ad=22.62 as=22.62 pd=156.58 ps=156.58 $ WL 23 um2, sigma Vt 1.2 mV; 1.3x the first cut for 25 % range at slow (run dll_open_loop slow)
xmpi out in p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 20.2 um puts balance 16 where both ends of the trim reach 16 ps at slow and fast (runs T1, T2)
xmni out in n vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.47 as=2.47 pd=17.58 ps=17.58 $ with the pmos switch it sets the trip point
xmns n vbn vss vss sky130_fd_pr__nfet_01v8 w=31 l=0.3 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ WL 9.3 um2, sigma Vt 1.3 mV with the kit length factor
xmpt out vtp vdd vdd sky130_fd_pr__pfet_01v8 w=6.05 l=0.3 ad=1.755 as=1.755 pd=12.68 ps=12.68 $ 1.5 times the vtp diode, 1.4 ps a code at typical; 2.7/0.15 loaded less but compressed the top codes (runs L2, L3)
xmnt out vtn vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.3 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 1.35 times the vtn diode; more moved the mean delay over 0.5 ps a code at fast (run T1)
.ends dll_delay_line_stage

.subckt dll_delay_line ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd vss

* Balance reference
* Sign and magnitude: with balance4 set, bits 0 to 3 add units into the vtp diode, and with it clear, their complements plus one unit go into the vtn diode.
* Both diodes keep one standing unit, because a diode near zero current made the first step 1.5 times the others (run k4).
xdtp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same length as the stage sources, so the mirror holds over the corners
xdtn vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same length as the stage sinks
xupkeep vtp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit, 6.4 uA at code 90 (typical); long, so 16 units leave vtp at 0.42 V
xdnkeep vtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ one unit, 4.7 uA at code 90 (typical)
xdnsign4 vtn balance4 dn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ extra unit below 16, so 15 and 16 differ by one unit
xdnunit4 dn4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88

* Up units, nmos mirrors of vbn
xupsign0 vtp balance4 ua0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ minimum switches
xupbit0 ua0 balance0 ub0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xupunit0 ub0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xupsign1 vtp balance4 ua1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xupbit1 ua1 balance1 ub1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xupunit1 ub1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xupsign2 vtp balance4 ua2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
xupbit2 ua2 balance2 ub2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
xupunit2 ub2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
xupsign3 vtp balance4 ua3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
xupbit3 ua3 balance3 ub3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
xupunit3 ub3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8

* Down units, pmos mirrors of vbp
xdnsign0 vtn balance4 da0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xdnbit0 da0 balance0 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xdnunit0 db0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88 m=1
xdnsign1 vtn balance4 da1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xdnbit1 da1 balance1 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
xdnunit1 db1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88 m=2
xdnsign2 vtn balance4 da2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
xdnbit2 da2 balance2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
xdnunit2 db2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88 m=4
xdnsign3 vtn balance4 da3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
xdnbit3 da3 balance3 db3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
xdnunit3 db3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88 m=8

* Balance decoupling
* Hold vtp and vtn against the stage outputs' kick through the sources' gate-drain overlap.
xctp vdd vtp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, settles in about 2 ns at one unit
xctn vtn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* Edge-shaping stages
* Three starved stages lead to CKD0 so that stage 1 already sees the line's own slope; with one, stage 1's rise minus fall sat 3.7 ps off stages 2 and 3 at slow.
* The count must stay odd, or CKD0 would lose its polarity to ck_in.
* CKD0's high time follows the balance code by one stage's share, since the others cancel in pairs.
* CKD225 follows it by the first stage's share less a tap stage's. The first stage sees ck_in's sharp edge, so its share comes from its load, and the load is set to make the two equal.
xshape1 ck_in shaped1 vbn vbp vtp vtn vdd vss dll_delay_line_stage wp=14 $ holds CKD225 near -9 ps and CKD0 near T/2 at balance 16 with the 38 fF load (run b_c5_fast)
xshape1_load shaped1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF; 22 fF left CKD225 0.37 ps a balance code, 60 fF -0.48 (runs b_base_fast, b_c3_fast)
xshape2 shaped1 shaped2 vbn vbp vtp vtn vdd vss dll_delay_line_stage
xshape2_load shaped2 vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF, stands for a tap's outside load
xstage0 shaped2 ckd0 vbn vbp vtp vtn vdd vss dll_delay_line_stage

* Tap stages
xstage1 ckd0 ckd225 vbn vbp vtp vtn vdd vss dll_delay_line_stage
xstage2 ckd225 ckd90 vbn vbp vtp vtn vdd vss dll_delay_line_stage
xstage3 ckd90 ckd315 vbn vbp vtp vtn vdd vss dll_delay_line_stage
xstage4 ckd315 ckd180 vbn vbp vtp vtn vdd vss dll_delay_line_stage

* Dummy load on ckd180
xstage5 ckd180 dummy vbn vbp vtp vtn vdd vss dll_delay_line_stage

* Bias decoupling
* Hold vbn and vbp against the starving devices' gate-drain kick, which otherwise modulates every stage each edge.
* The kicks of successive stages alternate in sign, so a weak vbn makes alternate stages differ.
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF; with 0.13 pF the kick put stage 2's rise minus fall 2.5 ps off stages 1 and 3 at fast (runs p3dn, p3dp)
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF; the byte's own bias load adds 3.6 pF
.ends dll_delay_line
