R7 receive path bench
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/clock_trim.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice
.include $ROOT/circuits/rx/dfe_select.spice
.include $ROOT/circuits/rx/rx_deserializer.spice

.param dll_code=139 vref=1.35

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* DLL bias at a fixed code
vcode0 code0 0 {vdd*(dll_code-2*floor(dll_code/2))}
vcode1 code1 0 {vdd*(floor(dll_code/2)-2*floor(dll_code/4))}
vcode2 code2 0 {vdd*(floor(dll_code/4)-2*floor(dll_code/8))}
vcode3 code3 0 {vdd*(floor(dll_code/8)-2*floor(dll_code/16))}
vcode4 code4 0 {vdd*(floor(dll_code/16)-2*floor(dll_code/32))}
vcode5 code5 0 {vdd*(floor(dll_code/32)-2*floor(dll_code/64))}
vcode6 code6 0 {vdd*(floor(dll_code/64)-2*floor(dll_code/128))}
vcode7 code7 0 {vdd*(floor(dll_code/128)-2*floor(dll_code/256))}
vcode8 code8 0 {vdd*(floor(dll_code/256)-2*floor(dll_code/512))}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd vss dll_bias_dac

* Selected phase and complement, falling at 0.72 ns + k ns and half a period later
* At trim code 0 CK rises about 260 ps after ckp falls, in the middle of each even bit.
vckp ckp_source 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vckn ckn_source 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)
rckp ckp_source ckp 100
rckn ckn_source ckn 100
xtrim ckp ckn vbn vbp vss vss vss vss ck ckb vdd vss clock_trim

* PRBS7 at 10 mV overdrive about Vref, through the pad capacitance and 24 ohm, the 48 ohm ODT in parallel with the 50 ohm channel
vdata dq_source 0 pwl(
+ 0.00n {vref-0.01} 3.69n {vref-0.01} 3.77n {vref+0.01} 4.19n {vref+0.01} 4.27n {vref-0.01}
+ 6.69n {vref-0.01} 6.77n {vref+0.01} 7.69n {vref+0.01} 7.77n {vref-0.01} 9.69n {vref-0.01}
+ 9.77n {vref+0.01} 10.19n {vref+0.01} 10.27n {vref-0.01} 10.69n {vref-0.01}
+ 10.77n {vref+0.01} 11.19n {vref+0.01} 11.27n {vref-0.01} 12.69n {vref-0.01}
+ 12.77n {vref+0.01} 14.69n {vref+0.01} 14.77n {vref-0.01} 15.69n {vref-0.01}
+ 15.77n {vref+0.01} 16.19n {vref+0.01} 16.27n {vref-0.01} 17.69n {vref-0.01}
+ 17.77n {vref+0.01} 18.19n {vref+0.01} 18.27n {vref-0.01} 18.69n {vref-0.01}
+ 18.77n {vref+0.01} 19.69n {vref+0.01} 19.77n {vref-0.01} 20.69n {vref-0.01}
+ 20.77n {vref+0.01} 22.19n {vref+0.01} 22.27n {vref-0.01} 22.69n {vref-0.01}
+ 22.77n {vref+0.01} 23.19n {vref+0.01} 23.27n {vref-0.01} 23.69n {vref-0.01}
+ 23.77n {vref+0.01} 24.19n {vref+0.01} 24.27n {vref-0.01} 25.19n {vref-0.01}
+ 25.27n {vref+0.01} 27.69n {vref+0.01} 27.77n {vref-0.01} 28.19n {vref-0.01}
+ 28.27n {vref+0.01} 28.69n {vref+0.01} 28.77n {vref-0.01} 30.69n {vref-0.01}
+ 30.77n {vref+0.01} 32.19n {vref+0.01} 32.27n {vref-0.01} 33.69n {vref-0.01}
+ 33.77n {vref+0.01} 34.19n {vref+0.01} 34.27n {vref-0.01} 35.19n {vref-0.01}
+ 35.27n {vref+0.01} 35.69n {vref+0.01} 35.77n {vref-0.01} 36.69n {vref-0.01}
+ 36.77n {vref+0.01} 37.69n {vref+0.01} 37.77n {vref-0.01} 38.19n {vref-0.01}
+ 38.27n {vref+0.01} 39.19n {vref+0.01} 39.27n {vref-0.01} 39.69n {vref-0.01}
+ 39.77n {vref+0.01} 40.19n {vref+0.01} 40.27n {vref-0.01} 40.69n {vref-0.01}
+ 40.77n {vref+0.01} 41.69n {vref+0.01} 41.77n {vref-0.01} 42.19n {vref-0.01}
+ 42.27n {vref+0.01} 44.19n {vref+0.01} 44.27n {vref-0.01} 44.69n {vref-0.01}
+ 44.77n {vref+0.01} 45.69n {vref+0.01} 45.77n {vref-0.01} 47.19n {vref-0.01}
+ 47.27n {vref+0.01} 48.19n {vref+0.01} 48.27n {vref-0.01} 48.69n {vref-0.01}
+ 48.77n {vref+0.01} 49.19n {vref+0.01} 49.27n {vref-0.01} 50.19n {vref-0.01}
+ 50.27n {vref+0.01} 50.69n {vref+0.01} 50.77n {vref-0.01} 51.19n {vref-0.01}
+ 51.27n {vref+0.01} 52.69n {vref+0.01} 52.77n {vref-0.01} 53.19n {vref-0.01}
+ 53.27n {vref+0.01} 54.69n {vref+0.01} 54.77n {vref-0.01} 55.69n {vref-0.01}
+ 55.77n {vref+0.01} 56.69n {vref+0.01} 56.77n {vref-0.01} 57.69n {vref-0.01}
+ 57.77n {vref+0.01} 58.19n {vref+0.01} 58.27n {vref-0.01} 58.69n {vref-0.01}
+ 58.77n {vref+0.01} 59.19n {vref+0.01} 59.27n {vref-0.01} 59.69n {vref-0.01}
+ 59.77n {vref+0.01} 60.19n {vref+0.01} 60.27n {vref-0.01} 60.69n {vref-0.01}
+ 60.77n {vref+0.01} 64.19n {vref+0.01} 64.27n {vref-0.01})
rdata dq_source dq 24
cpad dq 0 200f

