Read-clock chain bench
.include $ROOT/circuits/clock/rck_receiver.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/circuits/clock/phase_select.spice
.include $ROOT/circuits/clock/clock_trim.spice
.include $ROOT/circuits/clock/dll_duty_detector.spice
.include $ROOT/circuits/pad/pad_esd.spice
.include $ROOT/circuits/tx/odt_pullup.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/rx_deserializer.spice
.include $ROOT/benches/dram_model.spice
.include $ROOT/benches/byte_load.spice
.include $ROOT/build/channel/channel.spice

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vref vref_ck 0 {7 * vdd / 12}
ven en 0 {vdd}

* DRAM read-clock driver through the channel
* Hold the driver at mid-level until the clock starts, so the AC-coupled slice starts near its running bias.
vclock dram_clock 0 pulse(0 {vdd} 1.2n 80p 80p 420p 1n)
vstart dram_source dram_clock pwl(0 {vdd/2} 1.2n {vdd/2} 1.201n 0)
xdram dram_pad dram_source dram_model
xchannel dram_pad rck_pad channel

* Read-clock pad and one pull-up leg
* The leg's gates are active low, and g0 is its always-on branch.
xpad rck_pad rck vdd vss pad_esd
xleg rck leg0 leg1 leg2 leg3 leg4 leg5 leg6 vdd vss odt_pullup_leg
vleg0 leg0 0 0
vleg1 leg1 0 {vdd}
vleg2 leg2 0 {vdd}
vleg3 leg3 0 {vdd}
vleg4 leg4 0 {vdd}
vleg5 leg5 0 {vdd}
vleg6 leg6 0 {vdd}

* ZQ reference for the leg code search
xzq_leg zq leg0 leg1 leg2 leg3 leg4 leg5 leg6 vdd vss odt_pullup_leg
rzq zq 0 240

* Receiver
vduty0 duty0 0 0
vduty1 duty1 0 0
vduty2 duty2 0 0
vduty3 duty3 0 0
vduty4 duty4 0 0
vduty5 duty5 0 {vdd}
xrx rck vref_ck en duty0 duty1 duty2 duty3 duty4 duty5 ck_in vdd vss rck_receiver

* Bias DAC and delay line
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
vbalance4 balance4 0 {vdd}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd vss dll_bias_dac
xline ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd vss dll_delay_line

* Byte loads, eight more selectors on every tap and eight more trims on the bias
xbyte0 ckd0 vdd vss byte_tap_load
xbyte225 ckd225 vdd vss byte_tap_load
xbyte90 ckd90 vdd vss byte_tap_load
xbyte315 ckd315 vdd vss byte_tap_load
xbyte180 ckd180 vdd vss byte_tap_load
xbyte_bias vbn vbp vdd vss byte_trim_load

* Duty detector selector switches on every tap
xdetect0 ckd0 vdd vss dll_duty_detector_load
xdetect225 ckd225 vdd vss dll_duty_detector_load
xdetect90 ckd90 vdd vss dll_duty_detector_load
xdetect315 ckd315 vdd vss dll_duty_detector_load

* Phase select, phase p held from 10 + 4p ns to 14 + 4p ns in the last run
vsel0 sel0 0 pulse(0 {vdd} 14n 40p 40p 3.96n 8n)
vsel1 sel1 0 pulse(0 {vdd} 18n 40p 40p 7.96n 16n)
vsel2 sel2 0 pulse(0 {vdd} 26n 40p 40p 15.96n 32n)
vck_en ck_en 0 {vdd}
xselect ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd vss phase_select

* Clock trim at code 8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
xtrim ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd vss clock_trim

* Clock loads, two slicers a clock and the deserialiser
vcm cm 0 1.35
xslicer_even_hi cm cm ck even_hi_p even_hi_n vdd vss strongarm
xslicer_even_lo cm cm ck even_lo_p even_lo_n vdd vss strongarm
xslicer_odd_hi cm cm ckb odd_hi_p odd_hi_n vdd vss strongarm
xslicer_odd_lo cm cm ckb odd_lo_p odd_lo_n vdd vss strongarm
xdeserializer vss vdd ck ckb vdd q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* Search the leg code against the ZQ reference, six steps
* Carry the search in string variables, because each op starts a new plot.
echo "chain: searching the leg code against 240 ohm"
set leg = 0
foreach weight 32 16 8 4 2 1
  let trial = $leg + $weight
  let bit = 1
  let rest = trial
  while bit <= 6
    let level = (1 - (rest - 2 * floor(rest / 2))) * $supply
    alter vleg$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  set trial_code = "$&trial"
  op
  let weak = v(zq) lt $supply / 2
  set keep = "$&weak"
  destroy all
  if $keep = 1
    set leg = "$trial_code"
  end
