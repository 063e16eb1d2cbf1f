Clock trim bench
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/circuits/clock/clock_trim.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/rx_deserializer.spice
.include $ROOT/benches/byte_load.spice

* Supplies
vdd vdd 0 {vdd}
vtrim vdd_trim 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* DLL bias from the real DAC and delay line
* The bench searches the code that puts the line at 125 ps a stage.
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
ct0 ckd0 0 57f
ct225 ckd225 0 57f
ct90 ckd90 0 57f
ct315 ckd315 0 57f

* The other eight pins' trims on the shared bias
xbyte_bias vbn vbp vdd vss byte_trim_load

* Selected phase and complement, falling at 0.72 ns and 1.22 ns
vckp ckp_source 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vckn ckn_source 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)
rckp ckp_source ckp 100
rckn ckn_source ckn 100

* Trim code k held from 4 ns x (k + 1) to 4 ns x (k + 2)
vtrim0 trim0 0 pulse(0 {vdd} 8n 40p 40p 3.96n 8n)
vtrim1 trim1 0 pulse(0 {vdd} 12n 40p 40p 7.96n 16n)
vtrim2 trim2 0 pulse(0 {vdd} 20n 40p 40p 15.96n 32n)
vtrim3 trim3 0 pulse(0 {vdd} 36n 40p 40p 31.96n 64n)

xdut ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd_trim vss clock_trim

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

* Search the DLL code by bisection, nine steps
echo "clock_trim: searching the DLL code for 125 ps a stage"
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
  echo "clock_trim: code $code stage $stage_found"
  if stage gt 125e-12
    set low = "$code"
  else
    set high = "$code"
  end
end

* Step the trim code with the line held at that code
echo "clock_trim: stepping trim codes 0 to 15 at DLL code $code"
tran 5p 69n
let dll_code = $code
let dll_stage_delay = $stage_found
let delays = vector(16)
let spacings = vector(16)
let k = 0
while k < 16
  let tp = 4e-9 * (k + 1) + 1.72e-9
  meas tran tck when v(ck)=v(half) rise=1 from=$&tp
  meas tran tckb when v(ckb)=v(half) rise=1 from=$&tck
  let delay = tck - tp
  let spacing = tckb - tck
  let delays[k] = delay
  let spacings[k] = spacing
  echo "clock_trim: trim $&k delay $&delay ckb after ck $&spacing"
  let k = k + 1
end
let steps = delays[1,15] - delays[0,14]
let trim_range = delays[15] - delays[0]
let trim_step_max = vecmax(steps)
let trim_step_min = vecmin(steps)
let spacing_error = vecmax(abs(spacings - 500e-12))
let insertion_delay = delays[0]
meas tran trim_current avg i(vtrim) from=8n to=12n
let trim_power = -trim_current * $supply
print dll_code dll_stage_delay trim_range trim_step_max trim_step_min spacing_error insertion_delay trim_power
.endc
.end
