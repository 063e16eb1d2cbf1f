* tx_predriver bench
.include $ROOT/circuits/tx/tx_predriver.spice
.include $ROOT/circuits/tx/tx_pulldown.spice
.include $ROOT/circuits/tx/odt_pullup.spice

* supplies
vdd vdd 0 {vdd}
vall vdd_all 0 {vdd}
vmid vdd_mid 0 {vdd}
vodt vdd_odt 0 {vdd}

* PRBS7 data behind 50 ohm, 50 ps edges
vdin din_source 0 pwl( 0.000n 0 5.000n 0 5.050n {vdd} 5.500n {vdd} 5.550n 0 8.000n 0
+ 8.050n {vdd} 9.000n {vdd} 9.050n 0 11.000n 0 11.050n {vdd} 11.500n {vdd} 11.550n 0
+ 12.000n 0 12.050n {vdd} 12.500n {vdd} 12.550n 0 14.000n 0 14.050n {vdd} 16.000n {vdd}
+ 16.050n 0 17.000n 0 17.050n {vdd} 17.500n {vdd} 17.550n 0 19.000n 0 19.050n {vdd}
+ 19.500n {vdd} 19.550n 0 20.000n 0 20.050n {vdd} 21.000n {vdd} 21.050n 0 22.000n 0
+ 22.050n {vdd} 23.500n {vdd} 23.550n 0 24.000n 0 24.050n {vdd} 24.500n {vdd} 24.550n 0
+ 25.000n 0 25.050n {vdd} 25.500n {vdd} 25.550n 0 26.500n 0 26.550n {vdd} 29.000n {vdd}
+ 29.050n 0 29.500n 0 29.550n {vdd} 30.000n {vdd} 30.050n 0 32.000n 0 32.050n {vdd}
+ 33.500n {vdd} 33.550n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0
+ 36.550n {vdd} 37.000n {vdd} 37.050n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0
+ 39.500n 0 39.550n {vdd} 40.500n {vdd} 40.550n 0 41.000n 0 41.050n {vdd} 41.500n {vdd}
+ 41.550n 0 42.000n 0 42.050n {vdd} 43.000n {vdd} 43.050n 0 43.500n 0 43.550n {vdd}
+ 45.500n {vdd} 45.550n 0 46.000n 0 46.050n {vdd} 47.000n {vdd} 47.050n 0 48.500n 0
+ 48.550n {vdd} 49.500n {vdd} 49.550n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0
+ 51.500n 0 51.550n {vdd} 52.000n {vdd} 52.050n 0 52.500n 0 52.550n {vdd} 54.000n {vdd}
+ 54.050n 0 54.500n 0 54.550n {vdd} 56.000n {vdd} 56.050n 0 57.000n 0 57.050n {vdd}
+ 58.000n {vdd} 58.050n 0 59.000n 0 59.050n {vdd} 59.500n {vdd} 59.550n 0 60.000n 0
+ 60.050n {vdd} 60.500n {vdd} 60.550n 0 61.000n 0 61.050n {vdd} 61.500n {vdd} 61.550n 0
+ 62.000n 0 62.050n {vdd})
rdin din_source din 50