end
let bit = 1
let rest = $leg
while bit <= 6
  let level = (1 - (rest - 2 * floor(rest / 2))) * $supply
  alter vleg$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
echo "chain: leg code $leg"

* Search the DLL code for 125 ps a stage, nine bisection steps
echo "chain: searching the DLL code for 125 ps a stage"
set low = 0
set high = 512
repeat 9
  let middle = floor(($low + $high) / 2)
  let bit = 0
  let rest = middle
  repeat 9
    let level = (rest - 2 * floor(rest / 2)) * $supply
    alter vcode$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  set code = "$&middle"
  tran 5p 5n
  meas tran tap0 when v(ckd0)=v(half) rise=1 from=3n
  meas tran tap315 when v(ckd315)=v(half) fall=1 from=$&tap0
  let stage = (tap315 - tap0) / 3
  set stage_found = "$&stage"
  echo "chain: code $code stage $stage_found"
  if stage gt 125e-12
    set low = "$code"
  else
    set high = "$code"
  end
  destroy all
end
let middle = $high
let bit = 0
let rest = middle
repeat 9
  let level = (rest - 2 * floor(rest / 2)) * $supply
  alter vcode$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
set code = "$high"

* Null both duties together
* The duty detector averages the tap itself, so each duty here is the tap's average against half supply over four periods.
* Each trim moves both taps: on this line the balance moves CKD225 and the receiver trim moves CKD0 by more than half as much as their own taps, so one pass of one trim after the other leaves about half the error.
* Three runs give the four slopes, the codes come from the 2 x 2 solution, and one more run corrects them once, as converged loops would leave them.
echo "chain: nulling CKD225 and CKD0 duty with the receiver and balance trims"
let trial_duty = vector(4)
let trial_balance = vector(4)
let trial_duty[0] = 32
let trial_balance[0] = 16
let trial_duty[1] = 16
let trial_balance[1] = 16
let trial_duty[2] = 32
let trial_balance[2] = 8
let ckd225_duty = vector(4)
let ckd0_duty = vector(4)
let run = 0
while run < 4

  * Solve for the codes before the last run
  if run = 3
    let slope_rx225 = (ckd225_duty[0] - ckd225_duty[1]) / 16
    let slope_rx0 = (ckd0_duty[0] - ckd0_duty[1]) / 16
    let slope_bal225 = (ckd225_duty[0] - ckd225_duty[2]) / 8
    let slope_bal0 = (ckd0_duty[0] - ckd0_duty[2]) / 8
    let determinant = slope_rx225 * slope_bal0 - slope_bal225 * slope_rx0
    let shown_rx225 = 1e12 * slope_rx225
    let shown_rx0 = 1e12 * slope_rx0
    let shown_bal225 = 1e12 * slope_bal225
    let shown_bal0 = 1e12 * slope_bal0
    echo "chain: ps a code, receiver on CKD225 $&shown_rx225 and on CKD0 $&shown_rx0, balance on CKD225 $&shown_bal225 and on CKD0 $&shown_bal0"
    if abs(determinant) < 0.1e-24
      echo "chain: the trims' slopes are degenerate, codes kept at 32 and 16"
      let determinant = 1
      let slope_rx225 = 0
      let slope_rx0 = 0
      let slope_bal225 = 0
      let slope_bal0 = 0
    end
    let step_duty = (-ckd225_duty[0] * slope_bal0 + ckd0_duty[0] * slope_bal225) / determinant
    let step_balance = (-ckd0_duty[0] * slope_rx225 + ckd225_duty[0] * slope_rx0) / determinant
    let trial_duty[3] = floor(32 + step_duty + 0.5)
    let trial_balance[3] = floor(16 + step_balance + 0.5)
  end
  let code_duty = trial_duty[run]
  let code_balance = trial_balance[run]
  if code_duty < 0
    let code_duty = 0
  end
  if code_duty > 63
    let code_duty = 63
  end
  if code_balance < 0
    let code_balance = 0
  end
  if code_balance > 31
    let code_balance = 31
  end
  let trial_duty[run] = code_duty
  let trial_balance[run] = code_balance

  * Set both trims
  let rest = code_duty
  let bit = 0
  repeat 6
    let level = (rest - 2 * floor(rest / 2)) * $supply
    alter vduty$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let rest = code_balance
  let bit = 0
  repeat 5
    let level = (rest - 2 * floor(rest / 2)) * $supply
    alter vbalance$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * Average both taps
  tran 5p 14n
  meas tran level225 avg v(ckd225) from=10n to=14n
  meas tran level0 avg v(ckd0) from=10n to=14n
  let duty225 = 1e-9 * (level225 / $supply - 0.5)
  let duty0 = 1e-9 * (level0 / $supply - 0.5)
  set keep225 = "$&duty225"
  set keep0 = "$&duty0"
  destroy all
  let ckd225_duty[run] = $keep225
  let ckd0_duty[run] = $keep0
  let shown225 = 1e12 * ckd225_duty[run]
  let shown0 = 1e12 * ckd0_duty[run]
  echo "chain: receiver code $&code_duty balance $&code_balance, CKD225 duty $&shown225 ps, CKD0 duty $&shown0 ps"
  let run = run + 1
