* Bench clock and word sources

.subckt clock_source out vdd vss period=1n delay=0 edge=10p

* Ideal pulse behind 50 ohm
vpulse ideal vss pulse(0 {vdd} {delay} {edge} {edge} {period / 2 - edge} {period})
rsource ideal input 50

* Kit clock inverter pair
* Two clock inverters of similar effort are used because their rise and fall mismatches cancel.
* A clkbuf_4 here left the duty cycle 13 to 25 ps off at light load.
xfirst input vss vss vdd vdd middle sky130_fd_sc_hd__clkinv_2
xsecond middle vss vss vdd vdd out sky130_fd_sc_hd__clkinv_4

.ends clock_source

.subckt word_source ck250 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* Gearbox output registers
xbit0 ck250 dn0 vss vss vdd vdd d0 sky130_fd_sc_hd__dfxtp_1
xbit1 ck250 dn1 vss vss vdd vdd d1 sky130_fd_sc_hd__dfxtp_1
xbit2 ck250 dn2 vss vss vdd vdd d2 sky130_fd_sc_hd__dfxtp_1
xbit3 ck250 dn3 vss vss vdd vdd d3 sky130_fd_sc_hd__dfxtp_1
xbit4 ck250 dn4 vss vss vdd vdd d4 sky130_fd_sc_hd__dfxtp_1
xbit5 ck250 dn5 vss vss vdd vdd d5 sky130_fd_sc_hd__dfxtp_1
xbit6 ck250 dn6 vss vss vdd vdd d6 sky130_fd_sc_hd__dfxtp_1
xbit7 ck250 dn7 vss vss vdd vdd d7 sky130_fd_sc_hd__dfxtp_1

.ends word_source
