Read-clock receiver with no read clock
.include $ROOT/circuits/pad/pad_esd.spice
.include $ROOT/circuits/clock/rck_receiver.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice

* Receiver supply with a 5 mV, 100 MHz ripple and two 3 mV steps
vrx vdd_rx 0 dc {vdd} sin({vdd} 5m 100meg 0 0)
vrest vdd_rest 0 {vdd}
vhalf half 0 {vdd/2}
vref vref_ck 0 {7 * vdd / 12}
ven en 0 {vdd}

* Read-clock pin resting at vdd through its 240 ohm leg, with a 3 mV step up and down
vpin pin_source 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd + 3m} 120n {vdd + 3m} 120.1n {vdd - 3m})
rterm pin_source rck 240
xpad rck_pad rck vdd_rest 0 pad_esd

* Duty code 32
vduty0 duty0 0 0
vduty1 duty1 0 0
vduty2 duty2 0 0
vduty3 duty3 0 0
vduty4 duty4 0 0
vduty5 duty5 0 {vdd}

xrx rck vref_ck en duty0 duty1 duty2 duty3 duty4 duty5 ck_in vdd_rx 0 rck_receiver

* Delay line as load, mid code and no balance trim
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 {vdd}
vbalance0 balance0 0 0
vbalance1 balance1 0 0
vbalance2 balance2 0 0
vbalance3 balance3 0 0
vbalance4 balance4 0 {vdd}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_rest 0 dll_bias_dac
xline ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd_rest 0 dll_delay_line
* Tap loads, nine phase_select inputs and 150 um of route
cload0 ckd0 0 57f
cload225 ckd225 0 57f
cload90 ckd90 0 57f
cload315 ckd315 0 57f
cload180 ckd180 0 57f

.tran 10p 200n

.control
echo "rck_no_clock: running 200 ns with no read clock"
run

* Count ck_in crossings of half supply
let above = v(ck_in) gt v(half)
let n = length(above)
let before = above[0, n - 2]
let after = above[1, n - 1]
let edges = mean(abs(after - before)) * (n - 1)
meas tran ck_low min v(ck_in) from=10n to=200n
meas tran ck_high max v(ck_in) from=10n to=200n
meas tran ckd315_low min v(ckd315) from=10n to=200n
meas tran ckd315_high max v(ckd315) from=10n to=200n
echo "ck_in_edges = $&edges"
echo "ck_in_min = $&ck_low"
echo "ck_in_max = $&ck_high"
echo "ckd315_min = $&ckd315_low"
echo "ckd315_max = $&ckd315_high"
.endc
.end
