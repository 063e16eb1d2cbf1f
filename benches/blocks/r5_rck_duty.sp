Read-clock duty through the channel (R5)
.include $ROOT/circuits/clock/rck_receiver.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/circuits/pad/pad_esd.spice
.include $ROOT/build/channel/channel.spice
.param termination=240 vref_offset=0

* Supplies
vrx vdd_rx 0 {vdd}
vrest vdd_rest 0 {vdd}
vhalf half 0 {vdd/2}
vref vref_ck 0 {7 * vdd / 12 + vref_offset}
ven en 0 {vdd}

* DRAM clock driver, 48 ohm with 80 ps edges, and its pad
vdram dram_source 0 pulse(0 {vdd} 0.2n 80p 80p 420p 1n)
rdram dram_source dram_pad 48
cdram dram_pad 0 200f
xchannel dram_pad rck_pad channel

* Read-clock pin and pad, one 240 ohm leg to vdd
xpad rck_pad rck vdd_rest 0 pad_esd
* Scale the leg's length with the termination value, since 9.68 um of 2 um wide poly is 240 ohm at typical.
xterm vdd_rest rck sky130_fd_pr__res_generic_po w=2 l={9.68 * termination / 240}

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

.tran 2p 23n

.control
set duty_high = -1000
set duty_low = 1000
foreach case 1 2 3 4 5
  if $case = 1
    alterparam termination = 240
    alterparam vref_offset = 0
    set label = nominal
  end
  if $case = 2
    alterparam termination = 223
    alterparam vref_offset = 8m
    set label = r223_vref_plus
  end
  if $case = 3
    alterparam termination = 223
    alterparam vref_offset = -8m
    set label = r223_vref_minus
  end
  if $case = 4
    alterparam termination = 257
    alterparam vref_offset = 8m
    set label = r257_vref_plus
  end
  if $case = 5
    alterparam termination = 257
    alterparam vref_offset = -8m
    set label = r257_vref_minus
  end
  reset
  echo "running case $label"
  run
  meas tran rise1 when v(ck_in)=v(half) rise=1 td=18n
  meas tran fall1 when v(ck_in)=v(half) fall=1 td=$&rise1
  meas tran rise2 when v(ck_in)=v(half) rise=1 td=$&fall1
  meas tran fall2 when v(ck_in)=v(half) fall=1 td=$&rise2
  meas tran rise3 when v(ck_in)=v(half) rise=1 td=$&fall2
  meas tran rck_high max v(rck) from=18n to=20n
  meas tran rck_low min v(rck) from=18n to=20n
  let duty_ps = 1e12 * ((fall1 - rise1) - (rise2 - fall1) + (fall2 - rise2) - (rise3 - fall2)) / 4
  let period_ps = 1e12 * (rise2 - rise1)
  let mid = (rck_high + rck_low) / 2
  echo "duty_error_ps_$label = $&duty_ps"
  echo "period_ps_$label = $&period_ps"
  echo "rck_high_$label = $&rck_high"
  echo "rck_low_$label = $&rck_low"
  echo "rck_mid_$label = $&mid"
  if duty_ps > $duty_high
    set duty_high = "$&duty_ps"
  end
  if duty_ps < $duty_low
    set duty_low = "$&duty_ps"
  end
  destroy all
end

* Worst case and spread over the five cases
let worst = abs($duty_high)
if abs($duty_low) > worst
  let worst = abs($duty_low)
end
let spread = $duty_high - $duty_low
echo "duty_error_worst_ps = $&worst"
echo "duty_error_spread_ps = $&spread"
.endc
.end