* every finger enabled
xall din vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd 0 0 0 0 0
+ a_pdg0_0 a_pdg0_1 a_pdg0_2 a_pdg0_3 a_pdg0_4 a_pdg0_5 a_pdg0_6 a_pdg1_0 a_pdg1_1 a_pdg1_2 a_pdg1_3 a_pdg1_4 a_pdg1_5 a_pdg1_6
+ a_pdg2_0 a_pdg2_1 a_pdg2_2 a_pdg2_3 a_pdg2_4 a_pdg2_5 a_pdg2_6 a_pdg3_0 a_pdg3_1 a_pdg3_2 a_pdg3_3 a_pdg3_4 a_pdg3_5 a_pdg3_6
+ a_pdg4_0 a_pdg4_1 a_pdg4_2 a_pdg4_3 a_pdg4_4 a_pdg4_5 a_pdg4_6
+ a_pug0_0 a_pug0_1 a_pug0_2 a_pug0_3 a_pug0_4 a_pug0_5 a_pug0_6 a_pug1_0 a_pug1_1 a_pug1_2 a_pug1_3 a_pug1_4 a_pug1_5 a_pug1_6
+ a_pug2_0 a_pug2_1 a_pug2_2 a_pug2_3 a_pug2_4 a_pug2_5 a_pug2_6 a_pug3_0 a_pug3_1 a_pug3_2 a_pug3_3 a_pug3_4 a_pug3_5 a_pug3_6
+ a_pug4_0 a_pug4_1 a_pug4_2 a_pug4_3 a_pug4_4 a_pug4_5 a_pug4_6 vdd_all 0 tx_predriver
xall_pd a_pad
+ a_pdg0_0 a_pdg0_1 a_pdg0_2 a_pdg0_3 a_pdg0_4 a_pdg0_5 a_pdg0_6 a_pdg1_0 a_pdg1_1 a_pdg1_2 a_pdg1_3 a_pdg1_4 a_pdg1_5 a_pdg1_6
+ a_pdg2_0 a_pdg2_1 a_pdg2_2 a_pdg2_3 a_pdg2_4 a_pdg2_5 a_pdg2_6 a_pdg3_0 a_pdg3_1 a_pdg3_2 a_pdg3_3 a_pdg3_4 a_pdg3_5 a_pdg3_6
+ a_pdg4_0 a_pdg4_1 a_pdg4_2 a_pdg4_3 a_pdg4_4 a_pdg4_5 a_pdg4_6 vdd 0 tx_pulldown
xall_pu a_pad
+ a_pug0_0 a_pug0_1 a_pug0_2 a_pug0_3 a_pug0_4 a_pug0_5 a_pug0_6 a_pug1_0 a_pug1_1 a_pug1_2 a_pug1_3 a_pug1_4 a_pug1_5 a_pug1_6
+ a_pug2_0 a_pug2_1 a_pug2_2 a_pug2_3 a_pug2_4 a_pug2_5 a_pug2_6 a_pug3_0 a_pug3_1 a_pug3_2 a_pug3_3 a_pug3_4 a_pug3_5 a_pug3_6
+ a_pug4_0 a_pug4_1 a_pug4_2 a_pug4_3 a_pug4_4 a_pug4_5 a_pug4_6 vdd 0 odt_pullup
rall_term a_pad vdd 48
call_pad a_pad 0 200f

* mid code, energy
xmid din vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd
+ vdd vdd vdd vdd vdd 0 0 0 0 0
+ m_pdg0_0 m_pdg0_1 m_pdg0_2 m_pdg0_3 m_pdg0_4 m_pdg0_5 m_pdg0_6 m_pdg1_0 m_pdg1_1 m_pdg1_2 m_pdg1_3 m_pdg1_4 m_pdg1_5 m_pdg1_6
+ m_pdg2_0 m_pdg2_1 m_pdg2_2 m_pdg2_3 m_pdg2_4 m_pdg2_5 m_pdg2_6 m_pdg3_0 m_pdg3_1 m_pdg3_2 m_pdg3_3 m_pdg3_4 m_pdg3_5 m_pdg3_6
+ m_pdg4_0 m_pdg4_1 m_pdg4_2 m_pdg4_3 m_pdg4_4 m_pdg4_5 m_pdg4_6
+ m_pug0_0 m_pug0_1 m_pug0_2 m_pug0_3 m_pug0_4 m_pug0_5 m_pug0_6 m_pug1_0 m_pug1_1 m_pug1_2 m_pug1_3 m_pug1_4 m_pug1_5 m_pug1_6
+ m_pug2_0 m_pug2_1 m_pug2_2 m_pug2_3 m_pug2_4 m_pug2_5 m_pug2_6 m_pug3_0 m_pug3_1 m_pug3_2 m_pug3_3 m_pug3_4 m_pug3_5 m_pug3_6
+ m_pug4_0 m_pug4_1 m_pug4_2 m_pug4_3 m_pug4_4 m_pug4_5 m_pug4_6 vdd_mid 0 tx_predriver
xmid_pd m_pad
+ m_pdg0_0 m_pdg0_1 m_pdg0_2 m_pdg0_3 m_pdg0_4 m_pdg0_5 m_pdg0_6 m_pdg1_0 m_pdg1_1 m_pdg1_2 m_pdg1_3 m_pdg1_4 m_pdg1_5 m_pdg1_6
+ m_pdg2_0 m_pdg2_1 m_pdg2_2 m_pdg2_3 m_pdg2_4 m_pdg2_5 m_pdg2_6 m_pdg3_0 m_pdg3_1 m_pdg3_2 m_pdg3_3 m_pdg3_4 m_pdg3_5 m_pdg3_6
+ m_pdg4_0 m_pdg4_1 m_pdg4_2 m_pdg4_3 m_pdg4_4 m_pdg4_5 m_pdg4_6 vdd 0 tx_pulldown
xmid_pu m_pad
+ m_pug0_0 m_pug0_1 m_pug0_2 m_pug0_3 m_pug0_4 m_pug0_5 m_pug0_6 m_pug1_0 m_pug1_1 m_pug1_2 m_pug1_3 m_pug1_4 m_pug1_5 m_pug1_6
+ m_pug2_0 m_pug2_1 m_pug2_2 m_pug2_3 m_pug2_4 m_pug2_5 m_pug2_6 m_pug3_0 m_pug3_1 m_pug3_2 m_pug3_3 m_pug3_4 m_pug3_5 m_pug3_6
+ m_pug4_0 m_pug4_1 m_pug4_2 m_pug4_3 m_pug4_4 m_pug4_5 m_pug4_6 vdd 0 odt_pullup
rmid_term m_pad vdd 48
cmid_pad m_pad 0 200f

