Threshold ladder bench
.include $ROOT/circuits/rx/vref_ladder.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice

* supplies
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* codes, swept together for DC, then 1.45 V, 1.25 V and 1.05 V for the transient
vcode_hi code_hi 0 0
vshift_lo shift_lo 0 0
vshift_ref shift_ref 0 0

* split each code into select bits
bsel_hi0 sel_hi0 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 1) - 2 * floor((v(code_hi) + 0.5) / 2))
bsel_hi1 sel_hi1 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 2) - 2 * floor((v(code_hi) + 0.5) / 4))
bsel_hi2 sel_hi2 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 4) - 2 * floor((v(code_hi) + 0.5) / 8))
bsel_hi3 sel_hi3 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 8) - 2 * floor((v(code_hi) + 0.5) / 16))
bsel_hi4 sel_hi4 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 16) - 2 * floor((v(code_hi) + 0.5) / 32))
bsel_hi5 sel_hi5 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 32) - 2 * floor((v(code_hi) + 0.5) / 64))
bsel_hi6 sel_hi6 0 v = {vdd} * (floor((v(code_hi) + 0.5) / 64) - 2 * floor((v(code_hi) + 0.5) / 128))
bsel_lo0 sel_lo0 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 1) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 2))
bsel_lo1 sel_lo1 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 2) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 4))
bsel_lo2 sel_lo2 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 4) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 8))
bsel_lo3 sel_lo3 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 8) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 16))
bsel_lo4 sel_lo4 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 16) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 32))
bsel_lo5 sel_lo5 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 32) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 64))
bsel_lo6 sel_lo6 0 v = {vdd} * (floor(((v(code_hi) + v(shift_lo)) + 0.5) / 64) - 2 * floor(((v(code_hi) + v(shift_lo)) + 0.5) / 128))
bsel_ref0 sel_ref0 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 1) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 2))
bsel_ref1 sel_ref1 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 2) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 4))
bsel_ref2 sel_ref2 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 4) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 8))
bsel_ref3 sel_ref3 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 8) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 16))
bsel_ref4 sel_ref4 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 16) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 32))
bsel_ref5 sel_ref5 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 32) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 64))
bsel_ref6 sel_ref6 0 v = {vdd} * (floor(((v(code_hi) + v(shift_ref)) + 0.5) / 64) - 2 * floor(((v(code_hi) + v(shift_ref)) + 0.5) / 128))

xladder sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_lo0 sel_lo1 sel_lo2 sel_lo3
+ sel_lo4 sel_lo5 sel_lo6 sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6
+ vth_hi vth_lo vref_ck vdd 0 vref_ladder

* threshold routes to the four slicers
cw_vth_hi vth_hi 0 40f $ 200 um route, 0.2 fF/um
cw_vth_lo vth_lo 0 40f $ 200 um route, 0.2 fF/um

* sampling clocks through 50 ohm, 40 ps edges
vck ck_src 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rck ck_src ck 50
vckb ckb_src 0 pulse(0 {vdd} 1.5n 40p 40p 460p 1n)
rckb ckb_src ckb 50

* pad data, POD levels through the pad impedance, new bit every 500 ps
vdq dq_src 0 pwl(0 1.8 1.25n 1.8 1.33n 0.9 1.75n 0.9 1.83n 1.8 2.75n 1.8 2.83n 0.9 3.75n 0.9 3.83n 1.8
+ 4.25n 1.8 4.33n 0.9 4.75n 0.9 4.83n 1.8 5.25n 1.8 5.33n 0.9 6.25n 0.9 6.33n 1.8 6.75n 1.8 6.83n 0.9
+ 7.25n 0.9 7.33n 1.8 8.25n 1.8 8.33n 0.9)
rdq dq_src dq 25

* four slicers and their latches
xeven_hi dq vth_hi ck even_hi_p even_hi_n vdd_logic 0 strongarm
xeven_lo dq vth_lo ck even_lo_p even_lo_n vdd_logic 0 strongarm
xodd_hi dq vth_hi ckb odd_hi_p odd_hi_n vdd_logic 0 strongarm
xodd_lo dq vth_lo ckb odd_lo_p odd_lo_n vdd_logic 0 strongarm
xlatch_even_hi even_hi_n even_hi_p e_hi e_hi_b vdd_logic 0 sr_latch
xlatch_even_lo even_lo_n even_lo_p e_lo e_lo_b vdd_logic 0 sr_latch
xlatch_odd_hi odd_hi_n odd_hi_p o_hi o_hi_b vdd_logic 0 sr_latch
xlatch_odd_lo odd_lo_n odd_lo_p o_lo o_lo_b vdd_logic 0 sr_latch

* sparse solver, and a 1 Tohm shunt on every node so that each DC step avoids gmin stepping
.options klu rshunt=1e12

.control
echo "vref_ladder: sweeping every code of the three selectors"
op
let string_current = -i(vsupply)
echo "string_current = $&string_current"
dc vcode_hi 0 127 1

* check each selector over its 128 codes
foreach node vth_hi vth_lo vref_ck
  let tap = v($node)
  let first = tap[0]
  let last = tap[127]
  let step = tap[1,127] - tap[0,126]
  let slope = (last - first) / 127
  let line = first + slope * v(code_hi)
  let step_max = vecmax(step)
  let step_min = vecmin(step)
  let inl = vecmax(abs(tap - line)) / slope
  echo "first_$node = $&first"
  echo "last_$node = $&last"
  echo "slope_$node = $&slope"
  echo "step_max_$node = $&step_max"
  echo "step_min_$node = $&step_min"
  echo "inl_lsb_$node = $&inl"
end

* run the four slicers on the thresholds
echo "vref_ladder: kick-back with four slicers clocked"
alter vcode_hi dc = 85
alter vshift_lo dc = -28
alter vshift_ref dc = -57
tran 2p 8.6n 0 2p
let late = time gt 2.9n
let kick_hi = v(vth_hi) - v(vth_hi)[0]
let kick_lo = v(vth_lo) - v(vth_lo)[0]
let decap_hi = v(xladder.vth_hi_hold) - v(xladder.vth_hi_hold)[0]
let decap_lo = v(xladder.vth_lo_hold) - v(xladder.vth_lo_hold)[0]
let peak_hi = vecmax(abs(kick_hi) * late)
let peak_lo = vecmax(abs(kick_lo) * late)
let peak_decap_hi = vecmax(abs(decap_hi) * late)
let peak_decap_lo = vecmax(abs(decap_lo) * late)

* residual just before each edge, 490 ps after the previous one
let residual_hi = 0
let residual_lo = 0
foreach edge 3.51e-9 4.01e-9 4.51e-9 5.01e-9 5.51e-9 6.01e-9 6.51e-9 7.01e-9 7.51e-9 8.01e-9 8.51e-9
  let inside = (time ge $edge) & (time le $edge + 4p)
  let residual_hi = max(residual_hi, vecmax(abs(kick_hi) * inside))
  let residual_lo = max(residual_lo, vecmax(abs(kick_lo) * inside))
end
echo "kick_peak_vth_hi = $&peak_hi"
echo "kick_peak_vth_lo = $&peak_lo"
echo "kick_peak_decap_vth_hi = $&peak_decap_hi"
echo "kick_peak_decap_vth_lo = $&peak_decap_lo"
echo "kick_residual_500ps_vth_hi = $&residual_hi"
echo "kick_residual_500ps_vth_lo = $&residual_lo"
.endc
.end
