DLL delay line range at the bias DAC's end codes
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/benches/byte_load.spice

* Supplies
vline vdd_line 0 {vdd}
vdac vdd_dac 0 {vdd}
vhalf half 0 {vdd/2}

* Read clock, 1 GHz behind 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 450p 1n)
rclock clock_source ck_in 50

* Code bits, all low until the sweep sets them
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 0

* Balance trim at 16
vbalance0 balance0 0 0
vbalance1 balance1 0 0
vbalance2 balance2 0 0
vbalance3 balance3 0 0
vbalance4 balance4 0 {vdd}

xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_dac 0 dll_bias_dac
xline ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd_line 0 dll_delay_line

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
let supply = @vline[dc]
set longest = 0
set shortest = 0
set lost = 0

* Run both end codes
foreach code 0 511
  let level = supply * ($code / 511)
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  alter vcode4 dc = $&level
  alter vcode5 dc = $&level
  alter vcode6 dc = $&level
  alter vcode7 dc = $&level
  alter vcode8 dc = $&level
  echo "running code $code"
  run

  * Check every tap's swing
  * A tap that stays on one side of half the supply is a lost line, and its crossings are not measured.
  meas tran low0 min v(ckd0) from=3.5n to=6n
  meas tran high0 max v(ckd0) from=3.5n to=6n
  meas tran low225 min v(ckd225) from=3.5n to=6n
  meas tran high225 max v(ckd225) from=3.5n to=6n
  meas tran low90 min v(ckd90) from=3.5n to=6n
  meas tran high90 max v(ckd90) from=3.5n to=6n
  meas tran low315 min v(ckd315) from=3.5n to=6n
  meas tran high315 max v(ckd315) from=3.5n to=6n
  let middle = supply / 2
  let swing = high0 - low0
  if high225 - low225 lt swing
    let swing = high225 - low225
  end
  if high90 - low90 lt swing
    let swing = high90 - low90
  end
  if high315 - low315 lt swing
    let swing = high315 - low315
  end
  let swing_fraction = swing / supply
  echo "tap_swing_code$code = $&swing_fraction"
  let swinging = (low0 lt middle) & (high0 gt middle) & (low225 lt middle) & (high225 gt middle) & (low90 lt middle) & (high90 gt middle) & (low315 lt middle) & (high315 gt middle)

  if swinging
    * Preset the crossings
    let t0r = -1
    let t1f = -1
    let t2r = -1
    let t3f = -1
    let t0f = -1
    let t1r = -1
    let t2f = -1
    let t3r = -1

    * Time the four stages on both edges
    meas tran t0r when v(ckd0)=v(half) rise=1 td=3.5n
    meas tran t1f when v(ckd225)=v(half) fall=1 td=$&t0r
    meas tran t2r when v(ckd90)=v(half) rise=1 td=$&t1f
    meas tran t3f when v(ckd315)=v(half) fall=1 td=$&t2r
    meas tran t0f when v(ckd0)=v(half) fall=1 td=$&t0r
    meas tran t1r when v(ckd225)=v(half) rise=1 td=$&t0f
    meas tran t2f when v(ckd90)=v(half) fall=1 td=$&t1r
    meas tran t3r when v(ckd315)=v(half) rise=1 td=$&t2f
    let found = (t0r gt 0) & (t1f gt 0) & (t2r gt 0) & (t3f gt 0) & (t0f gt 0) & (t1r gt 0) & (t2f gt 0) & (t3r gt 0)
  else
    let found = 0
  end

  * Average the stage intervals
  if found
    let fall_ps = 1e12 * ((t1f - t0r) + (t2f - t1r) + (t3f - t2r)) / 3
    let rise_ps = 1e12 * ((t1r - t0f) + (t2r - t1f) + (t3r - t2f)) / 3
    let stage_ps = (rise_ps + fall_ps) / 2
    let difference_ps = rise_ps - fall_ps
    if $code = 0
      set longest = "$&stage_ps"
      echo "stage_delay_code0_ps = $&stage_ps"
      echo "rise_fall_code0_ps = $&difference_ps"
    else
      set shortest = "$&stage_ps"
      echo "stage_delay_code511_ps = $&stage_ps"
      echo "rise_fall_code511_ps = $&difference_ps"
    end
  else
    echo "code $code: a tap did not cross half the supply twice"
    set lost = 1
  end
  destroy all
end

* Range margin about T/8
let margin_short = 125 - $shortest
let margin_long = $longest - 125
let margin = margin_short
if margin_long lt margin_short
  let margin = margin_long
end
let lock_margin_pct = 100 * margin / 125

* A lost tap is a failed line, so the figure is forced below any limit.
if $lost = 1
  let lock_margin_pct = -100
end
echo "lock_margin_pct = $&lock_margin_pct"
.endc
.end
