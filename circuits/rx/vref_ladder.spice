* Threshold ladder

.subckt vref_ladder_string8 bottom t1 t2 t3 t4 t5 t6 t7 top vss
xr0 bottom t1 vss sky130_fd_pr__res_high_po_1p41 l=0.5 $ 393 ohm, 18 uA down the string keeps switch leakage below 0.1 step
xr1 t1 t2 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xr2 t2 t3 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xr3 t3 t4 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xr4 t4 t5 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xr5 t5 t6 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xr6 t6 t7 vss sky130_fd_pr__res_high_po_1p41 l=0.5
xr7 t7 top vss sky130_fd_pr__res_high_po_1p41 l=0.5
.ends vref_ladder_string8

.subckt vref_ladder_switch a b on_b vdd
xm a on_b b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries no DC current; every tap lies above 0.8 V, so a lone pfet passes it (deck vref_ladder, slow_cold)
.ends vref_ladder_switch

.subckt vref_ladder_mux8 in0 in1 in2 in3 in4 in5 in6 in7 on0_b on1_b on2_b on3_b on4_b on5_b on6_b on7_b out vdd
xswitch0 in0 out on0_b vdd vref_ladder_switch
xswitch1 in1 out on1_b vdd vref_ladder_switch
xswitch2 in2 out on2_b vdd vref_ladder_switch
xswitch3 in3 out on3_b vdd vref_ladder_switch
xswitch4 in4 out on4_b vdd vref_ladder_switch
xswitch5 in5 out on5_b vdd vref_ladder_switch
xswitch6 in6 out on6_b vdd vref_ladder_switch
xswitch7 in7 out on7_b vdd vref_ladder_switch
.ends vref_ladder_mux8

.subckt vref_ladder_mux2 in0 in1 bit bit_b out vdd
xswitch0 in0 out bit vdd vref_ladder_switch
xswitch1 in1 out bit_b vdd vref_ladder_switch
.ends vref_ladder_mux2

.subckt vref_ladder_inv a y vdd vss
xm_p y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xm_n y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vref_ladder_inv

.subckt vref_ladder_nand3 a b c y vdd vss
xm_p0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xm_p1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_p2 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_n0 y a s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_n1 s0 b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_n2 s1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vref_ladder_nand3

.subckt vref_ladder_select group0 group1 group2 group3 group4 group5 group6 group7 group8 group9
+ group10 group11 group12 group13 group14 group15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 fine0_b fine1_b
+ fine2_b fine3_b fine4_b fine5_b fine6_b fine7_b out vdd vss

* complement the code bits
xinv0 sel0 sel0_b vdd vss vref_ladder_inv
xinv1 sel1 sel1_b vdd vss vref_ladder_inv
xinv2 sel2 sel2_b vdd vss vref_ladder_inv
xinv3 sel3 sel3_b vdd vss vref_ladder_inv
xinv4 sel4 sel4_b vdd vss vref_ladder_inv
xinv5 sel5 sel5_b vdd vss vref_ladder_inv
xinv6 sel6 sel6_b vdd vss vref_ladder_inv

* decode the fine bits, one line low
xfine0 sel0_b sel1_b sel2_b fine0_b vdd vss vref_ladder_nand3
xfine1 sel0 sel1_b sel2_b fine1_b vdd vss vref_ladder_nand3
xfine2 sel0_b sel1 sel2_b fine2_b vdd vss vref_ladder_nand3
xfine3 sel0 sel1 sel2_b fine3_b vdd vss vref_ladder_nand3
xfine4 sel0_b sel1_b sel2 fine4_b vdd vss vref_ladder_nand3
xfine5 sel0 sel1_b sel2 fine5_b vdd vss vref_ladder_nand3
xfine6 sel0_b sel1 sel2 fine6_b vdd vss vref_ladder_nand3
xfine7 sel0 sel1 sel2 fine7_b vdd vss vref_ladder_nand3

