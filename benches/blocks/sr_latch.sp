SR latch bench
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice
.include $ROOT/circuits/rx/dfe_select.spice

* supplies
vsupply vdd 0 {vdd}

* clock through 50 ohm, 40 ps edges
vclk clk_src 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rclk clk_src clk 50

* data 10 mV and 3 mV either side of the threshold, alternating, then a run of three ones
vtap tap 0 1.35
rtap tap inn 25
rtap_narrow tap inn_narrow 25
vwide wide_src 0 pwl(0 1.340 1.7n 1.340 1.75n 1.360 2.7n 1.360 2.75n 1.340 3.7n 1.340 3.75n 1.360 6.7n 1.360 6.75n 1.340)
rwide wide_src inp 25
vnarrow narrow_src 0 pwl(0 1.347 1.7n 1.347 1.75n 1.353 2.7n 1.353 2.75n 1.347 3.7n 1.347 3.75n 1.353 6.7n 1.353 6.75n 1.347)
rnarrow narrow_src inp_narrow 25

* slicers, latches under test, and the select mux as their load
xslicer inp inn clk outp outn vdd 0 strongarm
xlatch outn outp q qb vdd 0 sr_latch
xload q q 0 0 d_even d_odd vdd 0 dfe_select
xslicer_narrow inp_narrow inn_narrow clk outp_narrow outn_narrow vdd 0 strongarm
xlatch_narrow outn_narrow outp_narrow q_narrow qb_narrow vdd 0 sr_latch
xload_narrow q_narrow q_narrow 0 0 d_even_narrow d_odd_narrow vdd 0 dfe_select

.control
tran 1p 8n 0 1p
let half = v(vdd)[0] / 2
echo "sr_latch: clock to q at 10 mV and 3 mV overdrive"

* find edges by the first sample past the threshold
let clk_rise_2 = vecmin(time + ((v(clk) lt half) | (time lt 1.9n)))
let clk_rise_3 = vecmin(time + ((v(clk) lt half) | (time lt 2.9n)))
let q_rise = vecmin(time + ((v(q) lt half) | (time lt 1.9n)))
let q_fall = vecmin(time + ((v(q) gt half) | (time lt 2.9n)))
let clk_to_q_rise = q_rise - clk_rise_2
let clk_to_q_fall = q_fall - clk_rise_3
let clk_to_q = max(clk_to_q_rise, clk_to_q_fall)
echo "clk_to_q_rise = $&clk_to_q_rise"
echo "clk_to_q_fall = $&clk_to_q_fall"
echo "clk_to_q = $&clk_to_q"
let narrow_rise = vecmin(time + ((v(q_narrow) lt half) | (time lt 1.9n)))
let narrow_fall = vecmin(time + ((v(q_narrow) gt half) | (time lt 2.9n)))
let clk_to_q_3mv = max(narrow_rise - clk_rise_2, narrow_fall - clk_rise_3)
echo "clk_to_q_3mv = $&clk_to_q_3mv"

* q must hold through precharge and repeated equal decisions
let window = (time gt 4.6n) & (time lt 7n)
let q_hold_min = vecmin(v(q) * window + 9 * (1 - window))
let qb_hold_max = vecmax(v(qb) * window - 9 * (1 - window))
echo "q_hold_min = $&q_hold_min"
echo "qb_hold_max = $&qb_hold_max"
let narrow_hold_min = vecmin(v(q_narrow) * window + 9 * (1 - window))
echo "q_hold_min_3mv = $&narrow_hold_min"
.endc
.end
