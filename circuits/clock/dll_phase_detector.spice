* DLL phase detector

* Inverter
.subckt dll_phase_detector_inv in out vdd vss wn=0.42 wp=1.1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2.6x n width for equal rise and fall (delay table inv)
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Transmission gate, always on
.subckt dll_phase_detector_pass a b vdd vss
xmn a vdd b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 1:3 so both edges pass alike, 0.84 matches the middle inverter within 5 ps at 50 fF (run probe/n3)
xmp a vss b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends

* Tap splitter, true and complement of equal delay
* Both outputs leave through equal inverters sized for the drawn load. The former pass gate at the complement output
* could not swing 50 fF of route at 1 GHz.
.subckt dll_phase_detector_split tap true comp vdd vss
xfirst tap inverted vdd vss dll_phase_detector_inv wn=1.68 wp=4.4 $ one input, the tap load of the former pair of 0.84/2.2 inputs
xpass_true inverted true_mid vdd vss dll_phase_detector_pass $ stands in for the middle inverter
xmiddle_comp inverted comp_mid vdd vss dll_phase_detector_inv wn=1.26 wp=3.3
xout_true true_mid true vdd vss dll_phase_detector_inv wn=7.56 wp=19.8 $ twice the 3.78/9.9 that already swings the drawn 40 fF, for sharper XOR pin edges, which moved the extracted null at typical from 0.63 to -0.44 ps (deck dll_detector_residual)
xout_comp comp_mid comp vdd vss dll_phase_detector_inv wn=7.56 wp=19.8 $ matched to the true output
.ends

* Complementary XOR, y = a xor b
.subckt dll_phase_detector_xor a an b bn y vdd vss
xmn_ab y a pull_ab vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two in series, wide because at slow a 0.84 um stack cannot finish a 250 ps pulse, which triples the gain and skews the null
xmn_b pull_ab b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmn_anbn y an pull_anbn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmn_bn pull_anbn bn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmp_an push_anb an vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ 2.6x the n for equal rise and fall
xmp_b y b push_anb vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
xmp_a push_abn a vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
xmp_bn y bn push_abn vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
.ends

* Mixer branch into its share of the filter
.subckt dll_phase_detector_branch a an b bn filter vdd vss
xmix a an b bn mix vdd vss dll_phase_detector_xor
xdrive mix drive vdd vss dll_phase_detector_inv wn=1.26 wp=3.3 $ sharp edges into the filter at slow
xr drive filter vss sky130_fd_pr__res_xhigh_po_0p35 l=27.1 $ 200 kohm at typical (run res_typical), four in parallel into the filter capacitor
.ends

.subckt dll_phase_detector ckd0 ckd90 ckd225 ckd315 swap strobe up vdd vss

* Split taps
xsplit0 ckd0 ck0_t ck0_c vdd vss dll_phase_detector_split
xsplit90 ckd90 ck90_t ck90_c vdd vss dll_phase_detector_split
xsplit225 ckd225 ck225_t ck225_c vdd vss dll_phase_detector_split
xsplit315 ckd315 ck315_t ck315_c vdd vss dll_phase_detector_split

* Mixers
* Each side averages four identical branches, which take every tap on both the a and b pins and through both splitter
* outputs, so the splitter's true-to-complement skew and the cell's pin asymmetry appear alike on both sides.
* XNOR(CKD0, CKD90) crosses one tap's true and complement, and XOR(CKD225, CKD315) crosses none or both.
xref_ab ck0_t ck0_c ck90_c ck90_t filter_ref vdd vss dll_phase_detector_branch
xref_ab_crossed ck0_c ck0_t ck90_t ck90_c filter_ref vdd vss dll_phase_detector_branch
xref_ba ck90_c ck90_t ck0_t ck0_c filter_ref vdd vss dll_phase_detector_branch
xref_ba_crossed ck90_t ck90_c ck0_c ck0_t filter_ref vdd vss dll_phase_detector_branch
xlate_ab ck225_t ck225_c ck315_t ck315_c filter_late vdd vss dll_phase_detector_branch
xlate_ab_crossed ck225_c ck225_t ck315_c ck315_t filter_late vdd vss dll_phase_detector_branch
xlate_ba ck315_t ck315_c ck225_t ck225_c filter_late vdd vss dll_phase_detector_branch
xlate_ba_crossed ck315_c ck315_t ck225_c ck225_t filter_late vdd vss dll_phase_detector_branch

* Filter capacitors
* The drive inverters flip every mixer output, so filter_ref rises as the stage delay grows.
xcap_ref filter_ref vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF, tau 29 ns with 50 kohm, holds strongarm kick-back to a few mV
xcap_late filter_late vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF, matched

* Swap control
xswap_inv swap swap_b vdd vss dll_phase_detector_inv wn=1.26 wp=3.3 $ turns the switches over in under 0.5 ns through 40 fF of drawn swap route (deck pair, run r_c4_typical_0)
xswap_buf swap_b swap_on vdd vss dll_phase_detector_inv wn=1.26 wp=3.3

* Swap switch
xmstraight_pn filter_ref swap_b sense_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles the sense capacitors to the swapped filters within the 1.9 ns swap lead
xmstraight_pp filter_ref swap_on sense_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmstraight_nn filter_late swap_b sense_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmstraight_np filter_late swap_on sense_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcross_pn filter_late swap_on sense_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcross_pp filter_late swap_b sense_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcross_nn filter_ref swap_on sense_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcross_np filter_ref swap_b sense_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Sense capacitors
* The strongarm's kick-back and the coupled tap edges land on the sense nodes behind the swap switches, and the drawn
* cell's few fF of unequal wiring turned them into 15 to 40 mV of phase-dependent offset (deck pair).
xcap_sense_p sense_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
xcap_sense_n sense_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched

* Strobe buffer
xstrobe_inv strobe strobe_b vdd vss dll_phase_detector_inv
xstrobe_buf strobe_b clock vdd vss dll_phase_detector_inv wn=1 wp=2.6

* Comparator and latch
xcompare sense_p sense_n clock decide_p decide_n vdd vss strongarm
xlatch decide_n decide_p up up_b vdd vss sr_latch
.ends dll_phase_detector