* pick the group by a tree on the upper bits
xtree3_0 group0 group1 sel3 sel3_b node3_0 vdd vref_ladder_mux2
xtree3_1 group2 group3 sel3 sel3_b node3_1 vdd vref_ladder_mux2
xtree3_2 group4 group5 sel3 sel3_b node3_2 vdd vref_ladder_mux2
xtree3_3 group6 group7 sel3 sel3_b node3_3 vdd vref_ladder_mux2
xtree3_4 group8 group9 sel3 sel3_b node3_4 vdd vref_ladder_mux2
xtree3_5 group10 group11 sel3 sel3_b node3_5 vdd vref_ladder_mux2
xtree3_6 group12 group13 sel3 sel3_b node3_6 vdd vref_ladder_mux2
xtree3_7 group14 group15 sel3 sel3_b node3_7 vdd vref_ladder_mux2
xtree4_0 node3_0 node3_1 sel4 sel4_b node4_0 vdd vref_ladder_mux2
xtree4_1 node3_2 node3_3 sel4 sel4_b node4_1 vdd vref_ladder_mux2
xtree4_2 node3_4 node3_5 sel4 sel4_b node4_2 vdd vref_ladder_mux2
xtree4_3 node3_6 node3_7 sel4 sel4_b node4_3 vdd vref_ladder_mux2
xtree5_0 node4_0 node4_1 sel5 sel5_b node5_0 vdd vref_ladder_mux2
xtree5_1 node4_2 node4_3 sel5 sel5_b node5_1 vdd vref_ladder_mux2
xtree6 node5_0 node5_1 sel6 sel6_b out vdd vref_ladder_mux2

* routes across the string
cw_node3_0 node3_0 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_1 node3_1 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_2 node3_2 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_3 node3_3 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_4 node3_4 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_5 node3_5 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_6 node3_6 vss 6f $ 30 um route, 0.2 fF/um
cw_node3_7 node3_7 vss 6f $ 30 um route, 0.2 fF/um
cw_node4_0 node4_0 vss 12f $ 60 um route, 0.2 fF/um
cw_node4_1 node4_1 vss 12f $ 60 um route, 0.2 fF/um
cw_node4_2 node4_2 vss 12f $ 60 um route, 0.2 fF/um
cw_node4_3 node4_3 vss 12f $ 60 um route, 0.2 fF/um
cw_node5_0 node5_0 vss 24f $ 120 um route, 0.2 fF/um
cw_node5_1 node5_1 vss 24f $ 120 um route, 0.2 fF/um
cw_out out vss 24f $ 120 um route, 0.2 fF/um
cw_fine0_b fine0_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine1_b fine1_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine2_b fine2_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine3_b fine3_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine4_b fine4_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine5_b fine5_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine6_b fine6_b vss 40f $ 200 um along the string, 0.2 fF/um
cw_fine7_b fine7_b vss 40f $ 200 um along the string, 0.2 fF/um
.ends vref_ladder_select

.subckt vref_ladder sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_lo0 sel_lo1 sel_lo2
+ sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6
+ vth_hi vth_lo vref_ck vdd vss

