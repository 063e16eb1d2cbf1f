Loop-unrolled DFE select bench
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice
.include $ROOT/circuits/rx/dfe_select.spice

* supplies
vsupply vdd 0 {vdd}

* thresholds at 1.35 V plus and minus 100 mV, behind the ladder's output network
vtap_hi tap_hi 0 1.45
rladder_hi tap_hi hold_hi 60k
xdecap_hi hold_hi 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xseries_hi hold_hi vth_hi sky130_fd_pr__res_generic_po w=1 l=1
vtap_lo tap_lo 0 1.25
rladder_lo tap_lo hold_lo 60k
xdecap_lo hold_lo 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xseries_lo hold_lo vth_lo sky130_fd_pr__res_generic_po w=1 l=1

* sampling clocks through 50 ohm, 40 ps edges
vck ck_src 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rck ck_src ck 50
vckb ckb_src 0 pulse(0 {vdd} 1.5n 40p 40p 460p 1n)
rckb ckb_src ckb 50

* PRBS7 with one tap of ISI, 10 mV overdrive, through the pad impedance
vdq dq_src 0 pwl(0 1.240 1.23n 1.240 1.31n 1.240 1.73n 1.240 1.81n 1.240 2.23n 1.240 2.31n 1.240
+ 2.73n 1.240 2.81n 1.240 3.23n 1.240 3.31n 1.240 3.73n 1.240 3.81n 1.260 4.23n 1.260
+ 4.31n 1.440 4.73n 1.440 4.81n 1.240 5.23n 1.240 5.31n 1.240 5.73n 1.240 5.81n 1.240
+ 6.23n 1.240 6.31n 1.240 6.73n 1.240 6.81n 1.260 7.23n 1.260 7.31n 1.460 7.73n 1.460
+ 7.81n 1.440 8.23n 1.440 8.31n 1.240 8.73n 1.240 8.81n 1.240 9.23n 1.240 9.31n 1.240
+ 9.73n 1.240 9.81n 1.260 10.23n 1.260 10.31n 1.440 10.73n 1.440 10.81n 1.260 11.23n 1.260
+ 11.31n 1.440 11.73n 1.440 11.81n 1.240 12.23n 1.240 12.31n 1.240 12.73n 1.240 12.81n 1.260
+ 13.23n 1.260 13.31n 1.460 13.73n 1.460 13.81n 1.460 14.23n 1.460 14.31n 1.460 14.73n 1.460
+ 14.81n 1.440 15.23n 1.440 15.31n 1.240 15.73n 1.240 15.81n 1.260 16.23n 1.260 16.31n 1.440
+ 16.73n 1.440 16.81n 1.240 17.23n 1.240 17.31n 1.240 17.73n 1.240 17.81n 1.260 18.23n 1.260
+ 18.31n 1.440 18.73n 1.440 18.81n 1.260 19.23n 1.260 19.31n 1.460 19.73n 1.460 19.81n 1.440
+ 20.23n 1.440 20.31n 1.240 20.73n 1.240 20.81n 1.260 21.23n 1.260 21.31n 1.460 21.73n 1.460
+ 21.81n 1.460 22.23n 1.460 22.31n 1.440 22.73n 1.440 22.81n 1.260 23.23n 1.260 23.31n 1.440
+ 23.73n 1.440 23.81n 1.260 24.23n 1.260 24.31n 1.440)
rdq dq_src dq 25

* four slicers, their latches and the select
xeven_hi dq vth_hi ck even_hi_p even_hi_n vdd 0 strongarm
xeven_lo dq vth_lo ck even_lo_p even_lo_n vdd 0 strongarm
xodd_hi dq vth_hi ckb odd_hi_p odd_hi_n vdd 0 strongarm
xodd_lo dq vth_lo ckb odd_lo_p odd_lo_n vdd 0 strongarm
xlatch_even_hi even_hi_n even_hi_p e_hi e_hi_b vdd 0 sr_latch
xlatch_even_lo even_lo_n even_lo_p e_lo e_lo_b vdd 0 sr_latch
xlatch_odd_hi odd_hi_n odd_hi_p o_hi o_hi_b vdd 0 sr_latch
xlatch_odd_lo odd_lo_n odd_lo_p o_lo o_lo_b vdd 0 sr_latch
xselect e_hi e_lo o_hi o_lo d_even d_odd vdd 0 dfe_select

* deserialiser inputs, a flip-flop D pin each
cload_even d_even 0 3f
cload_odd d_odd 0 3f

