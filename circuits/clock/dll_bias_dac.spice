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
xmsdn kick nref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, or at slow_cold the kick held pref on nref and the reference sat at a low-current point (run dlv_slow_cold)
xmskick pref kick nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects the start current

* Unit bias
xmpunit nunit pref vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=1 ad=30.45 as=30.45 pd=210.58 ps=210.58 $ 118 uA; the extra density pays for the balance sources' load on the line, which cost 3 ps at slow code 511 (runs D3, T3)
xmnunit nunit nunit vss vss sky130_fd_pr__nfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 1.31 uA per um of unit width

* Base current
xbase0 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 146.5 um, base 188 uA at slow; more lost 25 % of range at fast code 0, less at slow code 511 (runs D3, T3)
xbase1 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase2 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase3 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase4 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xbase5 sbase nunit vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.89 as=1.89 pd=13.58 ps=13.58
xswbase sum vdd sbase vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ always on, matches the bit switches

* Binary bits
* Narrow devices under-deliver by up to 40 %, so the two lowest bits are stacks of the bit-2 device.
* The three lowest bits are 3 to 9 % wider than binary, because at 1 uA per um they fell 0.3 to 0.7 LSB short of the wide bits (DNL run at slow).
* Bits 0 to 4 are another 0.25 % wider. Extracted, the step from 31 to 32 was 1.50 LSB at slow and the steps into 192 and 256 were 0.68 LSB at fast.
* The trim leaves 0.40 LSB at both corners (deck dll_dac_dnl on the extracted DAC, run a1).
xbit0a s0 nunit s0a vss sky130_fd_pr__nfet_01v8 w=4.37 l=1 ad=1.2673 as=1.2673 pd=9.32 ps=9.32 $ four in series, LSB 1.1 uA, 0.3 ps of stage delay at typical
xbit0b s0a nunit s0b vss sky130_fd_pr__nfet_01v8 w=4.37 l=1 ad=1.2673 as=1.2673 pd=9.32 ps=9.32
xbit0c s0b nunit s0c vss sky130_fd_pr__nfet_01v8 w=4.37 l=1 ad=1.2673 as=1.2673 pd=9.32 ps=9.32
xbit0d s0c nunit vss vss sky130_fd_pr__nfet_01v8 w=4.37 l=1 ad=1.2673 as=1.2673 pd=9.32 ps=9.32
xbit1a s1 nunit s1a vss sky130_fd_pr__nfet_01v8 w=4.31 l=1 ad=1.2499 as=1.2499 pd=9.2 ps=9.2 $ two in series
xbit1b s1a nunit vss vss sky130_fd_pr__nfet_01v8 w=4.31 l=1 ad=1.2499 as=1.2499 pd=9.2 ps=9.2
xbit2 s2 nunit vss vss sky130_fd_pr__nfet_01v8 w=4.13 l=1 ad=1.1977 as=1.1977 pd=8.84 ps=8.84 $ 4.4 uA
xbit3 s3 nunit vss vss sky130_fd_pr__nfet_01v8 w=7.72 l=1 ad=2.2388 as=2.2388 pd=16.02 ps=16.02 $ trimmed against the 4 um unit for DNL
xbit4 s4 nunit vss vss sky130_fd_pr__nfet_01v8 w=15.29 l=1 ad=4.4341 as=4.4341 pd=31.16 ps=31.16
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
xsw7 sum code7 s7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 140 uA bit
xsw8 sum code8 s8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 280 uA bit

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
xbleed dump nunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA keeps the dump cascode on while every bit is on
xmdumpcas vdd vcas dump vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ copy of the output cascode

* Output cascode
* Hold the sources' drains still, because vbp moves 0.6 V over the code range and shifts every bit by several percent.
xmcasbias vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 45 uA, stiff enough that the cascodes' gate kick after a code jump dies in 2 ns
xmcasdiode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long, vcas near 1.15 V
xmcascode vbp vcas sum vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ sum node near 0.36 V at full scale

* Bias diodes
xmpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.3 ad=6.235 as=6.235 pd=43.58 ps=43.58 $ the starving pmos carries about 3.2 times the DAC current
xmpcopy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.3 ad=9.135 as=9.135 pd=63.58 ps=63.58 $ copies 1.47 times the DAC current to vbn, for gm against the line's 5 pF on vbn (30 ns settling, run V1)
xmndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.3 ad=4.089 as=4.089 pd=28.78 ps=28.78 $ scaled with the copy, so vbn and the starving nmos current stay as with half the copy
.ends dll_bias_dac
