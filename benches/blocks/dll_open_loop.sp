DLL open-loop delay against code
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/benches/byte_load.spice

* Supplies, split to read each block's current
vline vdd_line 0 {vdd}
vdac vdd_dac 0 {vdd}
vprobe_supply vdd_probe 0 {vdd}
vhalf half 0 {vdd/2}

* Read clock, 1 GHz behind 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 450p 1n)
rclock clock_source ck_in 50

* Code bits
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 0

* Balance trim at 16, no trim
vbalance0 balance0 0 0
vbalance1 balance1 0 0
vbalance2 balance2 0 0
vbalance3 balance3 0 0
vbalance4 balance4 0 {vdd}

xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_dac 0 dll_bias_dac
xline ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd_line 0 dll_delay_line

* DAC current probe
* A copy of the vbp diode, drawn as its two 10.75 um fingers, with its drain held at vbp, carries the DAC current.
* It is read through vprobe because an extracted DAC has no device name to probe.
xprobe probe_drain vbp vdd_probe vdd_probe sky130_fd_pr__pfet_01v8 w=10.75 l=0.3 ad=1.559 as=3.118 pd=11.04 ps=22.08 m=2
eprobe probe_hold 0 vbp 0 1
vprobe probe_drain probe_hold 0

* Byte loads
* The other eight pins' phase_select inputs sit on every tap and their clock_trims on vbn and vbp.
xbyte_bias vbn vbp vdd_line 0 byte_trim_load
xbyte_tap0 ckd0 vdd_line 0 byte_tap_load
xbyte_tap225 ckd225 vdd_line 0 byte_tap_load
xbyte_tap90 ckd90 vdd_line 0 byte_tap_load
xbyte_tap315 ckd315 vdd_line 0 byte_tap_load
xbyte_tap180 ckd180 vdd_line 0 byte_tap_load

* Own pin's loads
* This pin's phase_select input and the duty detector's selector, or its dummy, on every tap.
cown0 ckd0 0 8f
cown225 ckd225 0 8f
cown90 ckd90 0 8f
cown315 ckd315 0 8f
cown180 ckd180 0 8f

* A 5 ps step cap holds every delay within 0.1 ps of a 2 ps cap at a third of the CPU time.
.tran 5p 6n 0 5p

.control
op
let supply = v(vdd_line)
set supplyvalue = "$&supply"
destroy all

* Coarse sweep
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
  run
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let fall_ps = 1e12 * ((t1f - t0r) + (t2f - t1r) + (t3f - t2r)) / 3
  let rise_ps = 1e12 * ((t1r - t0f) + (t2r - t1f) + (t3r - t2f)) / 3
  let stage_ps = (rise_ps + fall_ps) / 2
  let diff_ps = rise_ps - fall_ps
  meas tran low0 min v(ckd0) from=3.5n to=5.5n
  meas tran high0 max v(ckd0) from=3.5n to=5.5n
  meas tran low225 min v(ckd225) from=3.5n to=5.5n
  meas tran high225 max v(ckd225) from=3.5n to=5.5n
  meas tran low90 min v(ckd90) from=3.5n to=5.5n
  meas tran high90 max v(ckd90) from=3.5n to=5.5n
  meas tran low315 min v(ckd315) from=3.5n to=5.5n
  meas tran high315 max v(ckd315) from=3.5n to=5.5n
  let swing_low = low0
  let swing_high = high0
  if low225 > swing_low
    let swing_low = low225
  end
  if low90 > swing_low
    let swing_low = low90
  end
  if low315 > swing_low
    let swing_low = low315
  end
  if high225 < swing_high
    let swing_high = high225
  end
  if high90 < swing_high
    let swing_high = high90
  end
  if high315 < swing_high
    let swing_high = high315
  end
  let swing_high = swing_high / $supplyvalue
  echo "stage_delay_code$code = $&stage_ps"
  echo "rise_fall_code$code = $&diff_ps"
  echo "tap_low_code$code = $&swing_low"
  echo "tap_high_fraction_code$code = $&swing_high"
  if $code = 0
    set longest = "$&stage_ps"
  end
  if $code = 511
    set shortest = "$&stage_ps"
  end
  destroy all
end

