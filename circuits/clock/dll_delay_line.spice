* DLL delay line

* Current-starved inverter
.subckt dll_delay_line_stage in out vbn vbp vdd vss wstarve=60
xmps p vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wstarve} l=0.3 ad={0.29*wstarve} as={0.29*wstarve} pd={2*(wstarve+0.29)} ps={2*(wstarve+0.29)} $ WL 18 um2, sigma Vt 1.4 mV
xmpi out in p vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 3x nmos switch, sets the rising trip point
xmni out in n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.89 as=1.89 pd=13.58 ps=13.58 $ narrow, so it lets go of the output early; rise equals fall at typical
xmns n vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ WL 7.2 um2, sigma Vt 1.5 mV with the kit length factor
.ends dll_delay_line_stage

.subckt dll_delay_line ck_in vbn vbp ckd0 ckd225 ckd90 ckd315 ckd180 vdd vss

* Matched first stage
* Weaken its pmos by 11 %, because its sharp input edge removes the trip-point lag that the other stages balance against.
xstage0 ck_in ckd0 vbn vbp vdd vss dll_delay_line_stage wstarve=53.5

* Tap stages
xstage1 ckd0 ckd225 vbn vbp vdd vss dll_delay_line_stage
xstage2 ckd225 ckd90 vbn vbp vdd vss dll_delay_line_stage
xstage3 ckd90 ckd315 vbn vbp vdd vss dll_delay_line_stage
xstage4 ckd315 ckd180 vbn vbp vdd vss dll_delay_line_stage

* Dummy load on ckd180
xstage5 ckd180 dummy vbn vbp vdd vss dll_delay_line_stage

* Bias decoupling
* Hold vbn and vbp against the starving devices' gate-drain kick, which otherwise modulates every stage each edge.
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* Bias route
cw_vbn vbn vss 10f $ 50 um along the line, 0.2 fF/um
cw_vbp vbp vss 10f $ 50 um along the line, 0.2 fF/um
.ends dll_delay_line
