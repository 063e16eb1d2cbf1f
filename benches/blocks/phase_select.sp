Phase select bench
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/circuits/clock/phase_select.spice
.include $ROOT/circuits/clock/dll_duty_detector.spice
.include $ROOT/benches/byte_load.spice

* Supplies
vdd vdd 0 {vdd}
vselect vdd_select 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* Delay line from a 50 % read clock with 50 ps edges behind 50 ohm
vread read_source 0 pulse(0 {vdd} 0.1n 50p 50p 450p 1n)
rread read_source ck_in 50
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

* Selection, phase p held from 8 ns x (p + 1) to 8 ns x (p + 2)
vsel0 sel0 0 pulse(0 {vdd} 16n 40p 40p 7.96n 16n)
vsel1 sel1 0 pulse(0 {vdd} 24n 40p 40p 15.96n 32n)
vsel2 sel2 0 pulse(0 {vdd} 40n 40p 40p 31.96n 64n)
ven ck_en 0 {vdd}

* Own supply, so that its current is measured alone
xdut ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd_select vss phase_select

* Trim stage inputs, the starved stages' switches
xloadp_p ckp_load ckp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xloadp_n ckp_load ckp vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38
xloadn_p ckn_load ckn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xloadn_n ckn_load ckn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38
cloadp ckp_load 0 20f
cloadn ckn_load 0 20f

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* Search the DLL code for 125 ps a stage, nine bisection steps
echo "phase_select: searching the DLL code for 125 ps a stage"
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
  tran 5p 7n
  meas tran tap0 when v(ckd0)=v(half) rise=1 from=4n
  meas tran tap315 when v(ckd315)=v(half) fall=1 from=$&tap0
  let stage = (tap315 - tap0) / 3
  set stage_found = "$&stage"
  echo "phase_select: code $code stage $stage_found"
  if stage gt 125e-12
    set low = "$code"
  else
    set high = "$code"
  end
  destroy all
end

* Step the eight phases at that code
echo "phase_select: stepping the eight phases at DLL code $code"
tran 2p 74n
let dll_code = $code
let delays = vector(8)
let spacings = vector(8)
let tap_spacings = vector(8)
let p = 0
while p < 8
  let window = 8e-9 * (p + 1) + 5e-9

  * Edge of phase p and of phase p + 4 on the taps
  if p = 0
    meas tran tphase when v(ckd0)=v(half) rise=1 from=$&window
    meas tran tquarter when v(ckd0)=v(half) fall=1 from=$&tphase
  end
  if p = 1
    meas tran tphase when v(ckd225)=v(half) fall=1 from=$&window
    meas tran tquarter when v(ckd225)=v(half) rise=1 from=$&tphase
  end
  if p = 2
    meas tran tphase when v(ckd90)=v(half) rise=1 from=$&window
    meas tran tquarter when v(ckd90)=v(half) fall=1 from=$&tphase
  end
  if p = 3
    meas tran tphase when v(ckd315)=v(half) fall=1 from=$&window
    meas tran tquarter when v(ckd315)=v(half) rise=1 from=$&tphase
  end
  if p = 4
    meas tran tphase when v(ckd0)=v(half) fall=1 from=$&window
    meas tran tquarter when v(ckd0)=v(half) rise=1 from=$&tphase
  end
  if p = 5
    meas tran tphase when v(ckd225)=v(half) rise=1 from=$&window
    meas tran tquarter when v(ckd225)=v(half) fall=1 from=$&tphase
  end
  if p = 6
    meas tran tphase when v(ckd90)=v(half) fall=1 from=$&window
    meas tran tquarter when v(ckd90)=v(half) rise=1 from=$&tphase
  end
  if p = 7
    meas tran tphase when v(ckd315)=v(half) rise=1 from=$&window
    meas tran tquarter when v(ckd315)=v(half) fall=1 from=$&tphase
  end

  * Time ckp against its tap edge and ckn against ckp
  meas tran tp when v(ckp)=v(half) rise=1 from=$&tphase
  meas tran tn when v(ckn)=v(half) rise=1 from=$&tp
  let delays[p] = tp - tphase
  let spacings[p] = tn - tp
  let tap_spacings[p] = tquarter - tphase
  let shown_delay = 1e12 * delays[p]
  let shown_spacing = 1e12 * spacings[p]
  let shown_taps = 1e12 * tap_spacings[p]
  echo "phase_select: phase $&p delay $&shown_delay ps, ckn after ckp $&shown_spacing ps, taps $&shown_taps ps"
  let p = p + 1
end

* Figures
let select_skew_ps = 1e12 * (vecmax(delays) - vecmin(delays))
let insertion_delay_ps = 1e12 * mean(delays)
let spacing_error_ps = 1e12 * vecmax(abs(spacings - 500e-12))
let own_spacing_error_ps = 1e12 * vecmax(abs(spacings - tap_spacings))
let tap_spacing_error_ps = 1e12 * vecmax(abs(tap_spacings - 500e-12))
meas tran select_current avg i(vselect) from=12n to=16n
let select_current_ua = -1e6 * select_current
print dll_code select_skew_ps insertion_delay_ps spacing_error_ps own_spacing_error_ps tap_spacing_error_ps select_current_ua
.endc
.end