* string of 256 equal units from vss to vdd
xstring0 vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss vref_ladder_string8
xstring1 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss vref_ladder_string8
xstring2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 vss vref_ladder_string8
xstring3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vss vref_ladder_string8
xstring4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 vss vref_ladder_string8
xstring5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 vss vref_ladder_string8
xstring6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 vss vref_ladder_string8
xstring7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 vss vref_ladder_string8
xstring8 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 vss vref_ladder_string8
xstring9 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80 vss vref_ladder_string8
xstring10 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 vss vref_ladder_string8
xstring11 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 vss vref_ladder_string8
xstring12 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 vss vref_ladder_string8
xstring13 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 vss vref_ladder_string8
xstring14 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 vss vref_ladder_string8
xstring15 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 tap128 vss vref_ladder_string8
xstring16 tap128 tap129 tap130 tap131 tap132 tap133 tap134 tap135 tap136 vss vref_ladder_string8
xstring17 tap136 tap137 tap138 tap139 tap140 tap141 tap142 tap143 tap144 vss vref_ladder_string8
xstring18 tap144 tap145 tap146 tap147 tap148 tap149 tap150 tap151 tap152 vss vref_ladder_string8
xstring19 tap152 tap153 tap154 tap155 tap156 tap157 tap158 tap159 tap160 vss vref_ladder_string8
xstring20 tap160 tap161 tap162 tap163 tap164 tap165 tap166 tap167 tap168 vss vref_ladder_string8
xstring21 tap168 tap169 tap170 tap171 tap172 tap173 tap174 tap175 tap176 vss vref_ladder_string8
xstring22 tap176 tap177 tap178 tap179 tap180 tap181 tap182 tap183 tap184 vss vref_ladder_string8
xstring23 tap184 tap185 tap186 tap187 tap188 tap189 tap190 tap191 tap192 vss vref_ladder_string8
xstring24 tap192 tap193 tap194 tap195 tap196 tap197 tap198 tap199 tap200 vss vref_ladder_string8
xstring25 tap200 tap201 tap202 tap203 tap204 tap205 tap206 tap207 tap208 vss vref_ladder_string8
xstring26 tap208 tap209 tap210 tap211 tap212 tap213 tap214 tap215 tap216 vss vref_ladder_string8
xstring27 tap216 tap217 tap218 tap219 tap220 tap221 tap222 tap223 tap224 vss vref_ladder_string8
xstring28 tap224 tap225 tap226 tap227 tap228 tap229 tap230 tap231 tap232 vss vref_ladder_string8
xstring29 tap232 tap233 tap234 tap235 tap236 tap237 tap238 tap239 tap240 vss vref_ladder_string8
xstring30 tap240 tap241 tap242 tap243 tap244 tap245 tap246 tap247 tap248 vss vref_ladder_string8
xstring31 tap248 tap249 tap250 tap251 tap252 tap253 tap254 tap255 vdd vss vref_ladder_string8

* upper threshold from taps 121 to 248
xhi_group0 tap121 tap122 tap123 tap124 tap125 tap126 tap127 tap128 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group0 vdd vref_ladder_mux8
xhi_group1 tap129 tap130 tap131 tap132 tap133 tap134 tap135 tap136 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group1 vdd vref_ladder_mux8
xhi_group2 tap137 tap138 tap139 tap140 tap141 tap142 tap143 tap144 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group2 vdd vref_ladder_mux8
xhi_group3 tap145 tap146 tap147 tap148 tap149 tap150 tap151 tap152 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group3 vdd vref_ladder_mux8
xhi_group4 tap153 tap154 tap155 tap156 tap157 tap158 tap159 tap160 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group4 vdd vref_ladder_mux8
xhi_group5 tap161 tap162 tap163 tap164 tap165 tap166 tap167 tap168 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group5 vdd vref_ladder_mux8
xhi_group6 tap169 tap170 tap171 tap172 tap173 tap174 tap175 tap176 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group6 vdd vref_ladder_mux8
xhi_group7 tap177 tap178 tap179 tap180 tap181 tap182 tap183 tap184 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group7 vdd vref_ladder_mux8
xhi_group8 tap185 tap186 tap187 tap188 tap189 tap190 tap191 tap192 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group8 vdd vref_ladder_mux8
xhi_group9 tap193 tap194 tap195 tap196 tap197 tap198 tap199 tap200 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group9 vdd vref_ladder_mux8
xhi_group10 tap201 tap202 tap203 tap204 tap205 tap206 tap207 tap208 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group10 vdd vref_ladder_mux8
xhi_group11 tap209 tap210 tap211 tap212 tap213 tap214 tap215 tap216 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group11 vdd vref_ladder_mux8
xhi_group12 tap217 tap218 tap219 tap220 tap221 tap222 tap223 tap224 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group12 vdd vref_ladder_mux8
xhi_group13 tap225 tap226 tap227 tap228 tap229 tap230 tap231 tap232 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group13 vdd vref_ladder_mux8
xhi_group14 tap233 tap234 tap235 tap236 tap237 tap238 tap239 tap240 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group14 vdd vref_ladder_mux8
xhi_group15 tap241 tap242 tap243 tap244 tap245 tap246 tap247 tap248 hi_fine0_b hi_fine1_b hi_fine2_b
+ hi_fine3_b hi_fine4_b hi_fine5_b hi_fine6_b hi_fine7_b hi_group15 vdd vref_ladder_mux8
xhi_select hi_group0 hi_group1 hi_group2 hi_group3 hi_group4 hi_group5 hi_group6 hi_group7 hi_group8
+ hi_group9 hi_group10 hi_group11 hi_group12 hi_group13 hi_group14 hi_group15 sel_hi0 sel_hi1
+ sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 hi_fine0_b hi_fine1_b hi_fine2_b hi_fine3_b hi_fine4_b
+ hi_fine5_b hi_fine6_b hi_fine7_b vth_hi_hold vdd vss vref_ladder_select