* ODT decoder, leg 0 only
xodt din 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 vdd
+ 0 0 0 0 0 vdd 0 0 0 0
+ o_pdg0_0 o_pdg0_1 o_pdg0_2 o_pdg0_3 o_pdg0_4 o_pdg0_5 o_pdg0_6 o_pdg1_0 o_pdg1_1 o_pdg1_2 o_pdg1_3 o_pdg1_4 o_pdg1_5 o_pdg1_6
+ o_pdg2_0 o_pdg2_1 o_pdg2_2 o_pdg2_3 o_pdg2_4 o_pdg2_5 o_pdg2_6 o_pdg3_0 o_pdg3_1 o_pdg3_2 o_pdg3_3 o_pdg3_4 o_pdg3_5 o_pdg3_6
+ o_pdg4_0 o_pdg4_1 o_pdg4_2 o_pdg4_3 o_pdg4_4 o_pdg4_5 o_pdg4_6
+ o_pug0_0 o_pug0_1 o_pug0_2 o_pug0_3 o_pug0_4 o_pug0_5 o_pug0_6 o_pug1_0 o_pug1_1 o_pug1_2 o_pug1_3 o_pug1_4 o_pug1_5 o_pug1_6
+ o_pug2_0 o_pug2_1 o_pug2_2 o_pug2_3 o_pug2_4 o_pug2_5 o_pug2_6 o_pug3_0 o_pug3_1 o_pug3_2 o_pug3_3 o_pug3_4 o_pug3_5 o_pug3_6
+ o_pug4_0 o_pug4_1 o_pug4_2 o_pug4_3 o_pug4_4 o_pug4_5 o_pug4_6 vdd_odt 0 tx_predriver
xodt_pd o_pad
+ o_pdg0_0 o_pdg0_1 o_pdg0_2 o_pdg0_3 o_pdg0_4 o_pdg0_5 o_pdg0_6 o_pdg1_0 o_pdg1_1 o_pdg1_2 o_pdg1_3 o_pdg1_4 o_pdg1_5 o_pdg1_6
+ o_pdg2_0 o_pdg2_1 o_pdg2_2 o_pdg2_3 o_pdg2_4 o_pdg2_5 o_pdg2_6 o_pdg3_0 o_pdg3_1 o_pdg3_2 o_pdg3_3 o_pdg3_4 o_pdg3_5 o_pdg3_6
+ o_pdg4_0 o_pdg4_1 o_pdg4_2 o_pdg4_3 o_pdg4_4 o_pdg4_5 o_pdg4_6 vdd 0 tx_pulldown
xodt_pu o_pad
+ o_pug0_0 o_pug0_1 o_pug0_2 o_pug0_3 o_pug0_4 o_pug0_5 o_pug0_6 o_pug1_0 o_pug1_1 o_pug1_2 o_pug1_3 o_pug1_4 o_pug1_5 o_pug1_6
+ o_pug2_0 o_pug2_1 o_pug2_2 o_pug2_3 o_pug2_4 o_pug2_5 o_pug2_6 o_pug3_0 o_pug3_1 o_pug3_2 o_pug3_3 o_pug3_4 o_pug3_5 o_pug3_6
+ o_pug4_0 o_pug4_1 o_pug4_2 o_pug4_3 o_pug4_4 o_pug4_5 o_pug4_6 vdd 0 odt_pullup
rodt_term o_pad vdd 48
codt_pad o_pad 0 200f
* gate edges of leg 0, every finger enabled
.meas tran pdg0_rise trig v(a_pdg0_0) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_0) val='0.8*vdd' rise=1 td=10n
.meas tran pdg0_fall trig v(a_pdg0_0) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_0) val='0.2*vdd' fall=1 td=10n
.meas tran pdg1_rise trig v(a_pdg0_1) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_1) val='0.8*vdd' rise=1 td=10n
.meas tran pdg1_fall trig v(a_pdg0_1) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_1) val='0.2*vdd' fall=1 td=10n
.meas tran pdg2_rise trig v(a_pdg0_2) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_2) val='0.8*vdd' rise=1 td=10n
.meas tran pdg2_fall trig v(a_pdg0_2) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_2) val='0.2*vdd' fall=1 td=10n
.meas tran pdg3_rise trig v(a_pdg0_3) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_3) val='0.8*vdd' rise=1 td=10n
.meas tran pdg3_fall trig v(a_pdg0_3) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_3) val='0.2*vdd' fall=1 td=10n
.meas tran pdg4_rise trig v(a_pdg0_4) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_4) val='0.8*vdd' rise=1 td=10n
.meas tran pdg4_fall trig v(a_pdg0_4) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_4) val='0.2*vdd' fall=1 td=10n
.meas tran pdg5_rise trig v(a_pdg0_5) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_5) val='0.8*vdd' rise=1 td=10n
.meas tran pdg5_fall trig v(a_pdg0_5) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_5) val='0.2*vdd' fall=1 td=10n
.meas tran pdg6_rise trig v(a_pdg0_6) val='0.2*vdd' rise=1 td=10n targ v(a_pdg0_6) val='0.8*vdd' rise=1 td=10n
.meas tran pdg6_fall trig v(a_pdg0_6) val='0.8*vdd' fall=1 td=10n targ v(a_pdg0_6) val='0.2*vdd' fall=1 td=10n
.meas tran pug0_rise trig v(a_pug0_0) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_0) val='0.8*vdd' rise=1 td=10n
.meas tran pug0_fall trig v(a_pug0_0) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_0) val='0.2*vdd' fall=1 td=10n
.meas tran pug1_rise trig v(a_pug0_1) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_1) val='0.8*vdd' rise=1 td=10n
.meas tran pug1_fall trig v(a_pug0_1) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_1) val='0.2*vdd' fall=1 td=10n
.meas tran pug2_rise trig v(a_pug0_2) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_2) val='0.8*vdd' rise=1 td=10n
.meas tran pug2_fall trig v(a_pug0_2) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_2) val='0.2*vdd' fall=1 td=10n
.meas tran pug3_rise trig v(a_pug0_3) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_3) val='0.8*vdd' rise=1 td=10n
.meas tran pug3_fall trig v(a_pug0_3) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_3) val='0.2*vdd' fall=1 td=10n
.meas tran pug4_rise trig v(a_pug0_4) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_4) val='0.8*vdd' rise=1 td=10n
.meas tran pug4_fall trig v(a_pug0_4) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_4) val='0.2*vdd' fall=1 td=10n
.meas tran pug5_rise trig v(a_pug0_5) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_5) val='0.8*vdd' rise=1 td=10n
.meas tran pug5_fall trig v(a_pug0_5) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_5) val='0.2*vdd' fall=1 td=10n
.meas tran pug6_rise trig v(a_pug0_6) val='0.2*vdd' rise=1 td=10n targ v(a_pug0_6) val='0.8*vdd' rise=1 td=10n
.meas tran pug6_fall trig v(a_pug0_6) val='0.8*vdd' fall=1 td=10n targ v(a_pug0_6) val='0.2*vdd' fall=1 td=10n
.meas tran gate_edge_max param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(pdg0_rise,pdg0_fall),pdg1_rise),pdg1_fall),pdg2_rise),pdg2_fall),pdg3_rise),pdg3_fall),pdg4_rise),pdg4_fall),pdg5_rise),pdg5_fall),pdg6_rise),pdg6_fall),pug0_rise),pug0_fall),pug1_rise),pug1_fall),pug2_rise),pug2_fall),pug3_rise),pug3_fall),pug4_rise),pug4_fall),pug5_rise),pug5_fall),pug6_rise),pug6_fall)'

