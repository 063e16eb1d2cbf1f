* DLL bias DAC

.subckt dll_bias_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd vss

* Beta multiplier reference
* The strong-inversion loop gives about 9 uA that moves only 4 % over the process corners, where a resistor into a diode moves 25 %.
* It still follows the resistor's own corner, which moves the lock code at the crossed corners.
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 uA diode, long for matching
xmbeta pref nref nsource vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4
xrbeta nsource vss vss sky130_fd_pr__res_high_po_0p35 l=7 $ 7 kohm with heads, sets 9 uA
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xmpmir nref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to the diode

* Start-up
* Pull pref low while nref sits at zero, because the loop also has a stable state with no current.
xmsup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsdn kick nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once running
xmskick pref kick nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects the start current

* Unit bias
xmpunit nunit pref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 90 uA, so nunit recovers in 7 ns from the bits' drain kick after a code jump
xmnunit nunit nunit vss vss sky130_fd_pr__nfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 1 uA per um of unit width

* Base current
xbase0 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 7 x 28 um, base 186 uA; an eighth device cost 7 % of the low range, a sixth lost the taps' swing at fast (run dll_open_loop fast)
xbase1 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase2 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase3 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase4 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase5 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase6 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xswbase sum vdd sbase vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ always on, matches the bit switches

* Binary bits
* Narrow devices under-deliver by up to 40 %, so the two lowest bits are stacks of the bit-2 device.
* The three lowest bits are 3 to 9 % wider than binary, because at 1 uA per um they fell 0.3 to 0.7 LSB short of the wide bits (DNL run at slow).
xbit0a s0 nunit s0a vss sky130_fd_pr__nfet_01v8 w=4.36 l=1 ad=1.264 as=1.264 pd=9.3 ps=9.3 $ four in series, LSB 0.88 uA, 0.26 ps of stage delay at typical
xbit0b s0a nunit s0b vss sky130_fd_pr__nfet_01v8 w=4.36 l=1 ad=1.264 as=1.264 pd=9.3 ps=9.3
xbit0c s0b nunit s0c vss sky130_fd_pr__nfet_01v8 w=4.36 l=1 ad=1.264 as=1.264 pd=9.3 ps=9.3
xbit0d s0c nunit vss vss sky130_fd_pr__nfet_01v8 w=4.36 l=1 ad=1.264 as=1.264 pd=9.3 ps=9.3
xbit1a s1 nunit s1a vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ two in series
xbit1b s1a nunit vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xbit2 s2 nunit vss vss sky130_fd_pr__nfet_01v8 w=4.12 l=1 ad=1.195 as=1.195 pd=8.82 ps=8.82 $ 3.5 uA
xbit3 s3 nunit vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=1 ad=2.23 as=2.23 pd=15.98 ps=15.98 $ trimmed against the 4 um unit for DNL
xbit4 s4 nunit vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=1 ad=4.42 as=4.42 pd=31.08 ps=31.08
xbit5 s5 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28 $ wide devices run 5 % denser than the unit
xbit6a s6 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28 $ split in 30 um devices
xbit6b s6 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit7a s7 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit7b s7 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit7c s7 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit7d s7 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8a s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8b s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8c s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8d s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8e s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8f s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8g s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28
xbit8h s8 nunit vss vss sky130_fd_pr__nfet_01v8 w=30.35 l=1 ad=8.80 as=8.80 pd=61.28 ps=61.28

* Bit switches
xsw0 sum code0 s0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drop under 20 mV on every bit
xsw1 sum code1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsw2 sum code2 s2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsw3 sum code3 s3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsw4 sum code4 s4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsw5 sum code5 s5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw6 sum code6 s6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw7 sum code7 s7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 110 uA bit
xsw8 sum code8 s8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 220 uA bit