* lower threshold from taps 121 to 248
xlo_group0 tap121 tap122 tap123 tap124 tap125 tap126 tap127 tap128 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group0 vdd vref_ladder_mux8
xlo_group1 tap129 tap130 tap131 tap132 tap133 tap134 tap135 tap136 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group1 vdd vref_ladder_mux8
xlo_group2 tap137 tap138 tap139 tap140 tap141 tap142 tap143 tap144 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group2 vdd vref_ladder_mux8
xlo_group3 tap145 tap146 tap147 tap148 tap149 tap150 tap151 tap152 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group3 vdd vref_ladder_mux8
xlo_group4 tap153 tap154 tap155 tap156 tap157 tap158 tap159 tap160 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group4 vdd vref_ladder_mux8
xlo_group5 tap161 tap162 tap163 tap164 tap165 tap166 tap167 tap168 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group5 vdd vref_ladder_mux8
xlo_group6 tap169 tap170 tap171 tap172 tap173 tap174 tap175 tap176 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group6 vdd vref_ladder_mux8
xlo_group7 tap177 tap178 tap179 tap180 tap181 tap182 tap183 tap184 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group7 vdd vref_ladder_mux8
xlo_group8 tap185 tap186 tap187 tap188 tap189 tap190 tap191 tap192 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group8 vdd vref_ladder_mux8
xlo_group9 tap193 tap194 tap195 tap196 tap197 tap198 tap199 tap200 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group9 vdd vref_ladder_mux8
xlo_group10 tap201 tap202 tap203 tap204 tap205 tap206 tap207 tap208 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group10 vdd vref_ladder_mux8
xlo_group11 tap209 tap210 tap211 tap212 tap213 tap214 tap215 tap216 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group11 vdd vref_ladder_mux8
xlo_group12 tap217 tap218 tap219 tap220 tap221 tap222 tap223 tap224 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group12 vdd vref_ladder_mux8
xlo_group13 tap225 tap226 tap227 tap228 tap229 tap230 tap231 tap232 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group13 vdd vref_ladder_mux8
xlo_group14 tap233 tap234 tap235 tap236 tap237 tap238 tap239 tap240 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group14 vdd vref_ladder_mux8
xlo_group15 tap241 tap242 tap243 tap244 tap245 tap246 tap247 tap248 lo_fine0_b lo_fine1_b lo_fine2_b
+ lo_fine3_b lo_fine4_b lo_fine5_b lo_fine6_b lo_fine7_b lo_group15 vdd vref_ladder_mux8
xlo_select lo_group0 lo_group1 lo_group2 lo_group3 lo_group4 lo_group5 lo_group6 lo_group7 lo_group8
+ lo_group9 lo_group10 lo_group11 lo_group12 lo_group13 lo_group14 lo_group15 sel_lo0 sel_lo1
+ sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 lo_fine0_b lo_fine1_b lo_fine2_b lo_fine3_b lo_fine4_b
+ lo_fine5_b lo_fine6_b lo_fine7_b vth_lo_hold vdd vss vref_ladder_select