* delay from din to the largest fingers
.meas tran delay_pdg_rise trig v(din) val='vdd/2' fall=1 td=10n targ v(a_pdg0_6) val='vdd/2' rise=1 td=10n
.meas tran delay_pdg_fall trig v(din) val='vdd/2' rise=1 td=10n targ v(a_pdg0_6) val='vdd/2' fall=1 td=10n
.meas tran delay_pug_fall trig v(din) val='vdd/2' rise=1 td=10n targ v(a_pug0_6) val='vdd/2' fall=1 td=10n
.meas tran delay_pug_rise trig v(din) val='vdd/2' fall=1 td=10n targ v(a_pug0_6) val='vdd/2' rise=1 td=10n

* energy over the 127 bits
.meas tran charge_mid integ i(vmid) from=2n to=65.5n
.meas tran charge_all integ i(vall) from=2n to=65.5n
.meas tran energy_mid_pj param='-charge_mid*vdd/127*1e12'
.meas tran energy_all_pj param='-charge_all*vdd/127*1e12'

* code-off fingers stay off
.meas tran off_pdg_peak max v(m_pdg0_1) from=2n to=66n
.meas tran off_pug_dip min v(m_pug0_1) from=2n to=66n
.meas tran off_pdg_peak_mv param='1000*off_pdg_peak'
.meas tran off_pug_dip_mv param='1000*(vdd-off_pug_dip)'