end

* Correct once from the last run with the same slopes
let step_duty = (-ckd225_duty[3] * slope_bal0 + ckd0_duty[3] * slope_bal225) / determinant
let step_balance = (-ckd0_duty[3] * slope_rx225 + ckd225_duty[3] * slope_rx0) / determinant
let duty_code = floor(trial_duty[3] + step_duty + 0.5)
let balance_code = floor(trial_balance[3] + step_balance + 0.5)
if duty_code < 0
  let duty_code = 0
end
if duty_code > 63
  let duty_code = 63
end
if balance_code < 0
  let balance_code = 0
end
if balance_code > 31
  let balance_code = 31
end
let rest = duty_code
let bit = 0
repeat 6
  let level = (rest - 2 * floor(rest / 2)) * $supply
  alter vduty$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
let rest = balance_code
let bit = 0
repeat 5
  let level = (rest - 2 * floor(rest / 2)) * $supply
  alter vbalance$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
set duty = "$&duty_code"
set balance = "$&balance_code"
echo "chain: receiver code $duty, balance $balance"

* Step the eight phases at those codes
echo "chain: stepping the eight phases"
tran 2p 42n
let dll_code = $code
let receiver_code = $duty
let balance_trim = $balance
let leg_code = $leg
meas tran tap0 when v(ckd0)=v(half) rise=1 from=6n
meas tran tap315 when v(ckd315)=v(half) fall=1 from=$&tap0
let stage_delay_ps = 1e12 * (tap315 - tap0) / 3
meas tran final225 avg v(ckd225) from=10n to=42n
meas tran final0 avg v(ckd0) from=10n to=42n
let ckd225_duty_ps = 1e3 * (final225 / $supply - 0.5)
let ckd0_duty_ps = 1e3 * (final0 / $supply - 0.5)

* High times at half supply, where the samplers take their edges
meas tran rise0 when v(ckd0)=v(half) rise=1 from=20n
meas tran fall0 when v(ckd0)=v(half) fall=1 from=$&rise0
meas tran rise225 when v(ckd225)=v(half) rise=1 from=20n
meas tran fall225 when v(ckd225)=v(half) fall=1 from=$&rise225
let ckd0_crossing_duty_ps = 1e12 * (fall0 - rise0 - 500e-12)
let ckd225_crossing_duty_ps = 1e12 * (fall225 - rise225 - 500e-12)
let spacings = vector(8)
let insertion = vector(8)
let p = 0
while p < 8
  let window = 12.2e-9 + 4e-9 * p
  meas tran tdram when v(dram_clock)=v(half) rise=1 from=$&window
  meas tran tck when v(ck)=v(half) rise=1 from=$&window
  meas tran tckb when v(ckb)=v(half) rise=1 from=$&tck
  let spacings[p] = tckb - tck
  let insertion[p] = tck - tdram + 1e-9 * (1 + floor((tdram - tck) / 1e-9))
  let shown_spacing = 1e12 * spacings[p]
  let shown_insertion = 1e12 * insertion[p]
  echo "chain: phase $&p ckb after ck $&shown_spacing ps, ck after a DRAM clock edge $&shown_insertion ps"
  let p = p + 1
end

* Figures
let spacing_error_ps = 1e12 * vecmax(abs(spacings - 500e-12))
print leg_code dll_code receiver_code balance_trim stage_delay_ps ckd225_duty_ps ckd0_duty_ps ckd225_crossing_duty_ps ckd0_crossing_duty_ps spacing_error_ps
.endc
.end