* Thresholds with h1 = 0
vth_hi vth_hi 0 {vref}
vth_lo vth_lo 0 {vref}

* Slicers and latches
xeven_hi dq vth_hi ck even_hi_p even_hi_n vdd vss strongarm
xeven_lo dq vth_lo ck even_lo_p even_lo_n vdd vss strongarm
xodd_hi dq vth_hi ckb odd_hi_p odd_hi_n vdd vss strongarm
xodd_lo dq vth_lo ckb odd_lo_p odd_lo_n vdd vss strongarm
xlatch_even_hi even_hi_n even_hi_p e_hi e_hi_b vdd vss sr_latch
xlatch_even_lo even_lo_n even_lo_p e_lo e_lo_b vdd vss sr_latch
xlatch_odd_hi odd_hi_n odd_hi_p o_hi o_hi_b vdd vss sr_latch
xlatch_odd_lo odd_lo_n odd_lo_p o_lo o_lo_b vdd vss sr_latch

* DFE select and deserialiser
xselect e_hi e_lo o_hi o_lo d_even d_odd vdd vss dfe_select
vrst rst_source 0 pwl(0 0 4n 0 4.04n {vdd})
rrst rst_source rst_n 1k
xdeserializer d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer

* Gearbox inputs
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cck250 ck250_rx 0 3f

.tran 5p 60n

.control
run
echo "r7: checking received words"
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0

* Sample each word on the ck250_rx rising edge
let nwords = 12
let received = vector(8 * nwords)
let k = 0
while k < nwords
  let edge = k + 2
  meas tran tword when v(ck250_rx)=v(half) rise=$&edge
  let i = 0
  while i < 8
    meas tran level find v(q$&i) at=$&tword
    let index = 8 * k + i
    let received[index] = level gt v(half)[0]
    let i = i + 1
  end
  let k = k + 1
end

* Align the received bits with the sent stream
let best = 1000
let offset = 0
let best_offset = 0
while offset < 40
  let errors = 0
  let j = 0
  while j < 8 * nwords
    let sentindex = j + offset
    if received[j] ne sent[sentindex]
      let errors = errors + 1
    end
    let j = j + 1
  end
  if errors lt best
    let best = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
let rx_bits_compared = 8 * nwords
let rx_bit_errors = best
echo "r7: $&rx_bits_compared bits compared, alignment offset $&best_offset"
print rx_bit_errors rx_bits_compared
.endc
.end