* clock receiver reference from taps 121 to 248
xref_group0 tap121 tap122 tap123 tap124 tap125 tap126 tap127 tap128 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group0 vdd
+ vref_ladder_mux8
xref_group1 tap129 tap130 tap131 tap132 tap133 tap134 tap135 tap136 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group1 vdd
+ vref_ladder_mux8
xref_group2 tap137 tap138 tap139 tap140 tap141 tap142 tap143 tap144 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group2 vdd
+ vref_ladder_mux8
xref_group3 tap145 tap146 tap147 tap148 tap149 tap150 tap151 tap152 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group3 vdd
+ vref_ladder_mux8
xref_group4 tap153 tap154 tap155 tap156 tap157 tap158 tap159 tap160 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group4 vdd
+ vref_ladder_mux8
xref_group5 tap161 tap162 tap163 tap164 tap165 tap166 tap167 tap168 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group5 vdd
+ vref_ladder_mux8
xref_group6 tap169 tap170 tap171 tap172 tap173 tap174 tap175 tap176 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group6 vdd
+ vref_ladder_mux8
xref_group7 tap177 tap178 tap179 tap180 tap181 tap182 tap183 tap184 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group7 vdd
+ vref_ladder_mux8
xref_group8 tap185 tap186 tap187 tap188 tap189 tap190 tap191 tap192 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group8 vdd
+ vref_ladder_mux8
xref_group9 tap193 tap194 tap195 tap196 tap197 tap198 tap199 tap200 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group9 vdd
+ vref_ladder_mux8
xref_group10 tap201 tap202 tap203 tap204 tap205 tap206 tap207 tap208 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group10 vdd
+ vref_ladder_mux8
xref_group11 tap209 tap210 tap211 tap212 tap213 tap214 tap215 tap216 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group11 vdd
+ vref_ladder_mux8
xref_group12 tap217 tap218 tap219 tap220 tap221 tap222 tap223 tap224 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group12 vdd
+ vref_ladder_mux8
xref_group13 tap225 tap226 tap227 tap228 tap229 tap230 tap231 tap232 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group13 vdd
+ vref_ladder_mux8
xref_group14 tap233 tap234 tap235 tap236 tap237 tap238 tap239 tap240 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group14 vdd
+ vref_ladder_mux8
xref_group15 tap241 tap242 tap243 tap244 tap245 tap246 tap247 tap248 ref_fine0_b ref_fine1_b
+ ref_fine2_b ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b ref_group15 vdd
+ vref_ladder_mux8
xref_select ref_group0 ref_group1 ref_group2 ref_group3 ref_group4 ref_group5 ref_group6 ref_group7
+ ref_group8 ref_group9 ref_group10 ref_group11 ref_group12 ref_group13 ref_group14 ref_group15
+ sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6 ref_fine0_b ref_fine1_b ref_fine2_b
+ ref_fine3_b ref_fine4_b ref_fine5_b ref_fine6_b ref_fine7_b vref_ck vdd vss vref_ladder_select

* hold each threshold against slicer kick-back
xdecap_hi1 vth_hi_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, five keep the kick below 2 mV at 500 ps at the crossed corners too (deck vref_ladder, slow_lowrc)
xdecap_hi2 vth_hi_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_hi3 vth_hi_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_hi4 vth_hi_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_hi5 vth_hi_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_lo1 vth_lo_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, five keep the kick below 2 mV at 500 ps at the crossed corners too (deck vref_ladder, slow_lowrc)
xdecap_lo2 vth_lo_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_lo3 vth_lo_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_lo4 vth_lo_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_lo5 vth_lo_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_ref vref_ck vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against the receiver's continuous kick

* Each threshold pin sees 51 ohm at kick-back frequencies, twice the 25 ohm of the DQ pad because
* two slicers fire together on the pad and one on each threshold, so the kick stays common mode.
xseries_hi vth_hi_hold vth_hi sky130_fd_pr__res_generic_po w=1 l=1 $ 51 ohm
xseries_lo vth_lo_hold vth_lo sky130_fd_pr__res_generic_po w=1 l=1 $ 51 ohm
.ends vref_ladder