* ODT decoder levels
.meas tran odt_on_peak max v(o_pug0_0) from=2n to=66n
.meas tran odt_code_on_peak max v(o_pug0_6) from=2n to=66n
.meas tran odt_code_off_dip min v(o_pug0_1) from=2n to=66n
.meas tran odt_leg_off_dip min v(o_pug1_0) from=2n to=66n
.meas tran odt_pdg_peak max v(o_pdg0_0) from=2n to=66n
.meas tran odt_on_peak_mv param='1000*max(odt_on_peak,odt_code_on_peak)'
.meas tran odt_off_dip_mv param='1000*(vdd-min(odt_code_off_dip,odt_leg_off_dip))'
.meas tran odt_pdg_peak_mv param='1000*odt_pdg_peak'

.control
tran 20p 66n
let supply = v(vdd)
let half = supply[0]/2
let off_low = 0.25*supply[0]
let off_high = 0.75*supply[0]
let pad_mid = 0.75*supply[0]

* break before make on leg 0, every finger, eight edges each way
* A finger counts as off once its gate is within a quarter of VDD of its off rail.
let gap_release_pu_min = 1
let gap_release_pd_min = 1
let skew_sum = 0
let skew_max = -1
let skew_min = 1
foreach n 1 2 3 4 5 6 7 8
  meas tran din_fall when v(din)=$&half fall=$n td=10n
  meas tran din_rise when v(din)=$&half rise=$n td=10n
  let pu_release = 0
  let pd_on = 1
  let pd_release = 0
  let pu_on = 1
  foreach j 0 1 2 3 4 5 6

    * count a finger that is already off when the data edge arrives as released at that edge
    meas tran level_a find v(a_pug0_$j) at=$&din_fall
    meas tran level_c find v(a_pdg0_$j) at=$&din_rise
    let t_a = din_fall
    let t_c = din_rise
    if level_a lt off_high
      meas tran t_a when v(a_pug0_$j)=$&off_high rise=1 from=$&din_fall
    end
    if level_c gt off_low
      meas tran t_c when v(a_pdg0_$j)=$&off_low fall=1 from=$&din_rise
    end
    meas tran t_b when v(a_pdg0_$j)=$&off_low rise=1 from=$&din_fall
    meas tran t_d when v(a_pug0_$j)=$&off_high fall=1 from=$&din_rise
    let pu_release = max(pu_release, t_a)
    let pd_on = min(pd_on, t_b)
    let pd_release = max(pd_release, t_c)
    let pu_on = min(pu_on, t_d)
  end
  let gap_release_pu_min = min(gap_release_pu_min, pd_on - pu_release)
  let gap_release_pd_min = min(gap_release_pd_min, pu_on - pd_release)

  * pad edges at the middle of the swing
  meas tran pad_fall when v(a_pad)=$&pad_mid fall=1 from=$&din_fall
  meas tran pad_rise when v(a_pad)=$&pad_mid rise=1 from=$&din_rise
  let skew = (pad_fall - din_fall) - (pad_rise - din_rise)
  let skew_sum = skew_sum + skew
  let skew_max = max(skew_max, skew)
  let skew_min = min(skew_min, skew)
end
let gap_pu_ps = gap_release_pu_min*1e12
let gap_pd_ps = gap_release_pd_min*1e12
let skew_mean_ps = skew_sum/8*1e12
let skew_spread_ps = (skew_max - skew_min)*1e12
echo "bbm_pu_release_to_pd_on_ps = $&gap_pu_ps"
echo "bbm_pd_release_to_pu_on_ps = $&gap_pd_ps"
echo "pad_fall_minus_rise_ps = $&skew_mean_ps"
echo "pad_fall_minus_rise_spread_ps = $&skew_spread_ps"
meas tran pad_delay_fall when v(a_pad)=$&pad_mid fall=1 from=$&din_fall
let pad_delay_ps = (pad_delay_fall - din_fall)*1e12
echo "pad_fall_delay_ps = $&pad_delay_ps"
quit
.endc
.end
