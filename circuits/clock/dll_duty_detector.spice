* DLL duty detector

* Inverter
.subckt dll_duty_detector_inv in out vdd vss wn=0.42 wp=1.1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2.6x n width for equal rise and fall (delay table inv)
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Switch
.subckt dll_duty_detector_switch a b on off vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ n and p in 1:3 so both edges pass alike
xmp a off b vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.56 as=0.56 pd=4.42 ps=4.42
.ends

* First filter section of one tap
* Every tap carries one whether it is selected or not, because a selector on the tap itself added about 10 fF to the
* selected tap only and moved its edges by 11 ps (dll bench, typical).
.subckt dll_duty_detector_section tap middle vss
xr tap middle vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm, a 9 uA load on the tap
xc middle vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF, 29 ns, leaves about 15 mV of ripple for the second section
.ends

* Matching tap load
* Every tap carries one first section and one selector switch, so the line's loads stay equal.
.subckt dll_duty_detector_load tap vdd vss
xsection tap middle vss dll_duty_detector_section
xswitch middle open vss vdd vdd vss dll_duty_detector_switch
cw_open open vss 4f $ 20 um to the selector
.ends

.subckt dll_duty_detector ckd0 ckd225 tap_sel swap strobe high vdd vss

* Select control
xsel_inv tap_sel sel_b vdd vss dll_duty_detector_inv
xsel_buf sel_b sel_on vdd vss dll_duty_detector_inv

* First sections on both taps
* The tap itself is averaged, because any gate's threshold would move the duty it reports by 4 to 20 ps over the corners.
xsection0 ckd0 middle0 vss dll_duty_detector_section
xsection225 ckd225 middle225 vss dll_duty_detector_section

* Selector behind the first sections
* It switches quiet nodes, so its resistance and junctions no longer shape the averaged edges.
xswitch0 middle0 picked sel_b sel_on vdd vss dll_duty_detector_switch
xswitch225 middle225 picked sel_on sel_b vdd vss dll_duty_detector_switch
cw_picked picked vss 4f $ 20 um to the second section

* Second section
* One section leaves about 6 ps of duty ripple at the strobe, so a second section is placed behind it.
xr_tap_second picked filter_high vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 50 kohm
xc_tap_second filter_high vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF, 29 ns, takes the strongarm kick-back

* Half-supply reference, the same filter and an always-on switch like the selector
xr_top vdd reference_middle vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 200 kohm, with the bottom one 100 kohm like the tap side
xr_bottom reference_middle vss vss sky130_fd_pr__res_high_po_0p35 l=200 $ matched to the top
xc_reference_first reference_middle vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF
xswitch_reference reference_middle reference_picked vdd vss vdd vss dll_duty_detector_switch
cw_reference_picked reference_picked vss 4f $ 20 um, as picked
xr_reference_second reference_picked filter_low vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 50 kohm
xc_reference_second filter_low vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF
cw_filter_low filter_low vss 6f $ 30 um to the swap switch
cw_filter_high filter_high vss 6f $ 30 um to the swap switch

* Swap control
xswap_inv swap swap_b vdd vss dll_duty_detector_inv
xswap_buf swap_b swap_on vdd vss dll_duty_detector_inv

* Swap switch
xstraight_p filter_high sense_p swap_b swap_on vdd vss dll_duty_detector_switch
xstraight_n filter_low sense_n swap_b swap_on vdd vss dll_duty_detector_switch
xcrossed_p filter_low sense_p swap_on swap_b vdd vss dll_duty_detector_switch
xcrossed_n filter_high sense_n swap_on swap_b vdd vss dll_duty_detector_switch

* Strobe buffer
xstrobe_inv strobe strobe_b vdd vss dll_duty_detector_inv
xstrobe_buf strobe_b clock vdd vss dll_duty_detector_inv wn=1 wp=2.6

* Comparator and latch
xcompare sense_p sense_n clock decide_p decide_n vdd vss strongarm
xlatch decide_n decide_p high high_b vdd vss sr_latch
.ends dll_duty_detector
