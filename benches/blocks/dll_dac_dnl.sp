DLL bias DAC differential non-linearity into the delay line's starving devices
.include $ROOT/circuits/clock/dll_bias_dac.spice

* Supplies
vdac vdd_dac 0 {vdd}
vline vdd_line 0 {vdd}
vhalf half 0 {vdd/2}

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

xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_dac 0 dll_bias_dac

* Starving devices of the line's eight stages
* Seven are plain loads and the eighth of each kind is the replica that reads the bias current.
* The drains sit at half the supply, where a starved stage spends its edge.
xload_n half vbn 0 0 sky130_fd_pr__nfet_01v8 w=31 l=0.3 ad=8.99 as=8.99 pd=62.58 ps=62.58 m=7
xload_p half vbp vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=78 l=0.3 ad=22.62 as=22.62 pd=156.58 ps=156.58 m=7
vsense_n half sense_n 0
xreplica_n sense_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=31 l=0.3 ad=8.99 as=8.99 pd=62.58 ps=62.58
vsense_p sense_p half 0
xreplica_p sense_p vbp vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=78 l=0.3 ad=22.62 as=22.62 pd=156.58 ps=156.58

* Balance units on the bias nets
* Fifteen nmos units and the up keeper on vbn, fifteen pmos units, the down keeper and the sign unit on vbp.
xbalance_n half vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
xbalance_p half vbp vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=0.65 l=0.6 ad=0.189 as=0.189 pd=1.88 ps=1.88 m=17

* The byte's clock_trim starving devices add only gate load, which draws no current at dc, so they are left out.

.control
let supply = @vdac[dc]

* Code window
* Every step from code 1 to 511 is judged, because the lock codes moved by up to 55 codes between drawings.
* The LSB is the end-point step from code 0 to code 511.
let window_first = 1
let window_last = 511

* Read both end codes for the LSB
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
  op
  let current_n = i(vsense_n)
  let current_p = i(vsense_p)
  if $code = 0
    set bottom_n = "$&current_n"
    set bottom_p = "$&current_p"
  else
    set top_n = "$&current_n"
    set top_p = "$&current_p"
  end
  destroy all
end
let lsb_n = ($top_n - $bottom_n) / 511
let lsb_p = ($top_p - $bottom_p) / 511
set lsb_n_value = "$&lsb_n"
set lsb_p_value = "$&lsb_p"
let bottom_ua = 1e6 * $bottom_n
let top_ua = 1e6 * $top_n
let lsb_ua = 1e6 * lsb_n
echo "vbn_current_code0_ua = $&bottom_ua"
echo "vbn_current_code511_ua = $&top_ua"
echo "vbn_lsb_ua = $&lsb_ua"

* Start at code 0
set code = 0
let b0 = (floor($code / 1) - 2 * floor($code / 2)) * supply
alter vcode0 dc = $&b0
let b1 = (floor($code / 2) - 2 * floor($code / 4)) * supply
alter vcode1 dc = $&b1
let b2 = (floor($code / 4) - 2 * floor($code / 8)) * supply
alter vcode2 dc = $&b2
let b3 = (floor($code / 8) - 2 * floor($code / 16)) * supply
alter vcode3 dc = $&b3
let b4 = (floor($code / 16) - 2 * floor($code / 32)) * supply
alter vcode4 dc = $&b4
let b5 = (floor($code / 32) - 2 * floor($code / 64)) * supply
alter vcode5 dc = $&b5
let b6 = (floor($code / 64) - 2 * floor($code / 128)) * supply
alter vcode6 dc = $&b6
let b7 = (floor($code / 128) - 2 * floor($code / 256)) * supply
alter vcode7 dc = $&b7
let b8 = (floor($code / 256) - 2 * floor($code / 512)) * supply
alter vcode8 dc = $&b8
op
let previous_n = i(vsense_n)
let previous_p = i(vsense_p)
set previous_n_value = "$&previous_n"
set previous_p_value = "$&previous_p"
destroy all

* Step through every code
set worst_n = 0
set worst_p = 0
set worst_n_code = 0
set worst_p_code = 0
echo "stepping 511 codes from code 0"
repeat 511
  let next = $code + 1
  set code = "$&next"
  let b0 = (floor($code / 1) - 2 * floor($code / 2)) * supply
  alter vcode0 dc = $&b0
  let b1 = (floor($code / 2) - 2 * floor($code / 4)) * supply
  alter vcode1 dc = $&b1
  let b2 = (floor($code / 4) - 2 * floor($code / 8)) * supply
  alter vcode2 dc = $&b2
  let b3 = (floor($code / 8) - 2 * floor($code / 16)) * supply
  alter vcode3 dc = $&b3
  let b4 = (floor($code / 16) - 2 * floor($code / 32)) * supply
  alter vcode4 dc = $&b4
  let b5 = (floor($code / 32) - 2 * floor($code / 64)) * supply
  alter vcode5 dc = $&b5
  let b6 = (floor($code / 64) - 2 * floor($code / 128)) * supply
  alter vcode6 dc = $&b6
  let b7 = (floor($code / 128) - 2 * floor($code / 256)) * supply
  alter vcode7 dc = $&b7
  let b8 = (floor($code / 256) - 2 * floor($code / 512)) * supply
  alter vcode8 dc = $&b8
  op
  let current_n = i(vsense_n)
  let current_p = i(vsense_p)
  let dnl_n = abs((current_n - $previous_n_value) / $lsb_n_value - 1)
  let dnl_p = abs((current_p - $previous_p_value) / $lsb_p_value - 1)
  let inside = ($code ge window_first) & ($code le window_last)
  if inside
    if dnl_n gt $worst_n
      set worst_n = "$&dnl_n"
      set worst_n_code = $code
    end
    if dnl_p gt $worst_p
      set worst_p = "$&dnl_p"
      set worst_p_code = $code
    end
  end
  set previous_n_value = "$&current_n"
  set previous_p_value = "$&current_p"
  if floor($code / 64) * 64 = $code
    echo "at code $code, worst so far $worst_n LSB on vbn, $worst_p LSB on vbp"
  end
  destroy all
end

* Worst of both bias currents
let dnl_lsb = $worst_n
if $worst_p gt $worst_n
  let dnl_lsb = $worst_p
end
echo "dnl_vbn_lsb = $worst_n"
echo "dnl_vbn_code = $worst_n_code"
echo "dnl_vbp_lsb = $worst_p"
echo "dnl_vbp_code = $worst_p_code"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
