DLL delay line characterisation
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/benches/byte_load.spice

* Supplies and read clock
vline vdd_line 0 {vdd}
vhalf half 0 {vdd/2}
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 450p 1n)
rclock clock_source ck_in 50

* Code and balance bits
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 0
vbalance0 balance0 0 0
vbalance1 balance1 0 0
vbalance2 balance2 0 0
vbalance3 balance3 0 0
vbalance4 balance4 0 0
vbalance_code balance_code_node 0 {balance_code}

xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_line 0 dll_bias_dac
xline ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd_line 0 dll_delay_line

* Byte and own loads
xbyte_bias vbn vbp vdd_line 0 byte_trim_load
xbyte_tap0 ckd0 vdd_line 0 byte_tap_load
cown0 ckd0 0 8f
xbyte_tap225 ckd225 vdd_line 0 byte_tap_load
cown225 ckd225 0 8f
xbyte_tap90 ckd90 vdd_line 0 byte_tap_load
cown90 ckd90 0 8f
xbyte_tap315 ckd315 vdd_line 0 byte_tap_load
cown315 ckd315 0 8f
xbyte_tap180 ckd180 vdd_line 0 byte_tap_load
cown180 ckd180 0 8f

.control
op
let supply = v(vdd_line)
set supplyvalue = "$&supply"
let middle = v(balance_code_node)
set lockcode = "$&middle"
destroy all

* Stage delay against code at balance 16
alter vbalance4 dc = $supplyvalue
foreach code 0 64 128 192 256 320 384 448 511
  let b0 = (floor($code / 1) - 2 * floor($code / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor($code / 2) - 2 * floor($code / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor($code / 4) - 2 * floor($code / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor($code / 8) - 2 * floor($code / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor($code / 16) - 2 * floor($code / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor($code / 32) - 2 * floor($code / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor($code / 64) - 2 * floor($code / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor($code / 128) - 2 * floor($code / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor($code / 256) - 2 * floor($code / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  echo "measuring code $code"
  tran 5p 6n 0 5p
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let difference1 = 1e12 * ((t1r - t0f) - (t1f - t0r))
  let difference2 = 1e12 * ((t2r - t1f) - (t2f - t1r))
  let difference3 = 1e12 * ((t3r - t2f) - (t3f - t2r))
  let stage_ps = 1e12 * ((t3f - t0r) + (t3r - t0f)) / 6
  let diff_ps = (difference1 + difference2 + difference3) / 3
  let spread_ps = max(max(difference1, difference2), difference3) - min(min(difference1, difference2), difference3)
  let ckd0_duty_ps = 1e12 * (t0f - t0r) - 500
  echo "stage_delay_code$code = $&stage_ps"
  echo "rise_fall_code$code = $&diff_ps"
  destroy all
end

* Rise minus fall against balance
  let b0 = (floor($lockcode / 1) - 2 * floor($lockcode / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor($lockcode / 2) - 2 * floor($lockcode / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor($lockcode / 4) - 2 * floor($lockcode / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor($lockcode / 8) - 2 * floor($lockcode / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor($lockcode / 16) - 2 * floor($lockcode / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor($lockcode / 32) - 2 * floor($lockcode / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor($lockcode / 64) - 2 * floor($lockcode / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor($lockcode / 128) - 2 * floor($lockcode / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor($lockcode / 256) - 2 * floor($lockcode / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
foreach balance 0 4 8 12 15 16 17 20 24 28 31
  let b0 = (floor($balance / 1) - 2 * floor($balance / 2)) * $supplyvalue
  alter vbalance0 dc = $&b0
  let b1 = (floor($balance / 2) - 2 * floor($balance / 4)) * $supplyvalue
  alter vbalance1 dc = $&b1
  let b2 = (floor($balance / 4) - 2 * floor($balance / 8)) * $supplyvalue
  alter vbalance2 dc = $&b2
  let b3 = (floor($balance / 8) - 2 * floor($balance / 16)) * $supplyvalue
  alter vbalance3 dc = $&b3
  let b4 = (floor($balance / 16) - 2 * floor($balance / 32)) * $supplyvalue
  alter vbalance4 dc = $&b4
  echo "measuring balance $balance at code $lockcode"
  tran 5p 6n 0 5p
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let difference1 = 1e12 * ((t1r - t0f) - (t1f - t0r))
  let difference2 = 1e12 * ((t2r - t1f) - (t2f - t1r))
  let difference3 = 1e12 * ((t3r - t2f) - (t3f - t2r))
  let stage_ps = 1e12 * ((t3f - t0r) + (t3r - t0f)) / 6
  let diff_ps = (difference1 + difference2 + difference3) / 3
  let spread_ps = max(max(difference1, difference2), difference3) - min(min(difference1, difference2), difference3)
  let ckd0_duty_ps = 1e12 * (t0f - t0r) - 500
  echo "stage_delay_balance$balance = $&stage_ps"
  echo "rise_fall_balance$balance = $&diff_ps"
  echo "rise_fall_spread_balance$balance = $&spread_ps"
  echo "ckd0_duty_balance$balance = $&ckd0_duty_ps"
  destroy all
end
.endc
.end