* Range margin
let margin_low = 125 - $shortest
let margin_high = $longest - 125
let range_margin_pct = 100 * margin_low / 125
if margin_high < margin_low
  let range_margin_pct = 100 * margin_high / 125
end
echo "range_margin_pct = $&range_margin_pct"
destroy all

* Search for 125 ps a stage
* Bisect nine times, so low and high end one code apart around the crossing.
set low = 0
set high = 511
foreach step 1 2 3 4 5 6 7 8 9
  let middle = floor(($low + $high) / 2)
  set middlevalue = "$&middle"
  let b0 = (floor(middle / 1) - 2 * floor(middle / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor(middle / 2) - 2 * floor(middle / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor(middle / 4) - 2 * floor(middle / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor(middle / 8) - 2 * floor(middle / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor(middle / 16) - 2 * floor(middle / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor(middle / 32) - 2 * floor(middle / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor(middle / 64) - 2 * floor(middle / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor(middle / 128) - 2 * floor(middle / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor(middle / 256) - 2 * floor(middle / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  echo "search step $step, code $middlevalue"
  run
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let fall_ps = 1e12 * ((t1f - t0r) + (t2f - t1r) + (t3f - t2r)) / 3
  let rise_ps = 1e12 * ((t1r - t0f) + (t2r - t1f) + (t3r - t2f)) / 3
  let stage_ps = (rise_ps + fall_ps) / 2
  let diff_ps = rise_ps - fall_ps
  if stage_ps > 125
    set low = $middlevalue
  else
    set high = $middlevalue
  end
  destroy all
end

* Pick the nearer of the two codes
  let b0 = (floor($low / 1) - 2 * floor($low / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor($low / 2) - 2 * floor($low / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor($low / 4) - 2 * floor($low / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor($low / 8) - 2 * floor($low / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor($low / 16) - 2 * floor($low / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor($low / 32) - 2 * floor($low / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor($low / 64) - 2 * floor($low / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor($low / 128) - 2 * floor($low / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor($low / 256) - 2 * floor($low / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  run
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let fall_ps = 1e12 * ((t1f - t0r) + (t2f - t1r) + (t3f - t2r)) / 3
  let rise_ps = 1e12 * ((t1r - t0f) + (t2r - t1f) + (t3r - t2f)) / 3
  let stage_ps = (rise_ps + fall_ps) / 2
  let diff_ps = rise_ps - fall_ps
  set delay_low = "$&stage_ps"
  destroy all
  let b0 = (floor($high / 1) - 2 * floor($high / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor($high / 2) - 2 * floor($high / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor($high / 4) - 2 * floor($high / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor($high / 8) - 2 * floor($high / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor($high / 16) - 2 * floor($high / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor($high / 32) - 2 * floor($high / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor($high / 64) - 2 * floor($high / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor($high / 128) - 2 * floor($high / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor($high / 256) - 2 * floor($high / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  run
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let fall_ps = 1e12 * ((t1f - t0r) + (t2f - t1r) + (t3f - t2r)) / 3
  let rise_ps = 1e12 * ((t1r - t0f) + (t2r - t1f) + (t3r - t2f)) / 3
  let stage_ps = (rise_ps + fall_ps) / 2
  let diff_ps = rise_ps - fall_ps
  set delay_high = "$&stage_ps"
  destroy all
let low_error = abs($delay_low - 125)
let high_error = abs($delay_high - 125)
set lock = $high
if low_error < high_error
  set lock = $low
end
let step_ps = $delay_low - $delay_high
echo "lock_code = $lock"
echo "step_near_lock_ps = $&step_ps"
destroy all

* Taps at the lock code
let lockcode = $lock
  let b0 = (floor(lockcode / 1) - 2 * floor(lockcode / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor(lockcode / 2) - 2 * floor(lockcode / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor(lockcode / 4) - 2 * floor(lockcode / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor(lockcode / 8) - 2 * floor(lockcode / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor(lockcode / 16) - 2 * floor(lockcode / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor(lockcode / 32) - 2 * floor(lockcode / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor(lockcode / 64) - 2 * floor(lockcode / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor(lockcode / 128) - 2 * floor(lockcode / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor(lockcode / 256) - 2 * floor(lockcode / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
echo "measuring taps at code $lock"
run
  meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
  meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
  meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
  meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
  meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
  meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
  meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
  meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
  let fall_ps = 1e12 * ((t1f - t0r) + (t2f - t1r) + (t3f - t2r)) / 3
  let rise_ps = 1e12 * ((t1r - t0f) + (t2r - t1f) + (t3r - t2f)) / 3
  let stage_ps = (rise_ps + fall_ps) / 2
  let diff_ps = rise_ps - fall_ps
  meas tran p45 when v(ckd225)=v(half) fall=1 td=$&t0r
meas tran p90 when v(ckd90)=v(half) rise=1 td=$&t0r
meas tran p135 when v(ckd315)=v(half) fall=1 td=$&t0r
meas tran p180 when v(ckd0)=v(half) fall=1 td=$&t0r
meas tran p225 when v(ckd225)=v(half) rise=1 td=$&t0r
meas tran p270 when v(ckd90)=v(half) fall=1 td=$&t0r
meas tran p315 when v(ckd315)=v(half) rise=1 td=$&t0r
meas tran iline avg i(vline) from=3.5n to=5.5n
meas tran idac avg i(vdac) from=3.5n to=5.5n
let error45 = 1e12 * (p45 - t0r) - 125
let error90 = 1e12 * (p90 - t0r) - 250
let error135 = 1e12 * (p135 - t0r) - 375
let error180 = 1e12 * (p180 - t0r) - 500
let error225 = 1e12 * (p225 - t0r) - 625
let error270 = 1e12 * (p270 - t0r) - 750
let error315 = 1e12 * (p315 - t0r) - 875
let line_ua = -1e6 * iline
let dac_ua = -1e6 * idac
echo "stage_delay_lock_ps = $&stage_ps"
echo "rise_fall_lock_ps = $&diff_ps"
echo "tap_error_45_ps = $&error45"
echo "tap_error_90_ps = $&error90"
echo "tap_error_135_ps = $&error135"
echo "tap_error_180_ps = $&error180"
echo "tap_error_225_ps = $&error225"
echo "tap_error_270_ps = $&error270"
echo "tap_error_315_ps = $&error315"
echo "line_current_ua = $&line_ua"
echo "dac_current_ua = $&dac_ua"
destroy all

* DAC transfer at dc
* Read the DAC output current through the probe at every code and track the worst step against the average step.
let lockcode = $lock
  let b0 = (floor(0 / 1) - 2 * floor(0 / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor(0 / 2) - 2 * floor(0 / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor(0 / 4) - 2 * floor(0 / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor(0 / 8) - 2 * floor(0 / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor(0 / 16) - 2 * floor(0 / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor(0 / 32) - 2 * floor(0 / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor(0 / 64) - 2 * floor(0 / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor(0 / 128) - 2 * floor(0 / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor(0 / 256) - 2 * floor(0 / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
op
let first = i(vprobe)
set firstvalue = "$&first"
destroy all
  let b0 = (floor(511 / 1) - 2 * floor(511 / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor(511 / 2) - 2 * floor(511 / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor(511 / 4) - 2 * floor(511 / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor(511 / 8) - 2 * floor(511 / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor(511 / 16) - 2 * floor(511 / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor(511 / 32) - 2 * floor(511 / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor(511 / 64) - 2 * floor(511 / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor(511 / 128) - 2 * floor(511 / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor(511 / 256) - 2 * floor(511 / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
op
let last = i(vprobe)
let average_step = (last - $firstvalue) / 511
set stepvalue = "$&average_step"
let code0_ua = 1e6 * $firstvalue
let full_ua = 1e6 * last
echo "dac_code0_ua = $&code0_ua"
echo "dac_code511_ua = $&full_ua"
destroy all
echo "sweeping 512 codes at dc"
set previous = $firstvalue
set dnl_worst = 0
set dnl_lock_worst = 0
set dnl_lock_code = 0
set smallest_step = 1
set code = 1
repeat 511
  let code = $code
  let b0 = (floor(code / 1) - 2 * floor(code / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor(code / 4) - 2 * floor(code / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor(code / 8) - 2 * floor(code / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor(code / 16) - 2 * floor(code / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor(code / 32) - 2 * floor(code / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor(code / 64) - 2 * floor(code / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor(code / 128) - 2 * floor(code / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor(code / 256) - 2 * floor(code / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  op
  let current = i(vprobe)
  let dnl = abs((current - $previous) / $stepvalue - 1)
  let step_ratio = (current - $previous) / $stepvalue
  if dnl > $dnl_worst
    set dnl_worst = "$&dnl"
  end
  if abs(code - $lock) < 65
    if dnl > $dnl_lock_worst
      set dnl_lock_worst = "$&dnl"
      set dnl_lock_code = "$&code"
    end
  end
  if step_ratio < $smallest_step
    set smallest_step = "$&step_ratio"
  end
  if code = $lock
    let lock_vbn = v(vbn)
    set vbn_lock = "$&lock_vbn"
    set lock_current = "$&current"
  end
  if code = $lock + 1
    let dv = v(vbn) - $vbn_lock
    set vbn_step = "$&dv"
  end
  set previous = "$&current"
  let nextcode = code + 1
  set code = "$&nextcode"
  destroy all
end
echo "dac_dnl_worst_lsb = $dnl_worst"
echo "dac_dnl_near_lock_lsb = $dnl_lock_worst"
echo "dac_dnl_near_lock_code = $dnl_lock_code"
echo "dac_smallest_step_lsb = $smallest_step"
let average_step_ua = 1e6 * $stepvalue
echo "dac_average_step_ua = $&average_step_ua"
let code0_ratio = $firstvalue / $lock_current
echo "code0_to_lock_current = $&code0_ratio"

* Settling after a code jump
* Hold the top or bottom code, jump to the lock code at 10 ns, and compare vbn 30 ns later with its final value.
* The stop is on time > 10n and is deleted before resuming, because a stop on time = 10n is missed
* when no time point falls exactly there.
foreach start 511 0
  let b0 = (floor($start / 1) - 2 * floor($start / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor($start / 2) - 2 * floor($start / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor($start / 4) - 2 * floor($start / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor($start / 8) - 2 * floor($start / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor($start / 16) - 2 * floor($start / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor($start / 32) - 2 * floor($start / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor($start / 64) - 2 * floor($start / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor($start / 128) - 2 * floor($start / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor($start / 256) - 2 * floor($start / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  echo "settling from code $start"
  stop when time > 10n
  tran 20p 90n 0 20p
  let lockcode = $lock
  let b0 = (floor(lockcode / 1) - 2 * floor(lockcode / 2)) * $supplyvalue
  alter vcode0 dc = $&b0
  let b1 = (floor(lockcode / 2) - 2 * floor(lockcode / 4)) * $supplyvalue
  alter vcode1 dc = $&b1
  let b2 = (floor(lockcode / 4) - 2 * floor(lockcode / 8)) * $supplyvalue
  alter vcode2 dc = $&b2
  let b3 = (floor(lockcode / 8) - 2 * floor(lockcode / 16)) * $supplyvalue
  alter vcode3 dc = $&b3
  let b4 = (floor(lockcode / 16) - 2 * floor(lockcode / 32)) * $supplyvalue
  alter vcode4 dc = $&b4
  let b5 = (floor(lockcode / 32) - 2 * floor(lockcode / 64)) * $supplyvalue
  alter vcode5 dc = $&b5
  let b6 = (floor(lockcode / 64) - 2 * floor(lockcode / 128)) * $supplyvalue
  alter vcode6 dc = $&b6
  let b7 = (floor(lockcode / 128) - 2 * floor(lockcode / 256)) * $supplyvalue
  alter vcode7 dc = $&b7
  let b8 = (floor(lockcode / 256) - 2 * floor(lockcode / 512)) * $supplyvalue
  alter vcode8 dc = $&b8
  delete all
  resume
  let final_time = time[length(time) - 1]
  if final_time < 89n
    echo "Error: the settling run from code $start ended at $&final_time s"
  end
  meas tran vbn_at_40 avg v(vbn) from=40n to=41n
  meas tran vbn_final avg v(vbn) from=88n to=89n
  let settle_lsb = abs(vbn_at_40 - vbn_final) / abs($vbn_step)
  echo "settle_error_lsb_30ns_from$start = $&settle_lsb"
  destroy all
end
.endc
.end