* loop check: every legal pair of decisions, then an impossible one, through 1 kohm with 40 ps edges
vloop_e_hi loop_e_hi_src 0 pwl(0 0 2n 0 2.04n {vdd} 4n {vdd} 4.04n 0 12n 0 12.04n {vdd} 14n {vdd} 14.04n 0 16n 0 16.04n {vdd} 18n {vdd} 18.04n 0 20n 0 20.04n {vdd})
rloop_e_hi loop_e_hi_src loop_e_hi 1k
vloop_e_lo loop_e_lo_src 0 pwl(0 0 2n 0 2.04n {vdd} 8n {vdd} 8.04n 0 10n 0 10.04n {vdd} 14n {vdd} 14.04n 0 16n 0 16.04n {vdd} 20n {vdd} 20.04n 0)
rloop_e_lo loop_e_lo_src loop_e_lo 1k
vloop_o_hi loop_o_hi_src 0 pwl(0 0 8n 0 8.04n {vdd} 10n {vdd} 10.04n 0 16n 0 16.04n {vdd} 20n {vdd} 20.04n 0)
rloop_o_hi loop_o_hi_src loop_o_hi 1k
vloop_o_lo loop_o_lo_src 0 pwl(0 0 6n 0 6.04n {vdd})
rloop_o_lo loop_o_lo_src loop_o_lo 1k
xloop loop_e_hi loop_e_lo loop_o_hi loop_o_lo loop_even loop_odd vdd 0 dfe_select
cloop_even loop_even 0 3f
cloop_odd loop_odd 0 3f

.control
echo "dfe_select: 48 bits of PRBS7 at 10 mV overdrive"
tran 2p 25.2n 0 2p
let half = v(vdd)[0] / 2
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let nbits = length(bits)
let errors = 0
let valid_even = 0
let valid_odd = 0
let hold_even = 1
let hold_odd = 1

* check every bit at its capture edge
let n = 2
while n lt nbits
  let t_sample = 1.02e-9 + n * 0.5e-9
  let t_capture = t_sample + 0.5e-9
  let parity = n - 2 * floor(n / 2)
  if parity eq 0
    let level = v(d_even) gt half
  else
    let level = v(d_odd) gt half
  end
  let new = bits[n]
  let old = bits[n - 2]
  let captured = vecmax(level * (time ge t_capture) * (time lt t_capture + 3p))
  if captured ne new
    let errors = errors + 1
  end

  * clock to valid where the output changes
  if new ne old
    let t_valid = vecmin(time + ((time lt t_sample) | (level ne new)))
    if parity eq 0
      let valid_even = max(valid_even, t_valid - t_sample)
    else
      let valid_odd = max(valid_odd, t_valid - t_sample)
    end
  end

  * hold past the capture edge
  let t_change = vecmin(time + ((time lt t_capture) | (level eq new)))
  if parity eq 0
    let hold_even = min(hold_even, t_change - t_capture)
  else
    let hold_odd = min(hold_odd, t_change - t_capture)
  end
  let n = n + 1
end

let bits_checked = nbits - 2
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&errors"
echo "ck_to_d_even_valid = $&valid_even"
echo "ckb_to_d_odd_valid = $&valid_odd"
echo "d_even_hold_after_ckb = $&hold_even"
echo "d_odd_hold_after_ck = $&hold_odd"
* loop settles to the expected pair for every legal input, and holds in the two bistable cases
echo "dfe_select: loop check over the nine legal input pairs"
compose loop_even_expected values 0 1 1 1 0 0 1 0 1 0
compose loop_odd_expected values 0 0 0 0 1 1 0 1 1 1
let loop_errors = 0
let loop_unsettled = 0
let k = 0
while k lt length(loop_even_expected)
  let t_end = (k + 1) * 2e-9
  let inside = (time ge t_end - 1e-9) & (time lt t_end)
  let even_high = vecmax(v(loop_even) * inside + (1 - inside) * (-9))
  let even_low = vecmin(v(loop_even) * inside + (1 - inside) * 9)
  let odd_high = vecmax(v(loop_odd) * inside + (1 - inside) * (-9))
  let odd_low = vecmin(v(loop_odd) * inside + (1 - inside) * 9)
  if ((even_high - even_low) gt 0.1) | ((odd_high - odd_low) gt 0.1)
    let loop_unsettled = loop_unsettled + 1
  end
  if ((even_low gt half) ne loop_even_expected[k]) | ((odd_low gt half) ne loop_odd_expected[k])
    let loop_errors = loop_errors + 1
  end
  let k = k + 1
end
echo "loop_errors = $&loop_errors"
echo "loop_unsettled = $&loop_unsettled"

* an impossible pair (e_hi above e_lo) closes an inverting loop, shown here only as a hazard
let inside = (time ge 21e-9) & (time lt 22e-9)
let swing = vecmax(v(loop_even) * inside + (1 - inside) * (-9)) - vecmin(v(loop_even) * inside + (1 - inside) * 9)
echo "impossible_pair_swing = $&swing"
.endc
.end
