Read-clock receiver block bench
.include $ROOT/circuits/clock/rck_receiver.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.param vref_offset=0

* Supplies, split to read the receiver alone
vrx vdd_rx 0 {vdd}
vrest vdd_rest 0 {vdd}
vhalf half 0 {vdd/2}
vref vref_ck 0 {7 * vdd / 12 + vref_offset}
ven en 0 {vdd}

* DRAM clock driver, 48 ohm with 80 ps edges, on one 240 ohm leg to vdd
vdram dram_source 0 pulse(0 {vdd} 0.2n 80p 80p 420p 1n)
rdram dram_source rck 48
rterm vdd_rest rck 240
cpad rck 0 200f

xrx rck vref_ck en ck_in vdd_rx 0 rck_receiver

* Delay line as load, at the typical lock code 136
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 {vdd}
vcode8 code8 0 0
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_rest 0 dll_bias_dac
xline ck_in vbn vbp ckd0 ckd225 ckd90 ckd315 ckd180 vdd_rest 0 dll_delay_line
* Tap loads, nine phase_select inputs and 150 um of route
cload0 ckd0 0 57f
cload225 ckd225 0 57f
cload90 ckd90 0 57f
cload315 ckd315 0 57f
cload180 ckd180 0 57f

.tran 2p 20n

.control
op
let supply = v(vdd_rx)
set supplyvalue = "$&supply"
let tail_ua = 1e6 * @m.xrx.xmtail.msky130_fd_pr__nfet_01v8[id]
echo "tail_current_ua = $&tail_ua"

* Enabled
echo "running with en high"
run
meas tran rise1 when v(ck_in)=v(half) rise=1 td=16n
meas tran fall1 when v(ck_in)=v(half) fall=1 td=$&rise1
meas tran rise2 when v(ck_in)=v(half) rise=1 td=$&fall1
meas tran pin_rise when v(rck)=v(vref_ck) rise=1 td=15.5n
meas tran out_rise when v(ck_in)=v(half) rise=1 td=$&pin_rise
meas tran irx avg i(vrx) from=16n to=19n
let duty_error_ps = 1e12 * ((fall1 - rise1) - (rise2 - fall1)) / 2
let delay_ps = 1e12 * (out_rise - pin_rise)
let rx_ua = -1e6 * irx
echo "duty_error_ps = $&duty_error_ps"
echo "pin_to_ck_in_ps = $&delay_ps"
echo "receiver_current_ua = $&rx_ua"
destroy all

* Disabled
echo "running with en low"
alter ven dc = 0
run
meas tran parked_max max v(ck_in) from=4n to=12n
meas tran irx_off avg i(vrx) from=4n to=12n
let off_ua = -1e6 * irx_off
echo "disabled_ck_in_max = $&parked_max"
echo "disabled_current_ua = $&off_ua"
.endc
.end