* Code complements
xinvp0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xinvn0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp5 code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn5 code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp6 code6_b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn6 code6_b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp7 code7_b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn7 code7_b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinvp8 code8_b code8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn8 code8_b code8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Dump switches
* Steer an unused bit into a dump node held like the sum node, because a source left to collapse kicks nunit by 27 mV when it turns back on.
xdump0 dump code0_b s0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as its bit switch
xdump1 dump code1_b s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdump2 dump code2_b s2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdump3 dump code3_b s3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdump4 dump code4_b s4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdump5 dump code5_b s5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdump6 dump code6_b s6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdump7 dump code7_b s7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdump8 dump code8_b s8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleed dump nunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA keeps the dump cascode on while every bit is on
xmdumpcas vdd vcas dump vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ copy of the output cascode

* Output cascode
* Hold the sources' drains still, because vbp moves 0.6 V over the code range and shifts every bit by several percent.
xmcasbias vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 45 uA, stiff enough that the cascodes' gate kick after a code jump dies in 2 ns
xmcasdiode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long, vcas near 1.15 V
xmcascode vbp vcas sum vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ sum node near 0.36 V at full scale

* Bias diodes
xmpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.25 l=0.3 ad=4.712 as=4.712 pd=33.08 ps=33.08 $ with the balance fingers at code 16, the starving pmos carries 3.2 times the DAC current
xmpcopy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.75 l=0.3 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ copies the DAC current to vbn
xmndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.66 l=0.3 ad=1.061 as=1.061 pd=7.9 ps=7.9 $ with the balance fingers at code 16, the starving nmos also carries 3.2 times the DAC current

* Balance fingers on the pmos diode
* The nmos fingers set most of the rise minus fall. The pmos fingers hold the mean delay, which the nmos fingers alone would move by 36 ps at slow and 66 ps at fast over the range.
* Each finger's switch sits at its source, since vbp falls to 0.2 V at slow and a switch at the drain would not turn on.
xbpf0 vbp vbp bp0 vdd sky130_fd_pr__pfet_01v8 w=1.775 l=1 ad=0.515 as=0.515 pd=4.13 ps=4.13 m=1 $ 2.2 % of the diode a step, unit fingers so the bits stay binary
xbpf1 vbp vbp bp1 vdd sky130_fd_pr__pfet_01v8 w=1.775 l=1 ad=0.515 as=0.515 pd=4.13 ps=4.13 m=2
xbpf2 vbp vbp bp2 vdd sky130_fd_pr__pfet_01v8 w=1.775 l=1 ad=0.515 as=0.515 pd=4.13 ps=4.13 m=4
xbpf3 vbp vbp bp3 vdd sky130_fd_pr__pfet_01v8 w=1.775 l=1 ad=0.515 as=0.515 pd=4.13 ps=4.13 m=8
xbpf4 vbp vbp bp4 vdd sky130_fd_pr__pfet_01v8 w=1.775 l=1 ad=0.515 as=0.515 pd=4.13 ps=4.13 m=16
xbps0 bp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=1 $ a set bit drops its finger, so the pmos current grows
xbps1 bp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=2
xbps2 bp2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=4
xbps3 bp3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=8
xbps4 bp4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=16

* Balance fingers on the nmos diode
* The copy into vbn follows the pmos diode, so these fingers both undo that and weaken the nmos.
xbnf0 vbn vbn bn0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=1.9 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=1 $ 2.6 % of the diode a step
xbnf1 vbn vbn bn1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=1.9 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=2
xbnf2 vbn vbn bn2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=1.9 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=4
xbnf3 vbn vbn bn3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=1.9 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=8
xbnf4 vbn vbn bn4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=1.9 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=16
xbns0 bn0 vss vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=1 $ a set bit adds its finger, so the nmos current falls
xbns1 bn1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=2
xbns2 bn2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=4
xbns3 bn3 vss vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=8
xbns4 bn4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 m=16

* Code bus from the logic
cw_code0 code0 vss 20f $ 100 um, 0.2 fF/um
cw_code1 code1 vss 20f
cw_code2 code2 vss 20f
cw_code3 code3 vss 20f
cw_code4 code4 vss 20f
cw_code5 code5 vss 20f
cw_code6 code6 vss 20f
cw_code7 code7 vss 20f
cw_code8 code8 vss 20f
.ends dll_bias_dac
