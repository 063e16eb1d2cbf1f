* DLL delay line

* Current-starved inverter
.subckt dll_delay_line_stage in out vbn vbp vdd vss wp=20
xmps p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=0.3 ad=22.62 as=22.62 pd=156.58 ps=156.58 $ WL 23 um2, sigma Vt 1.2 mV; 1.3x the first cut for 25 % range at slow (run dll_open_loop slow)
xmpi out in p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 20 um, 2.35x the nmos switch; 25 um raised the trip point and pushed rise minus fall to -12.6 ps at slow
xmni out in n vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.47 as=2.47 pd=17.58 ps=17.58 $ with the pmos switch it sets the trip point, and the balance trim nulls what is left of rise minus fall
xmns n vbn vss vss sky130_fd_pr__nfet_01v8 w=31 l=0.3 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ WL 9.3 um2, sigma Vt 1.3 mV with the kit length factor
.ends dll_delay_line_stage

.subckt dll_delay_line ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd vss

* Edge-shaping stages
* Three starved stages lead to CKD0 so that stage 1 already sees the line's own slope; with one, stage 1's rise minus fall sat 3.7 ps off stages 2 and 3 at slow.
* The count must stay odd, or the balance trim would cancel in CKD0's duty and CKD0 would lose its polarity to ck_in.
* CKD0's duty follows the balance trim through the first stage alone, since the later stages' shares cancel in pairs.
* The load on shaped1 sets that share: without it CKD0's duty fell as the code rose, and with a full tap load it rose 3 ps a code.
xshape1 ck_in shaped1 vbn vbp vdd vss dll_delay_line_stage wp=16 $ a weaker pmos switch centres CKD0's duty at balance 16 within 4.3 ps at every corner
xshape1_load shaped1 vss sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 $ 22 fF, CKD0's duty rises 0.1 to 1.2 ps a balance code
xshape2 shaped1 shaped2 vbn vbp vdd vss dll_delay_line_stage
xshape2_load shaped2 vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF, stands for a tap's outside load
xstage0 shaped2 ckd0 vbn vbp vdd vss dll_delay_line_stage

* Tap stages
xstage1 ckd0 ckd225 vbn vbp vdd vss dll_delay_line_stage
xstage2 ckd225 ckd90 vbn vbp vdd vss dll_delay_line_stage
xstage3 ckd90 ckd315 vbn vbp vdd vss dll_delay_line_stage
xstage4 ckd315 ckd180 vbn vbp vdd vss dll_delay_line_stage

* Dummy load on ckd180
xstage5 ckd180 dummy vbn vbp vdd vss dll_delay_line_stage

* Bias decoupling
* Hold vbn and vbp against the starving devices' gate-drain kick, which otherwise modulates every stage each edge.
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF; the byte's own bias load adds 1.4 pF, and more capacitance would slow the DAC settling
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF; the byte's own bias load adds 3.6 pF

* Bias route
cw_vbn vbn vss 10f $ 50 um along the line, 0.2 fF/um
cw_vbp vbp vss 10f $ 50 um along the line, 0.2 fF/um
.ends dll_delay_line
