Read-clock duty through the channel (R5)
.include $ROOT/circuits/clock/rck_receiver.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/circuits/pad/pad_esd.spice
.include $ROOT/benches/dram_model.spice
.include $ROOT/build/channel/channel.spice
.param termination=240 vref_offset=0

* Supplies
vrx vdd_rx 0 {vdd}
vrest vdd_rest 0 {vdd}
vhalf half 0 {vdd/2}
vref vref_ck 0 {7 * vdd / 12 + vref_offset}
ven en 0 {vdd}

* DRAM read-clock driver through the channel
* Hold the driver at mid-level until the clock starts, so the AC-coupled slice starts near its running bias.
vclock dram_clock 0 pulse(0 {vdd} 1.2n 80p 80p 420p 1n)
vstart dram_source dram_clock pwl(0 {vdd/2} 1.2n {vdd/2} 1.201n 0)
xdram dram_pad dram_source dram_model
xchannel dram_pad rck_pad channel

* Read-clock pad, one leg to vdd
* Scale the leg's length with the termination value, since 9.68 um of 2 um wide poly is 240 ohm at typical.
xpad rck_pad rck vdd_rest 0 pad_esd
xterm vdd_rest rck sky130_fd_pr__res_generic_po w=2 l={9.68 * termination / 240}

* Duty code 32 to 20 ns, then code 0 to 30 ns, then code 63
vduty0 duty0 0 pwl(0 0 30n 0 30.04n {vdd})
vduty1 duty1 0 pwl(0 0 30n 0 30.04n {vdd})
vduty2 duty2 0 pwl(0 0 30n 0 30.04n {vdd})
vduty3 duty3 0 pwl(0 0 30n 0 30.04n {vdd})
vduty4 duty4 0 pwl(0 0 30n 0 30.04n {vdd})
vduty5 duty5 0 pwl(0 {vdd} 20n {vdd} 20.04n 0 30n 0 30.04n {vdd})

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

.tran 2p 40n

.control
set duty_high = -1000
set duty_low = 1000
set reach_low = 1000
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
  echo "r5: running case $label"
  run

  * Duty error at codes 32, 0 and 63, two periods each
  let duty = vector(3)
  let index = 0
  foreach start 16.6n 26.6n 36.6n
    meas tran rise1 when v(ck_in)=v(half) rise=1 from=$start
    meas tran fall1 when v(ck_in)=v(half) fall=1 from=$&rise1
    meas tran rise2 when v(ck_in)=v(half) rise=1 from=$&fall1
    meas tran fall2 when v(ck_in)=v(half) fall=1 from=$&rise2
    meas tran rise3 when v(ck_in)=v(half) rise=1 from=$&fall2
    let duty[index] = 1e12 * ((fall1 - rise1) - (rise2 - fall1) + (fall2 - rise2) - (rise3 - fall2)) / 4
    let index = index + 1
  end
  meas tran rck_high max v(rck) from=16n to=18n
  meas tran rck_low min v(rck) from=16n to=18n
  let mid = (rck_high + rck_low) / 2
  let duty_ps = duty[0]
  let code0_ps = duty[1]
  let code63_ps = duty[2]

  * Margin left to the nearer end of the trim range
  let reach = code63_ps - duty_ps
  if duty_ps > 0
    let reach = duty_ps - code0_ps
  end
  let margin_ps = reach - abs(duty_ps)
  echo "duty_error_ps_$label = $&duty_ps"
  echo "code0_duty_ps_$label = $&code0_ps"
  echo "code63_duty_ps_$label = $&code63_ps"
  echo "trim_margin_ps_$label = $&margin_ps"
  echo "rck_mid_$label = $&mid"
  if duty_ps > $duty_high
    set duty_high = "$&duty_ps"
  end
  if duty_ps < $duty_low
    set duty_low = "$&duty_ps"
  end
  if margin_ps < $reach_low
    set reach_low = "$&margin_ps"
  end
  destroy all
end

* Worst case over the five cases
let worst = abs($duty_high)
if abs($duty_low) > worst
  let worst = abs($duty_low)
end
let spread = $duty_high - $duty_low
echo "duty_error_worst_ps = $&worst"
echo "duty_error_spread_ps = $&spread"
echo "trim_margin_worst_ps = $reach_low"
.endc
.end
